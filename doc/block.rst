Demo block
==========

``osm_demo`` is the block in which the library is placed and routed as a user
would place it. It holds the abutted PUF slice osm_puf8 as one fixed instance
and, beside it, four routed osm_pufsw_2 stages that end in a routed osm_arb_2,
each race between its own kit scan, launch and capture flops. The routed chain
stays so that routed and abutted stages can be compared, and it gives the
arbiter a routed instance of its own. The entropy source, the multiplier and
the sensor join the block later.

Netlist
-------

``blocks/demo/osm_demo.v`` is written as a netlist and read by the flow as it
is (``SYNTH_NETLIST_FILES``), so no synthesis touches our cells. Four kit scan
flops (``sg13g2_sdfrbp_1``) hold the challenge and drive each stage's C from Q
and C_N from Q_N. The kit flop ``launch_ff`` drives ``race0`` into both A and B
of stage0. Stage3's rails go to A and B of the arbiter ``arb``, and the kit
flops ``cap_q`` and ``cap_qb`` capture its Q and QB.

The slice ``puf`` has a second scan chain of eight ``sg13g2_sdfrbp_1``
(``puf_chal0`` to ``puf_chal7``), shifted by the same scan_en. Each bit drives
the slice through two ``sg13g2_inv_4``, Q_N to Ck and Q to Ck_N, so that the
race's kick on a challenge line meets a strong driver (below).
``puf_launch_ff`` drives ``race_puf`` into the slice's launch pin L, and
``puf_cap_q`` and ``puf_cap_qb`` capture the slice's Q and QB. Each race has
its own launch input, so either can be run while the other holds.

.. list-table::
   :header-rows: 1
   :widths: 12 10 50

   * - port
     - direction
     - function
   * - clk
     - in
     - block clock, rising edge
   * - rst_n
     - in
     - asynchronous reset of every flop, low active
   * - scan_en
     - in
     - high shifts both challenge chains, low holds them
   * - scan_in
     - in
     - routed challenge bit, chal3's bit first
   * - puf_scan_in
     - in
     - slice challenge bit, puf_chal7's bit first
   * - launch
     - in
     - high for one clock launches the routed race
   * - puf_launch
     - in
     - high for one clock launches the slice's race
   * - scan_out
     - out
     - chal3's bit
   * - puf_scan_out
     - out
     - puf_chal7's bit
   * - resp_q, resp_qb
     - out
     - the routed arbiter's Q (rail A won) and QB (rail B won), captured a
       clock after the launch
   * - puf_q, puf_qb
     - out
     - the arbiter's Q (rail A won) and QB (rail B won), captured a clock after
       the launch

A race is run with return-to-zero steps. The challenge is shifted in with
scan_en high and held with it low, launch is raised for one clock, and launch
returns low before the challenge changes. C must not change while A and B are
high (note Characterisation, challenge hazard).

The capture flops sample at the clock edge after the launch, which is also the
edge at which the launch flop's Q falls. Each arbiter holds its decision while
A and B are high, and the falling edge needs the launch flop's delay, the
stages and the arbiter's clear before Q or QB moves, so the capture flops hold.
Eight stages take about 0.85 ns at typ and 1.23 ns at slow (0.107 and
0.154 ns a stage in the Liberty at 0.1 ns slew and 6 fF), and the arbiter
resolves 0.5 ps of skew in about 250 and 480 ps, which leaves most of the
10 ns period.

The routed arbiter decides the routed race as the slice's arbiter decides the
slice's. How much of that decision the route sets is measured on the
parasitics (below).

Flow
----

``make block`` runs OpenROAD-flow-scripts for ihp-sg13g2 in build/block with
``blocks/demo/config.mk``. It reads our LEF (the cells, the slice and
``osmira_sites.lef``), the committed Liberty at typ and slow (``CORNERS = typ
slow``) and the GDS from ``make cells``. The double-height site comes in with
``ADDITIONAL_SITES = osm_dh``, which gives 12 osm_dh rows over the 25 CoreSite
rows, and the detailed placer places the four stages as multi-height cells on
them.

* Die 140 by 140 um, core 99.84 by 94.50 um. The core is sized for the
  platform's power ring, which the machine notes give a core of about 100 um,
  and is far more than the block uses today (1564 um2 of cells with the
  slice's 290 um2, 17% of the core). It did not have to grow for the slice.
* The race nets (``race*``, which takes in ``race_puf``) are marked
  do-not-touch after the floorplan (``blocks/demo/keep.tcl``), so the resizer
  puts no buffer into one rail. The stages themselves are not marked, because
  a marked instance is left out of ``global_connect`` and would get no supply.
* Fill is ``sg13g2_fill_1`` to ``sg13g2_fill_8`` only. The kit's decap cells
  break M1.b beside other cells.
* The power grid is the platform's: Metal1 followpins, TopMetal1 and TopMetal2
  straps 75.6 um apart and a ring on both. The slice's rails are joined to it
  on Metal1 (below).

``make block`` prints each flow stage's time. With the slice the OpenROAD
steps took 115 to 134 s on a shared machine (load 5 to 8 on 8 cores), against
15 to 19 s before. Most of the increase is pin access: 31 to 35 s in global
routing and about 30 s more in detailed routing, for the slice's pins of
several shapes each (``DRT-6000 Macro pin has more than 1 polygon``). The CI
times below were taken before the slice. Two runs of the flow with the same
views gave the same odb at every stage.

In ``bash .ci/run`` on a clean clone the block step took 51 s on 8 cores and
71 s on two (``taskset -c 0,1``), and ``make race`` 99 s on both, in a total
of 325 and 489 s, before the slice.

The slice
---------

The slice is a LEF block (``CLASS BLOCK``, no site), so the flow treats it as a
macro. ``blocks/demo/macro.tcl`` (``MACRO_PLACEMENT_TCL``) places ``puf`` at
(50.88, 52.92) um in R0 and locks it. ``osm_slice::place``
(``blocks/demo/slice.tcl``) refuses a corner that is not a site of an osm_dh
row, because only there do the slice's outer VSS rails and middle VDD rail lie
on the followpins. The macro placer then finds no unfixed macro and skips.
It still checks the fixed one against its halo, and the platform's 40 um halo
does not fit the core, so ``MACRO_PLACE_HALO`` is 0 0.

The platform's tapcell step cuts the rows around a block, 2.4 um at its sides
and one CoreSite row above and below, and pdngen draws neither followpins nor
via stacks over it. The race on the slice's Metal2 to Metal4 therefore gets
no grid via, wherever the TopMetal1 straps run. Its rails would be left
floating, so ``blocks/demo/rails.tcl`` (``POST_PDN_TCL``) joins each of the
three Metal1 rails to the ends of the followpins on either side with a Metal1
special wire of the rail's own width. It stops the flow if a rail has no
followpin on one side, as at the edge of the core. In this block each rail is
bridged from x = 48.48 to 50.88 um and from 89.28 to 91.68 um.

The slice sits at y = 52.92 to 60.48 um, clear of every TopMetal2 strap. The
via-stack check of ``blocks/demo/straps.tcl`` compares boxes without layers, so
a slice under a TopMetal1 to TopMetal2 via would be reported although no via
reaches Metal3. The check never moves a block. It only reports it, and
``place.tcl`` stops the flow.

OpenROAD runs without Liberty for osm_puf8. It warns that the master has no
Liberty cell, and the paths from ``puf_launch_ff`` into the slice and from the
slice to ``puf_cap_q`` and ``puf_cap_qb`` are not timed. The flow's timing
does not bear on the race, so we made no timing model of the slice.

The slice has one launch pin L, at its top edge on Metal4, and forks it
inside on a drawn, point-symmetric wire, so ``race_puf`` is a two-pin net and
no routing enters the race ahead of stage0.

The slice's LEF obstructs Metal1 to Metal5 over its whole outline, cut back
only around the pin shapes that reach its edge (the challenge pins, Q and QB
on Metal2 at the top and bottom edges, L on Metal4 at the top). The router
therefore reaches every pin from outside and runs no wire of another net over
or through the slice, where it would couple to one rail's race wire more than
to the other's. With only Metal4 and Metal5 obstructed, in an earlier route,
four challenge nets ran Metal3 up to 5.5 um into the slice, under the race
wires, to reach interior pin shapes. In the present route 6_final.gds has no
Metal1, Metal3, Metal4 or Metal5 of another net over the slice, and its five
Metal2 pieces there lie on the challenge pins' own straps at the edges, read
with KLayout from the top cell and every instance but the slice. One TopMetal1
VDD strap of the grid still crosses the slice, at x = 70.46 to 72.66 um,
above the empty Metal5. Its coupling to the race wires is not extracted
here.

Each slice challenge line is driven by its own ``sg13g2_inv_4``, from Q_N for
C and from Q for C_N, over 0.51 to 3.36 fF of routed wire. The race kicks C
and C_N through the stages' challenge gates, and a weak driver passes part of
one rail's edge to the other (an inv_1-sized driver with 5 fF gave a skew
transfer of 1.273 over eight stages in the review of the rail, an inv_4
0.990). The nets are do-not-touch (``keep.tcl``), so the resizer neither
buffers them nor moves the drivers off inv_4. The routed chain keeps its
challenge flops driving C and C_N directly, as before.

``tests/test_straps.py`` places a made-up block (``tests/cases/straps``) on the
platform's grid. It covers the joined rails in R0 and MX, a block under a grid
via (reported, not moved, still locked), a corner 10 nm off an osm_dh row or
off a site, and a CoreSite row that is not an osm_dh row, a block at the
core's edge and a block without a grid (both fail), and an instance that is
not a block or is missing.

Power grid and osm_pufsw_2
--------------------------

pdngen drops a via stack from each Metal1 followpin to every strap that crosses
it, before any cell is placed. osm_pufsw_2 crosses its middle VDD rail on
Metal2 (data straps A and B, and C_N) and on Metal3 (C), so a stage placed
under a strap is shorted to VDD. We placed stage0 under the VDD strap at
x = 70.46 to 72.66 um in a copy of the flow: ``signoff run`` then failed
routed with C, C_N and race0 joined to VDD in LVS and two M2.b markers at the
via stack.

``blocks/demo/straps.tcl`` runs after detailed placement
(``POST_DETAIL_PLACE_TCL``). For each instance whose master has Metal2 or
higher shapes, it places those shapes with the instance's orientation and
looks for any grid via within 0.21 um (the Metal2 to Metal5 spacing). A cell in
conflict is moved along its row to the nearest clear site, all such cells are
made FIRM so that later legalisation leaves them, and the rest are legalised
around them. The flow stops if a conflict is left. In the same copy of the
flow, stage0 of the ratioed cell moved from x = 69.12 to 66.72 um and routed passed.
``tests/test_straps.py`` covers the spacing limit on both sides and in y, the
four row orientations, the nearer move to either side, a cell with no clear
site and a block without a grid.

Finding 6 of the first design review asked for more than the platform gives:
straps over the SRCMOS rows, a middle rail that carries the PUF's held current,
and the block's own drop check at held currents. Since the rail study,
osm_pufsw_2 is static and a held PUF draws leakage only. The grid is re-derived
when the multiplier and sensor cells have chosen their rail, and stays in
pending (``todo:block:demo_grid``, ``todo:block:demo_ir``).

Sign-off
--------

``signoff run signoff/osmira.toml`` reads ``6_final.odb`` and ``6_final.gds``
under ``[routed]``. The block uses osm_pufsw_2, osm_arb_2 and osm_puf8 as now
drawn, and its GDS passes the kit's KLayout DRC and LVS (1252 devices match,
627 instances with fill, from ``signoff run signoff/osmira.toml --only
routed``). signoff counts the block's own instances, so the arbiter inside
the slice does not count for osm_arb_2. The routed arbiter ``arb`` does.
Timing, antennas and density of the block are not checked by that item.

Testbench
---------

``make demo-bench`` runs ``blocks/demo/osm_demo_tb.v`` in Icarus Verilog on
the netlist, our cell models (the slice's structural netlist, osm_pufsw_2 and
osm_arb_2) and the kit's flop models, with ``-gspecify``. It runs all 256
slice challenges, with the routed chain on the low four bits of each. For each
it shifts both chains in together and checks ``scan_out``, ``puf_scan_out``,
the challenge nets, the slice's C and C_N ports and every stage's C and C_N
pins, in the routed chain and inside the slice. It then launches four times:

* the routed race alone, with both rails reaching the routed arbiter and the
  slice held low;
* the slice's race alone, with every slice rail high, the routed chain held
  low and the tie decision below;
* both races twice more with race_a1 and the slice's Y_A0, or race_b1 and
  Y_B0, held low, so that exactly the rails that the challenge selects rise.
  A lone edge reaching an arbiter on A sets its latch (Q), one on B raises
  QB, so the captured response follows the parity of bits 1 to 3 of the
  routed chain and 1 to 7 of the slice.

After each launch each captured response must equal its arbiter's Q and QB
at the capture edge, and Q xor QB must be 1 for every race launched.
Everything must return low one clock later. It prints ``osm_demo_tb: PASS
184390 checks``.

Every stage model gives both rails the same delay, because the straight and
crossed arcs (105.9 and 106.4 ps) round to the same 1 ps step, so in a plain
launch both edges reach each arbiter in the same time step. The latch model
wakes with A and B already high, loads nothing and keeps the 0 that A low
cleared into it, so QB wins every tie. The bench expects QB for every plain
launch, routed or in the slice.

Stage0's A and B are one net in the routed chain, and the slice forks L into
both inside, so the first stage's choice of input cannot be seen in logic.
Its challenge pins are checked.

``tests/faults/demo_challenge_swap.patch`` gives stage1 the bit of stage2 and
the other way round. The bench then fails on 3072 of 184390 checks, in
``tests/test_demo_bench.py`` and as the fault ``demo_challenge_swap`` of
``signoff run``. The captured responses alone would not show it, because both
stages still cross once for each set bit, so the parity is the same. Only the rails after stage1 and the
pin checks do. Four more faults were tried on copies of this netlist and
each failed the bench: the drivers of slice bits 1 and 2 exchanged (8192
checks), the routed arbiter's A and B exchanged (2048), cap_q and cap_qb
exchanged (1536), and puf_drv_c3 fed from Q in place of Q_N (9347).

Routed race
-----------

``python3 benches/routed_race.py`` (``make race``) builds one ngspice deck a
challenge from the block's ``6_final.spef`` (OpenRCX). The deck holds the four
extracted osm_pufsw_2 netlists and the extracted osm_arb_2, the kit's
transistor netlist of ``sg13g2_dfrbp_1`` as the launch flop and as the loads
of cap_q and cap_qb, and each race net and the arbiter's output nets as their
extracted RC networks. Couplings between these nets are kept, and those to
the static challenge nets are taken to ground. The same decks with every
race net's pins joined give the race without routing. t_a and t_b run from
the launch clock's 50% point to the 50% rise at the arbiter's A and B pins,
and a negative difference means rail A arrives first. The decision is the
arbiter's output that stands within 10% of the supply at the end of the run.

.. list-table:: Routed race of osm_demo (``python3 benches/routed_race.py --corner typ,slow`` on the SPEF of ``make block`` dated 18:50:35, 2026-12-20, with the slice and the routed arbiter in the block)
   :header-rows: 1

   * - corner
     - challenge (c0 to c3)
     - t_a (ps)
     - t_b (ps)
     - routing adds (ps)
     - Liberty walk (ps)
     - decision
   * - typ
     - 0000
     - 588.91
     - 599.44
     - -10.538
     - -10.347
     - Q
   * - typ
     - 1111
     - 597.45
     - 590.73
     - +6.711
     - +6.637
     - QB
   * - typ
     - 0101
     - 602.90
     - 585.84
     - +17.059
     - +15.915
     - QB
   * - slow
     - 0000
     - 974.74
     - 990.89
     - -16.157
     - -15.911
     - Q
   * - slow
     - 1111
     - 987.78
     - 977.60
     - +10.160
     - +10.155
     - QB
   * - slow
     - 0101
     - 996.72
     - 969.47
     - +27.235
     - +26.064
     - QB

Without routing rail B arrives 0.008 ps (typ) and 0.012 ps (slow) ahead of
rail A, from the arbiter's slightly unequal A and B input loads, and the
arbiter raises QB. With routing every decision follows the earlier rail. The
route changed when the arbiter came in, so the routed offsets are new ones:
the straight race gives A a lead of 10.5 ps at typ, the crossed and
alternating ones give B 6.7 and 17.1 ps, against 0.5 ps for the whole chain
in the specification (puf_chain) and a mismatch sigma of about 1.2 to 1.6 ps
a stage. Every die with this route would answer alike on these challenges.
The route before the arbiter gave -18.6 ps on the straight race at typ, the
one before the slice -31.1 ps and the first route of the ratioed cell
-15.1 ps. This is finding 2 of the first design review: the PUF must be the
abutted slice, and the routed stages stay a comparison.

In an intermediate route of this session, with the slice obstructed on Metal4
and Metal5 only, the alternating race put rail A first by 0.47 ps at typ and
0.72 ps at slow at the 50% points, and the arbiter still raised QB at both
corners. race_a4 carried 2.08 fF there and race_b4 1.28 fF, so B's edge was
the faster. A difference at 50% below about a picosecond does not fix the
decision when the two edges differ in shape.

The last column is a second figure for the same difference. It walks each path
through the Liberty delay and slew tables with the SPEF load of each net and
adds each wire's Elmore delay, with the arbiter's A and B pin capacitance
from our Liberty as the last load. It agrees with the simulation in sign on
every row and within 7% in size. ``tests/test_routed_race.py`` holds the two
figures together on a SPEF of our own
(``tests/cases/routed_race/skewed.spef.txt``): each arrival within 5% and the
difference within 20%. The difference there is 11.9% apart (-14.09 ps walked
against -15.99 ps simulated), past the 10% that held with the flops as the
load, and that case stays in the tests as an expected failure.

The bench uses one RC corner for both process corners, because OpenRCX
extracts one here. Couplings to the clock nets are grounded as well. In this
route the race and decision nets have none.
