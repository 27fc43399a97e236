Demo block
==========

``osm_demo`` is the block in which the library is placed and routed as a user
would place it. Today it holds four routed osm_pufsw_2 stages between kit flops.
Later the abutted PUF slice osm_puf8, the entropy source, the multiplier and
the sensor join it, and the routed stages stay beside the slice so that routed
and abutted stages can be compared.

Netlist
-------

``blocks/demo/osm_demo.v`` is written as a netlist and read by the flow as it
is (``SYNTH_NETLIST_FILES``), so no synthesis touches our cells. Four kit scan
flops (``sg13g2_sdfrbp_1``) hold the challenge and drive each stage's C from Q
and C_N from Q_N. The kit flop ``launch_ff`` drives ``race0`` into both A and B
of stage0, and the kit flops ``cap_a`` and ``cap_b`` capture the two rails of
stage3.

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
     - high shifts the challenge, low holds it
   * - scan_in
     - in
     - challenge bit, chal3's bit first
   * - launch
     - in
     - high for one clock launches the race
   * - scan_out
     - out
     - chal3's bit
   * - resp_a, resp_b
     - out
     - rail A and rail B of stage3, captured a clock after the launch

A race is run with return-to-zero steps. The challenge is shifted in with
scan_en high and held with it low, launch is raised for one clock, and launch
returns low before the challenge changes. C must not change while A and B are
high (note Characterisation, challenge hazard).

The block has no arbiter yet, so both capture flops read 1 after every launch.
What the race does is measured on the parasitics instead (below).

Flow
----

``make block`` runs OpenROAD-flow-scripts for ihp-sg13g2 in build/block with
``blocks/demo/config.mk``. It reads our LEF (cell and ``osmira_sites.lef``),
the committed Liberty at typ and slow (``CORNERS = typ slow``) and the GDS from
``make cells``. The double-height site comes in with ``ADDITIONAL_SITES =
osm_dh``, which gives 12 osm_dh rows over the 25 CoreSite rows, and the
detailed placer places the four stages as multi-height cells on them.

* Die 140 by 140 um, core 99.84 by 94.50 um. The core is sized for the
  platform's power ring, which the machine notes give a core of about 100 um,
  and is far more than four stages and seven flops use today (579 um2 of
  cells). A smaller core was not tried.
* The race nets are marked do-not-touch after the floorplan
  (``blocks/demo/keep.tcl``), so the resizer puts no buffer into one rail.
  The stages themselves are not marked, because a marked instance is left out
  of ``global_connect`` and would get no supply.
* Fill is ``sg13g2_fill_1`` to ``sg13g2_fill_8`` only. The kit's decap cells
  break M1.b beside other cells.
* The power grid is the platform's: Metal1 followpins, TopMetal1 and TopMetal2
  straps 75.6 um apart and a ring on both.

``make block`` prints each flow stage's time (15 to 19 s of OpenROAD steps).
In ``bash .ci/run`` on a clean clone the block step took 51 s on 8 cores and
71 s on two (``taskset -c 0,1``), and ``make race`` 99 s on both, in a total
of 325 and 489 s. Two runs of the flow gave the same SPEF apart from its date
line.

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
under ``[routed]``. The block uses osm_pufsw_2 as now drawn, and its GDS
passes the kit's KLayout DRC and LVS (440 devices match, 650 instances with
fill, from ``signoff run signoff/osmira.toml --only routed``). Timing,
antennas and density of the block are not checked by that item.

Testbench
---------

``make demo-bench`` runs ``blocks/demo/osm_demo_tb.v`` in Icarus Verilog on
the netlist, our cell model and the kit's flop models, with ``-gspecify``. For
each of the 16 challenges it shifts the challenge in and checks ``scan_out``,
the challenge nets and every stage's C and C_N pins, launches and checks that
both rails reach the capture flops and return low. It then traces the path:
it launches twice more with race_a1 or race_b1 held low, and checks that
exactly the rails that the challenge selects rise at every stage output and
at the capture flops. It prints ``osm_demo_tb: PASS 2707 checks``.

Stage0's A and B are one net, so its choice of input cannot be seen in logic.
Its challenge pins are checked, and a stage0 with its outputs exchanged passes
the bench.

``tests/faults/demo_challenge_swap.patch`` gives stage1 the bit of stage2 and
the other way round. The bench then fails on 160 of 2707 checks, in
``tests/test_demo_bench.py`` and as the fault ``demo_challenge_swap`` of
``signoff run``. The captured responses alone would not show it, because both
stages still cross once for each set bit. Only the rails after stage1 and the
pin checks do.

Routed race
-----------

``python3 benches/routed_race.py`` (``make race``) builds one ngspice deck a
challenge from the block's ``6_final.spef`` (OpenRCX). The deck holds the four
extracted osm_pufsw_2 netlists, the kit's transistor netlists of
``sg13g2_dfrbp_1`` as the launch flop and as the two capture loads, and each
race net as its extracted RC network. Couplings between race nets are kept,
and those to the static challenge nets are taken to ground. The same decks with
every race net's pins joined give the race without routing. t_a and t_b run from
the launch clock's 50% point to the 50% rise at cap_a's and cap_b's D pins, and
a negative difference means rail A arrives first.

.. list-table:: Routed race of osm_demo (``python3 benches/routed_race.py --corner typ,slow`` on the SPEF of ``make block`` dated 01:33:32, 2026-12-20, static osm_pufsw_2)
   :header-rows: 1

   * - corner
     - challenge (c0 to c3)
     - t_a (ps)
     - t_b (ps)
     - routing adds (ps)
     - Liberty walk (ps)
   * - typ
     - 0000
     - 565.97
     - 597.02
     - -31.052
     - -29.143
   * - typ
     - 1111
     - 582.51
     - 580.16
     - +2.354
     - +1.597
   * - typ
     - 0101
     - 579.21
     - 583.48
     - -4.269
     - -4.313
   * - slow
     - 0000
     - 939.16
     - 988.60
     - -49.439
     - -46.913
   * - slow
     - 1111
     - 965.68
     - 961.70
     - +3.980
     - +3.001
   * - slow
     - 0101
     - 960.41
     - 967.01
     - -6.594
     - -6.596

Without routing the two rails arrive together to within the bench's
resolution (0.000 ps). The router made every B net heavier than its A net:
2.607, 2.202, 1.033 and 1.924 fF against 0.328, 0.482, 0.436 and 0.740 fF
after stages 0 to 3. The straight race therefore gives B a handicap of
31.1 ps at typ, against 0.5 ps for the whole chain in the specification
(puf_chain) and a mismatch sigma of about 1.2 to 1.6 ps a stage. Crossed and
alternating challenges move the edge between the heavy and the light nets, and
the crossed one now gives A the handicap. Every die with this route would
answer A on the straight challenge. The route follows the placement, which
changed with the narrower cell: on the first route of the ratioed cell the
straight race gave -15.1 ps at typ. This is finding 2 of the first design
review: the PUF must be the abutted slice, and the routed stages stay a
comparison.

The last column is a second figure for the same difference. It walks each path
through the Liberty delay and slew tables with the SPEF load of each net and
adds each wire's Elmore delay. It agrees with the simulation in sign on every
row, within 6% on the straight and alternating races and within 33% on the
crossed race, where routing adds least. That holds both the size and the sign
of what routing adds.
``tests/test_routed_race.py`` holds the two figures together on a SPEF of our
own (``tests/cases/routed_race/skewed.spef.txt``).

The bench uses one RC corner for both process corners, because OpenRCX
extracts one here. Couplings to the clock nets would also be grounded, and
they are 0 fF in this route.
