Arbiter
=======

osm_arb_2 decides which of the two racing edges from the last switch stage came first. It is a cross-coupled NAND latch with a symmetric (Seitz) output filter, drawn as two halves that are images of each other under a turn, like osm_pufsw_2 (note Layout, osm_arb_2).

Circuit
-------

Each half holds one NAND of the latch and the filter of the other side's output:

* N_A = NAND(A, N_B) and N_B = NAND(B, N_A). With A and B low both nodes are high. The first input to rise pulls its own node low, and that node holds the other NAND's output high.
* QB comes from the filter in A's half: an NMOS from QB to VSS and a PMOS from N_A to QB, both gated by N_B. Q comes from the image in B's half, gated by N_A and fed from N_B.
* An output rises only when its gate node is a PMOS threshold below the other node, so while the latch hangs between states both PMOS are off and both NMOS hold the outputs low.

.. list-table::
   :header-rows: 1

   * - A
     - B
     - N_A
     - N_B
     - Q
     - QB
   * - 0
     - 0
     - 1
     - 1
     - 0
     - 0
   * - rises first
     - 0, then 1
     - 0
     - 1
     - 1
     - 0
   * - 0, then 1
     - rises first
     - 1
     - 0
     - 0
     - 1

Both outputs fall when A and B fall. The switch chain is static, so A and B stay high until the launch flop returns them, and the arbiter holds its decision until then with no reset of its own. Its Liberty model is the latch of the architecture: enable ``!B``, data ``A``, clear ``!A``, Q = ``IQ`` and QB = ``B & !IQ`` (note Characterisation, The arbiter latch osm_arb_2).

Sizing
------

Each NAND has two fingers. The input devices take the switch stage's tree and pull-up widths from ``osmira.sizing.switch(2)`` (0.90 um NMOS, 0.50 um PMOS), so A and B each see 1.8 um of NMOS and 1.0 um of PMOS gate, the data load of a switch stage, and the last stage of a chain drives the same gates as every other. The cross-coupled devices take the same widths, because the NMOS stack is a series pair like the switch tree and the PMOS are parallel pull-ups like the switch's. The filter takes the switch's output inverter (0.45 um NMOS, 0.90 um PMOS), because it drives the same kind of load, and Q's rising edge passes through the filter PMOS from the losing node. The precharge, keeper and feedback ratios of the sizing module do not apply, since every node of the latch is driven statically.

Inputs at 50% of the supply see 5.74 fF on A and B at typ (Liberty), against 5.37 fF on a switch stage's data input. The gates are equal; the difference is 0.35 fF more wire on the arbiter's straps (note Layout, osm_arb_2), the same on both inputs.

Race
----

The benches drive A and B through one extracted osm_pufsw_2 stage (C low) with one cell width of Metal2 wire on each rail, launched by two sources with 18.6 ps edges, and load Q and QB with 1.42 fF, the D pin of ``sg13g2_dfrbp_1`` in the kit's typical Liberty.

.. list-table::
   :header-rows: 1

   * - figure
     - typ
     - slow
     - run
   * - offset, skew at which Q and QB swap (ps)
     - 0.0156
     - 0.0156
     - benches/arb_offset.sp in ``signoff run``, bisected to 0.05 ps from +-2 ps
   * - decisions at 0.5 ps skew, each side first, both run orders
     - 4 of 4, 0 wrong
     - 4 of 4, 0 wrong
     - benches/arb_race.sp in ``signoff run``
   * - resolution time at 0.5 ps, A first / B first (ps)
     - 253.2 / 251.3
     - 478.9 / 473.1
     - ``python3 benches/arb_resolution.py``
   * - resolution time at 0.1 ps, A first / B first (ps)
     - 326.8 / 317.2
     - 619.9 / 590.6
     - ``python3 benches/arb_resolution.py``
   * - resolution slope (ps a decade of skew)
     - 99.6
     - 184.2
     - ``python3 benches/arb_resolution.py``, fitted up to 1 ps
   * - the same from tau = C/G at the metastable point (ps)
     - 93.4
     - 174.6
     - ``python3 benches/arb_resolution.py``

The offset is the middle of the last bracket, whose ends are 0 and 0.031 ps, so it says only that the swap lies within that bracket. The resolution time grows by about 100 ps at typ and 184 ps at slow for each decade that the skew shrinks, and the hand calculation of the slope (tau ln 10, with C the node capacitance of the extraction and the operating point and G the transconductance of both cross-coupled pairs) agrees within 7%. The losing output peaks below 1% of the supply at every skew down to 0.1 ps. A launch window of 1.5 ns in arb_race leaves about 860 ps of margin at slow for 0.5 ps of skew. The capture timing of the slice osm_puf8 will set the real window.

The fault arb_skewed widens A_PI1, one PMOS of A's NAND, from 0.50 to 0.70 um in the schematic and the layout. ``signoff run`` catches it by arb_offset, which gives 1.08 ps at typ and 1.64 ps at slow on its extraction.
