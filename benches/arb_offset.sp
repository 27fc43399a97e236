osm_arb_2 offset, the skew at which Q and QB swap

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* TIMING
* skew is B's edge less A's, so A leads when it is positive. The decision is
* read at the end of the window, from the first edge, as in arb_race.
.param ramp=31p
.param first=100p
.param window=1.5n
.param skew=0
* halving step (signoff sim --at step=0.1p) left the swap in the same
* 0.03 ps bracket at both corners
.param step=0.2p
.csparam supply={vdd}
.csparam stop={first+window}
.csparam step={step}
.save v(q) v(qb)

* LAUNCH
* ramp is the full edge of 18.6 ps from 20 to 80%, the kit's first slew index
vla la 0 pwl(0 0 {first} 0 {first+ramp} {vdd})
vlb lb 0 pwl(0 0 {first+skew} 0 {first+skew+ramp} {vdd})

* LAST STAGE
* The eighth stage of the slice, straight, with one cell width of Metal2
* from each output to the arbiter (about 0.17 fF/um).
.param wire=0.8f
vc c 0 0
vcn cn 0 {vdd}
xlast la lb c cn a b vdd vss osm_pufsw_2
cwirea a 0 {wire}
cwireb b 0 {wire}

* ARBITER AND CAPTURE LOAD
* capture is the D pin of sg13g2_dfrbp_1: rise_capacitance 0.00141663 pF in
* the kit's sg13g2_stdcell_typ_1p20V_25C.lib (0.00133949 pF in the slow
* library), taken at both corners
.param capture=1.42f
xdut a b q qb vdd vss osm_arb_2
cloadq q 0 {capture}
cloadqb qb 0 {capture}

.control
set num_threads=1

* SEARCH STATE
* Every vector that outlives a run is made before the first one, in the
* const plot, because a vector made later belongs to its run's plot and is
* out of sight once the next run starts.
let high = 0.9 * supply
let low = 0.1 * supply
let reach = 2e-12
let widenings = 0
let bracketed = 0
let lo = 0
let hi = 0
let side = 0
let side_high = 0
let side_low = 0
let skew_low = 0
let mid = 0
let q_end = 0
let qb_end = 0

* ENDS
* A must win at +reach and B at -reach. The window is doubled at most
* three times, to 16 ps.
while bracketed eq 0 and widenings le 3
  alterparam skew=$&reach
  reset
  tran $&step $&stop 0 $&step
  let q_end = v(q)[length(v(q)) - 1]
  let qb_end = v(qb)[length(v(qb)) - 1]
  let side_high = (q_end gt high and qb_end lt low) - (qb_end gt high and q_end lt low)
  echo "skew $&reach s: Q $&q_end V, QB $&qb_end V"
  let skew_low = 0 - reach
  alterparam skew=$&skew_low
  reset
  tran $&step $&stop 0 $&step
  let q_end = v(q)[length(v(q)) - 1]
  let qb_end = v(qb)[length(v(qb)) - 1]
  let side_low = (q_end gt high and qb_end lt low) - (qb_end gt high and q_end lt low)
  echo "skew $&skew_low s: Q $&q_end V, QB $&qb_end V"
  if side_high gt 0 and side_low lt 0
    let bracketed = 1
    let lo = 0 - reach
    let hi = reach
  else
    let reach = 2 * reach
    let widenings = widenings + 1
  end
end

* BISECTION
* A run still undecided at the end of its window is taken as the swap.
if bracketed eq 1
  while hi - lo gt 0.05e-12
    let mid = (lo + hi) / 2
    alterparam skew=$&mid
    reset
    tran $&step $&stop 0 $&step
    let q_end = v(q)[length(v(q)) - 1]
    let qb_end = v(qb)[length(v(qb)) - 1]
    let side = (q_end gt high and qb_end lt low) - (qb_end gt high and q_end lt low)
    echo "skew $&mid s: Q $&q_end V, QB $&qb_end V"
    if side gt 0
      let hi = mid
    end
    if side lt 0
      let lo = mid
    end
    if side eq 0
      let lo = mid
      let hi = mid
    end
  end
  let offset = 1e12 * (lo + hi) / 2
  echo "offset_ps = $&offset"
else
  echo "arb_offset: Q and QB do not swap between -16 and 16 ps, so no offset is printed"
end
.endc

.end
