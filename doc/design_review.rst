Design review
=============

The architecture has had two reviews, and the tables below give each case, the change made for it and what covers it now. Two cells exist today, osm_pufsw_2 and osm_arb_2, and ``signoff run signoff/osmira.toml`` passes their DRC, LVS, abutment, LEF, extraction, logic, Liberty and arcs at typ and slow. The slice osm_puf8 passes DRC, LVS, extraction and LEF, and the demo block, which routes the slice, four osm_pufsw_2 stages and an osm_arb_2 with kit flops, passes DRC and LVS. No other cell is drawn, so a case covered only by a pending row (a key in signoff/pending) has no check yet.

First review
------------

Severity is as the first review rated it.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - #
     - case
     - severity
     - fix
     - covered by
   * - 1
     - One Wpd/Wprecharge for every cell. A three-high tree (1.0 um, 0.6 um precharge) held its node at 0.57 VDD at sf, 125 C, 1.08 V, and the two-high reference was only 15 mV inside 0.3 VDD.
     - high
     - Tree widened by n/2 for an n-high tree. Hold bound at five process corners, -40 and 125 C, and 0.99 V for sensor cells. Tree 0.90 um, precharge 0.50 um (see the note Sizing of an SRCMOS rail). XOR3 area budget re-derived at 34.47 um2.
     - tests/test_sizing.py: ``test_tree_widened_by_half_the_height``, ``test_hold_corners``, ``test_hold_corners_sensor``, ``test_held_fraction``. Run ``python3 benches/stage_hold.py`` (schematic, worst 0.2744 VDD two-high, 0.2417 VDD three-high unfolded; 0.2801 VDD folded as drawn, from ``python3 benches/sizing_study.py``), held in tests/test_stage_hold.py: ``test_bench_holds_every_corner``. Spec row hold_ratio on the extracted osm_pufsw_2 (benches/hold_ratio.py): 0.2579 VDD at sf, 125 C, 1.08 V on the ratioed cell, and 2.8e-5 VDD on the static cell of the rail study, whose node is driven by its pull-up. Sizing study in the note Sizing of an SRCMOS rail. Pending: ``osmira:spec:area_xor3sr_1``.
   * - 2
     - PUF stages joined by routed nets. At about 0.17 fF/um and 3 ps/fF, 2 um of route difference uses a stage's whole 1 ps, so responses follow the router and repeat from die to die.
     - high
     - Eight stages and the arbiter abut in the slice osm_puf8, with drawn, mirrored wires of equal length, placed as one instance.
     - Routed race of the demo block on its extracted parasitics, into its routed osm_arb_2 (``python3 benches/routed_race.py``, note Demo block): routing alone puts rail B 10.5 ps behind rail A at typ and 16.2 ps at slow on the all-straight challenge, and rail A 6.7 and 17.1 ps behind B on the all-crossed and alternating ones at typ, and the routed arbiter follows the earlier rail in every case. A Liberty walk of the same paths agrees within 7%. tests/test_routed_race.py. The slice osm_puf8 abuts the eight stages and the arbiter with drawn Metal4 wires of one cell width, balanced to within 0.0012 fF a position in extraction (note Layout, osm_puf8), and one launch pin on a drawn symmetric fork. Spec row puf_chain on the slice's extraction (benches/puf_chain.sp, ``signoff sim signoff/osmira.toml puf_chain``): worst 0.264 ps at typ and 0.368 ps at slow, all-straight, against 10.5 ps and 16.1 ps (all-straight) and 17.1 and 27.2 ps (alternating) for the block's four routed stages into its routed arbiter, printed beside it (reports/puf_chain.txt). The slice's LEF obstructs Metal1 to Metal5 but at its pins' edge shapes, so no routed wire of the block crosses it below TopMetal1, and each of its challenge lines has an sg13g2_inv_4 driver (note Demo block).
   * - 3
     - Offsets as large as the random signal. 1 ps a stage and 1 ps at the arbiter give 9 ps against about 4.4 ps of mismatch sigma over eight stages, so most chips answer alike. arb_race at 5 ps skew tested outside the band of most real races.
     - high
     - pufsw_balance at most 0.1 ps, puf_chain 0.5 ps, arb_offset within 0.3 ps, arb_race at 0.5 ps skew, stretch row puf_chain_spread of at least 3 ps over 30 mismatch samples.
     - Spec row pufsw_balance in ``signoff run``: 0.0114 ps, the worst of typ and slow, on the static cell (0.0013 and 0.0004 ps on the ratioed one; benches/pufsw_balance.sp, tests/test_pufsw_balance.py). For the arbiter, spec rows arb_offset (benches/arb_offset.sp: 0.0156 ps at typ and at slow, the middle of the last 0.031 ps bracket) and arb_race with arb_race_count (benches/arb_race.sp: 4 decisions, 0 wrong, at typ and at slow) on the extracted osm_arb_2, driven through an extracted osm_pufsw_2. The fault arb_skewed (A_PI1 widened from 0.50 to 0.70 um in schematic and layout) is caught by arb_offset in ``signoff run``: 1.08 ps at typ and 1.64 ps at slow on its extraction. tests/test_arb_resolution.py runs both decks on behavioural cells (offsets of 0.52 and 12.9 ps found within 0.05 ps, a stuck and an undecided arbiter counted wrong). On the slice osm_puf8, spec row puf_chain gives 0.264 ps at typ and 0.368 ps at slow, and the stretch row puf_chain_spread 6.91 ps sigma of the all-straight difference over 30 mismatch samples at typ (``signoff sim signoff/osmira.toml puf_chain``), against the 3 ps asked.
   * - 4
     - xor3_keeper_cut could not fail xor3_hold. In idle both keepers are off with or without the cut, a held wave glitched Y_T by at most 121 mV, and a floating cut gate stops ngspice, which is no catch.
     - high
     - Cut gate tied to VDD in schematic and layout. xor3_hold runs wave, spacer, wave, so the non-firing node shares charge with discharged tree nodes. Precharge nodes labelled in the top cell.
     - Pending: ``todo:cell:osm_xor3sr_1``, ``osmira:spec:xor3_hold``, ``todo:fault:xor3_keeper_cut``.
   * - 5
     - Sensor period matched to the set wave alone. A six-stage chain set in 785 ps and reset in 600 ps at 1.08 V, so the multiplier missed its period at nominal supply with the sensor silent, and every other launch went unchecked.
     - high
     - Period is set plus reset plus settling. The chain is launched by the multiplier's request, one osm_tflag_1 checks every set wave at capture and a second flags an unfinished reset at the next launch.
     - Pending: ``todo:cell:osm_tdly_1``, ``todo:cell:osm_tflag_1``, ``osmira:spec:sensor_silent``, ``osmira:spec:sensor_fires``, ``osmira:spec:sensor_track``.
   * - 6
     - About 1.9 mA held at the decision drops about 6 mV a rail on Metal1 followpins with straps 75.6 um apart, 12 mV across the supply against a 10 mV sensor lead. The PUF middle rail carries 2.2 to 3.8 mA/um against 1 mA/um.
     - medium
     - tdly chain in the XOR3 tree's rows, straps over SRCMOS rows, PUF evaluated at low duty, average rail current in the datasheets, block IR check at held currents counted inside the lead.
     - The rail study made osm_pufsw_2 static, so a held PUF draws leakage only (1.69 nA for an eight-stage chain at typ, note Sizing, Launch energy). The demo block is routed on the platform's grid (note Demo block). Pending: ``todo:block:demo_grid``, ``todo:block:demo_ir``, ``todo:block:demo``.
   * - 7
     - Energy with only idle leakage subtracted. A held rail's 144 uW adds about 72 fJ to 10 to 15 fJ of switching energy, so signoff's energy comparison (factor 1.35) fails on every SRCMOS input.
     - medium
     - Energy as signoff defines it, less each end state's standing current. Held current is state-dependent leakage. One osm_pufsw_2 pin compared with signoff's figure.
     - signoff's arcs check on osm_pufsw_2 at typ and slow: energy of Y_A and Y_B, and leakage of the held states (``A&!B&!C``, ``A&B&C``). On the static cell signoff picks Y_A's energy from B at 18.6 ps and 1 fF: 14.48 fJ in our Liberty against 14.84 fJ in signoff's ngspice at typ, and 11.73 against 12.00 fJ at slow. The ratioed cell gave -44.49 against -44.87 fJ at 100 fF (note Characterisation). tests/test_char.py: ``test_energy_hand_calculation``.
   * - 8
     - osm_ro_1 oscillates with EN high, so the logic check never sees Y settle and fails at typ and slow.
     - medium
     - ``bench`` and ``reason`` in the configuration, ro_freq in place of logic and arcs, Liberty with pins and capacitance only.
     - Pending: ``todo:cell:osm_ro_1``, ``todo:bench:ro_freq``.
   * - 9
     - Characterisation over the CI budget. About 2,400 delay and 8,000 bisection transients at 0.15 to 1.1 s each take 13 to 95 min on 2 cores, against 15 min planned.
     - medium
     - 3 by 3 constraint tables, time step set against the 2 ps tolerance, step times printed by CI, budget re-derived after the first landing. The fixed six-step bisection gives way to the window search of the second review's case 5.
     - ``make test`` prints ``step NAME SECONDS s`` for install, unit, cells, char, datasheets, signoff and area, and .ci/run adds apt and total. osm_pufsw_2 has no constraint, so its 24 decks of 25 points each took 51 s on 8 workers and 169 s on 2 (note Characterisation), and the whole of ``bash .ci/run`` on a clean clone took 325 s on 8 cores and 489 s on two (``taskset -c 0,1``), of which the block flow took 51 and 71 s and its routed race 99 s each. Pending: ``todo:char:constraint_window`` for the first sequential cell.

Second review
-------------

The second review's cases were found by reading the architecture, and none is rated. Each concerns a part not built yet (wave latch, XOR3, sensor, entropy source, constraint search), so nothing was simulated. Every case describes a real gap in the architecture as written, and the rule it asks for is written into the pending row named.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - #
     - case
     - severity
     - fix
     - covered by
   * - 1
     - osm_wlatch_1 idles with R low and D high. Both nodes are high, so both cross-coupled keepers and both precharges are off, and Y_T's node floats over one off NMOS. At 125 C and fast NMOS, about 1 nA of leakage takes it to half VDD in about 3 us and sends a false wave into the XOR3 tree.
     - not rated
     - Held. The architecture's wave, spacer, wave bench for xor3_keeper_cut covers charge sharing over a short spacer in osm_xor3sr_1, but not the wave latch or long idle. Both cells get a weak keeper on each node gated by its own output, and a long-idle bench at ff and fs, 125 C, with D static and toggling.
     - Pending: ``todo:cell:osm_wlatch_1``, ``todo:cell:osm_xor3sr_1``.
   * - 2
     - A supply dip while the operands settle lets a term reach D after R rises, so the wrong rail fires. The tdly chain is empty during the dip, both flags see good timing and ALARM stays 0. sensor_track copies only the path from wave latch to output.
     - not rated
     - Held. A third flag, an osm_tflag_1 clocked by the request, fed by a chain matched to the operand path and launched by the operand clock edge. sensor_track includes this path.
     - Pending: ``todo:bench:sensor_operand_path``, ``osmira:spec:sensor_track``.
   * - 3
     - The 10 mV lead is about 4 ps of a path of about 250 ps, under two sigma of chain-to-path mismatch, before routed XOR3 nets and the rail difference taken from the same 10 mV. sensor_track on nominal cell netlists passes anyway.
     - not rated
     - Held. Lead measured on the routed block's extracted nets, and 10 mV must remain after three-sigma mismatch and the rail difference. Chain and request period lengthened to suit.
     - Pending: ``osmira:spec:sensor_track``.
   * - 4
     - A ring of about 250 ps sampled on every block clock gains about 0.6% of a period of jitter a sample at 100 MHz and about 2% at 10 MHz, so each bit follows from the last phase and the frequency ratio. ro_freq checks only frequency and duty cycle.
     - not rated
     - Held. One bit every N block clocks, N set so accumulated thermal jitter reaches half a ring period, checked by a transient-noise bench and stated in the datasheet.
     - Pending: ``todo:bench:entropy_decimation``.
   * - 5
     - Six halvings to 0.5 ps span only 32 ps around the neighbour's result. If setup jumps from 40 ps to 120 ps between slew points, every trial fails and the search returns 56 ps, 64 ps optimistic, as if it had converged.
     - not rated
     - Held. Both ends of each window simulated first, the window widened until one end passes and the other fails, then bisected to 0.5 ps. The run fails if no window is found.
     - ``osmira.char.constraints.search``, used for the setup and hold tables of osm_arb_2. tests/test_char_constraint.py runs it on a fake pass and fail: windows outside the first guess on the low and on the high side, no window at all (fails), a window reversed (fails), a final width of at most 0.5 ps, and the passing end returned. signoff's arcs check simulates osm_arb_2 at each table's setup and hold and 30% short of it at typ and slow.
   * - 6
     - The sensor rows read one alarm. A dead return-to-zero flag passes all three, because the set flag fires at 0.99 V, neither fires at 1.01 V, and the set lead is the one measured. A dip during the reset wave then goes unreported.
     - not rated
     - Held. Alarm 1 at 0.99 V only if both flags fire, 0 at 1.01 V only if neither does, and sensor_track reports the smaller of the set and reset leads.
     - Pending: ``osmira:spec:sensor_fires``, ``osmira:spec:sensor_silent``, ``osmira:spec:sensor_track``.

Review of the osm_pufsw_2 layout
--------------------------------

The architecture asks for the two racing halves to be mirror images about the VDD rail. The first drawing turned the upper half 180 degrees instead, and one reviewer who saw only the requirements and the architecture worked cases against that change with ngspice on the extracted cell. We then moved the challenge crossing onto the VDD rail and tried the mirror as well (doc/layout.rst gives the runs). The turned cell stays, because in extraction it balances exactly and the mirror does not.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - #
     - case
     - severity
     - fix
     - covered by
   * - 1
     - Turning the upper half reverses its flow along the row, so the stage-to-stage wires of osm_puf8 can no longer be mirror images. Wires from each output pin to the next data strap were estimated at 2.9 um against 5 to 8 um, which would put an all-straight race 11 ps apart.
     - high
     - Each output pin carries a Metal2 strap that passes under its own rail's data strap (x = 1.23 um for Y_A, 3.09 um for Y_B in the static cell). A stage-to-stage wire starting there runs exactly one cell width, and the two wires of a stage are point images over the same periodic surroundings.
     - osm_puf8 draws each wire so, on Metal4 (note Layout, osm_puf8). The B wires still pass different stage metal than the A wires, because both rails run to the right through turned stages, so balancing stubs on the lighter wire make the extracted totals equal within 0.0012 fF. tests/test_puf8.py keeps the drawn neighbours as a strict xfail and holds the extracted balance. Spec row puf_chain: 0.264 ps at typ, 0.368 ps at slow.
   * - 2
     - The first challenge crossing put C's Metal3 over rail A's node line, so rail A was heavier by a few aF on C, giving 0.040 ps a stage at typ and 0.064 ps at slow with the same sign, 0.73 ps over eight all-straight stages at slow.
     - high
     - Fixed. Both challenge nets now cross as shapes centred on the VDD rail that map onto themselves under the turn, and the node lines stop at a low PMOS contact.
     - ``python3 benches/pufsw_chain.py``: 0.0000 ps at typ and slow, one and eight stages, both challenges, on the ratioed cell and again on the static one. tests/test_pufsw_chain.py: ``test_balanced_stage``, ``test_skew_against_a_load_step``. Spec row pufsw_balance, 0.0076 ps at typ on the static cell.
   * - 3
     - In the turned cell the two rails conduct in opposite directions along the row. A source and drain asymmetry of the process would bias every race, at about 0.37 ps a stage for 1% of current, and no model shows it.
     - medium
     - Not fixed. The mirror keeps orientation but leaves A and B in different surroundings, 1.32 ps (typ) and 2.15 ps (slow) over eight all-straight stages on the same bench.
     - Open on pending row ``todo:study:pufsw_orientation``.
   * - 4
     - osm_arb_2 drawn as a mirror takes A and B at one x, while the last stage's outputs are reached at two offsets, so the last wires differ.
     - medium
     - The arbiter's inputs must sit at the data strap offsets of its own halves.
     - Fixed. osm_arb_2's upper half is its lower half turned about x = 2.16 um, the switch stage's centre, so A's strap lies at 1.23 um and B's at 3.09 um, each over the switch stage's span (note Layout, osm_arb_2). tests/test_arb_layout.py checks the offsets, the spans and the turn, layer by layer.
   * - 5
     - The LEF listed no cut shapes, so a router could not keep its vias clear of the cell's Via1 and Via2. The cell also takes Metal2 across its width and some Metal3 over the VDD rail.
     - low
     - Fixed for the cuts: the LEF writer now puts Via1 and Via2 into the pins and OBS. The Metal2 and Metal3 use stays, so routed instances of osm_pufsw_2 should stay few.
     - ``signoff run`` lef check, and routed on osm_demo.
   * - 6
     - The platform's power grid drops via stacks from Metal1 rails to its straps. Where a strap crosses the cell, a stack on the VDD rail meets the challenge crossing or a data strap.
     - low
     - After detailed placement, ``blocks/demo/straps.tcl`` moves each cell with Metal2 or higher shapes along its row until no grid via lies within 0.21 um of them, and makes it FIRM.
     - tests/test_straps.py. In a copy of the flow with stage0 placed under the VDD strap, routed failed (C, C_N and race0 on VDD in LVS, two M2.b markers); with the hook stage0 moved 2.4 um and routed passed (note Demo block). Routed in ``signoff run`` on osm_demo. The slice lies on no grid via, and its LEF obstructs Metal1 to Metal5 but at its pins' edge shapes, so no routed wire of the block crosses it below TopMetal1 (note Demo block, The slice). The one TopMetal1 strap above it is not extracted.
   * - 7
     - A data input launched alone couples into the other rail's node through the node-to-drive Metal1 over its gate (0.139 fF against 0.027 fF), so a straight and a crossed path timed one at a time differed by 0.48 ps.
     - low
     - The node's Metal1 reached over both data gates in the ratioed cell. In the static cell the node couples 0.160 fF to its crossed input and 0.050 fF to its straight one, because the drive gate runs beside the crossed data gate. The pufsw_balance bench launches A and B together and compares C = 0 with C = 1.
     - Spec row pufsw_balance launches A and B from one source and compares C = 0 with C = 1 on each rail: 0.0076 ps at typ, 0.0114 ps at slow on the static cell (0.0013 and 0.0004 ps on the ratioed cell).

Review of the rail
------------------

The rail study (note Sizing, Rail study) proposed to retire the ratioed hold: a static complement of the tree in the branch form for racing rails, and a precharge re-armed by the falling inputs for cells where exactly one rail fires. One reviewer, given only the requirements and the architecture with that amendment, worked the cases below with schematic ngspice runs of their own (0.9 um pull-ups, inverter-sized drives, an inv_1-sized challenge driver). The branch form was drawn for osm_pufsw_2 with 0.50 um pull-ups. The re-armed precharge is not used.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - #
     - case
     - severity
     - fix
     - covered by
   * - 1
     - The amendment fixed the PMOS order (challenge device at the node, data device at VDD) but called the NMOS order only the mirror of the tree. With the tree's data NMOS at the node, skew out over in was 1.083 a stage and 1.94 over eight; with the challenge transistor at the node in both networks it was 1.000 and 1.000 to 1.002.
     - high
     - Held. The drawn cell has the challenge transistor at the node and the data transistor at VSS or VDD in both networks.
     - tests/test_circuits.py: ``test_branches_challenge_at_the_node``. Pending: ``todo:study:skew_transfer_extracted``.
   * - 2
     - Both rails share C and C_N, so one rail's node swing couples into the other through them. With C and C_N driven by an inv_1-sized output (as sg13g2_sdfrbp_1's Q and Q_N) and 5 fF, skew out over in was 1.035 a stage and 1.273 over eight; with an inv_4 driver it was 0.999 and 0.990. Ideal sources hide it.
     - high
     - Partly held. In the demo block each of the slice's C and C_N lines has its own sg13g2_inv_4 over 0.51 to 3.36 fF of routed wire, do-not-touch so that the resizer keeps it (note Demo block, The slice). No bench drives the stages through it yet.
     - ``make demo-bench`` (the drivers' logic, and a fault with one driver fed from the wrong flop output on a copy). Pending: ``todo:bench:pufsw_skew``.
   * - 3
     - The energy goal means two things. Launch alone, the branch form at 0.9 um pull-ups took 0.93 of the kit chain; launch plus return took 1.065.
     - medium
     - Held at 0.50 um pull-ups: the rail study's full cycle (launch, return and 10 ns after) is 0.89 of the kit chain and the extracted launch edge 0.86 (note Sizing). The full cycle is not measured on the extracted cell.
     - ``python3 benches/rail_study.py``, ``python3 benches/rail_energy.py``. Pending: ``todo:bench:rail_energy_cycle``.
   * - 4
     - The architecture gives the PUF no launch-to-launch period, and the return is slower: 151 ps a stage at tt for 0.9 um pull-ups against 67.5 ps for the ratioed rail, 1.92 ns over eight stages at ss, -40 C.
     - medium
     - Open. The period, with the arbiter's reset, is set with osm_arb_2. The extracted static cell returns in 194.4 ps at typ and 307.1 ps at slow a stage (``python3 benches/pufsw_balance.py``).
     - Pending: ``todo:block:osm_puf8``.
   * - 5
     - osm_wlatch_1 with a re-armed precharge: if D rises while R is high both outputs go high and the other node floats low; after D falls with R held, it drifts up and Y_T falls with no input change after 394 ns at ff, 125 C.
     - high
     - Held. The re-armed precharge is not used for osm_wlatch_1. Its rail is chosen when it is drawn, static or ratioed.
     - Pending: ``todo:study:rail_other_cells``, ``todo:cell:osm_wlatch_1``.
   * - 6
     - osm_xor3sr_1: a re-armed precharge has no defined spacer for three input pairs, and a return in which one pair falls first floats the firing node. No precharge statement can be truthful. A switch-level check of the branch-form mirror found no floating or shorted node over all 27 pair states.
     - high
     - Held. The re-armed precharge is not used for osm_xor3sr_1; the branch-form mirror is the candidate.
     - Pending: ``todo:study:rail_other_cells``, ``todo:cell:osm_xor3sr_1``.
   * - 7
     - osm_tdly_1 has one input, so a re-armed precharge would be one PMOS against the XOR3's stack and would track it differently over corners.
     - medium
     - Held. The tdly rail must be a device-for-device copy of the XOR3 rail, unused gates tied off.
     - Pending: ``todo:cell:osm_tdly_1``.
   * - 8
     - Without the feedback inverter nothing self-resets, so wave_study and wlatch_pulse would judge an input-reset circuit.
     - medium
     - Open for the wave study; osm_pufsw_2 never relied on its self-reset in the PUF.
     - Pending: ``todo:bench:wave_study``.
   * - 9
     - The xor3_keeper_cut fault assumes cross-coupled keepers; with keepers on their own output the precharge masks the cut.
     - low
     - Open until the XOR3's rail is chosen.
     - Pending: ``todo:fault:xor3_keeper_cut``.
   * - 10
     - The pufsw_asymmetric patch swaps the challenge pins of rail A's tree only, which in a static rail gives a fight or a float rather than an asymmetric path. Logic still fails.
     - low
     - Kept, because the architecture's fault swaps the challenge pin in one tree. Logic catches it, with 10 of 28 steps of Y_A differing. A swap in both networks of one rail would be the cleaner fault.
     - Fault pufsw_asymmetric in ``signoff run``.
   * - 11
     - hold_ratio becomes empty for a static rail, whose node is driven.
     - low
     - Kept running as a check that the held node is low: 2.8e-5 VDD. Its two tests against the ratioed schematic are kept as expected failures.
     - Spec row hold_ratio; tests/test_hold_ratio.py.
   * - 12
     - The study has no balance columns.
     - low
     - Covered on the extracted cell by pufsw_balance: 0.0076 ps at typ, 0.0114 ps at slow.
     - Spec row pufsw_balance.

The reviewer found these sound:

- No input state shorts a branch-form node. It floats only with C and C_N both high and A and B both low, or C and C_N both low and A and B both high.
- A scan flop's Q and Q_N overlap for 20 to 59 ps while the challenge changes, and no output moves by more than 4 mV.
- With ideal challenge sources the skew transfer stays 1.000 to 1.012 over eight stages at ss 125 C, ff -40 C, sf 125 C and fs -40 C.
- Rail and path balance is 0.000 ps in the schematic.
- The held current of one stage is below the kit mux pair's at tt and at ff, 125 C.

Review of the PUF as a user meets it
------------------------------------

The PUF's cells and slice were tried as a new user would try them, from a fresh clone and beside the kit in the same runs. The cells held up: the extracted chain's launch energy came out at 0.89 of a kit mux chain in a deck written apart from the project's bench, and the kit latch's figures in the arbiter's datasheet equal the kit's Liberty. The findings are about what a user meets around the cells. None is rated.

.. list-table::
   :header-rows: 1
   :widths: 4 36 30 30

   * - #
     - failing case
     - change
     - covered by
   * - 1
     - ``python -m osmira.char osm_arb_2`` wrote into the committed lib/ and dropped osm_pufsw_2 from both Liberty files, because each library was rebuilt from the fragments present under build/char.
     - The characteriser merges the cell's group into the library it writes, build/lib by default, keeps every other cell byte for byte, checks every library before simulating and stages each write. It extracts into its own run folder, and its workers follow the cores it may use.
     - tests/test_char_library.py; an osm_arb_2 run into a copy of lib/ left both files byte for byte (note Characterisation).
   * - 2
     - Reading lef/*.lef in name order gave ODB-0186, because the site LEF comes after the cells that use it.
     - lef/osmira.lef holds the osm_dh site and then every macro, written by ``python -m osmira.cell --library``; the demo block reads it, and the README says how a block does.
     - tests/test_lef.py reads both in OpenROAD (the name order warns, the library LEF does not); signoff ``rebuilt``; routed in ``signoff run``.
   * - 3
     - ``osmira.datasheet --out`` at a file ended in a traceback; ``osmira.cell --out D`` with D/lef a file wrote the GDS before it failed; a cell with no parameters listed an empty set in its error.
     - Both commands write through a scratch file or folder and move in only what was written in full, with a one-line error; the parameter error says the cell takes none.
     - tests/test_cell.py, tests/test_datasheet.py.
   * - 4
     - The arbiter's "A to Q, B low" gave the fall with B high (164.8 against 149.5 ps at typ); sg13g2_dlhq_1's energy left out its D pin's own internal power; osm_pufsw_2's sheet typed bench figures into its text.
     - Q's arc from A is measured with B low (``when : "!B"``) and the clear has its own arc; the kit latch's energy adds D's own power (the ratio is 0.68 at typ, not 0.84); slew_limit and challenge_hazard write reports that the sheet reads.
     - signoff liberty, arcs and logic; tests/test_datasheet.py (a same-run deck with B low gives 149.50 ps against 149.49 in the Liberty, and a hand sum of the kit's tables); tests/test_slew_limit.py, tests/test_challenge_hazard.py.
   * - 5
     - No datasheet showed a layout or a curve.
     - ``python -m osmira.figures`` draws each cell's layout from its GDS and the arbiter's resolution time against skew as SVG; each sheet carries its figures.
     - tests/test_figures.py; signoff ``rebuilt`` on doc/datasheets/img.
   * - 6
     - Tests that extract wrote into the shared build/, and puf_chain's post read build/extracted while a concurrent run could rewrite it.
     - Tests extract into a temporary folder, the post extracts into its own run folder, routed_race, arb_resolution, rail_energy, puf_chain and puf8_energy simulate copies in run folders of their own, puf_response makes a new work folder each run, and ``make energy`` and ``make race`` extract into build/energy and build/race. hold_ratio, pufsw_balance and pufsw_chain, run by hand, still include build/extracted in their decks.
     - tests/test_puf_chain.py, tests/test_routed_race.py, tests/test_puf_response.py and the fixtures of tests/conftest.py.
   * - 7
     - osm_pufsw_2's C fall tables (Y_A when !A&B, Y_B when A&!B) held a charged stack node; settled, the cell is 11% slower.
     - Cases also run from the other operating point; tables keep the slower history.
     - spec row pufsw_settled; tests/test_pufsw_settled.py.
