Sizing of an SRCMOS rail
========================

Every SRCMOS stage in osmira is built from rails of one kind. A rail has an NMOS pull-down tree, a precharge PMOS gated by the feedback inverter, a keeper PMOS, the output inverter (the drive) and the feedback inverter. We size it by the linear sizing of *Circuit Design for SRCMOS Asynchronous Wave Pipelines* (section Transistor Sizing), which holds four ratios constant over the library:

- Wpd / Cdrive
- Cdrive / (Cload + Cfeedback + Wkeeper)
- Cfeedback / Wprecharge
- Wprecharge / Cdrive

Widths stand for gate capacitance at L = 0.13 um. osmira/sizing.py holds the ratios and the reference tree width, and ``sizing.stage(height)`` derives every width of a rail from them. osm_pufsw_2 takes its tree and output inverter from ``stage(2)``. Since its static redraw it has no precharge, feedback inverter or keeper, and ``sizing.switch(2)`` adds the branch pull-up (``PULLUP_WIDTH``, 0.50 um per device) that the rail study chose.

Hold bound
----------

Our stages are ratioed, so a held input gives a held output. With an input held and the precharge turned on by the feedback, the tree must keep the precharge node at or below 0.3 VDD. The bound must hold at every corner below, at -40 C and at 125 C. Sensor cells (osm_tdly_1, osm_tflag_1) must also meet it at 0.99 V on every process corner.

.. list-table::
   :header-rows: 1

   * - process
     - tt
     - ss
     - ff
     - sf
     - fs
   * - supply (V)
     - 1.20
     - 1.08
     - 1.32
     - 1.08
     - 1.08

Taller trees
------------

A tree n devices high is weaker than the two-high reference, so ``sizing.tree_width`` widens every tree device by n/2. Only the tree is widened. Drive, precharge, feedback, keeper and load are the same in every stage, and the four ratios are defined on the reference tree.

Constants
---------

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - device
     - W (um)
     - note
   * - tree, two-high
     - 0.90
     - reference
   * - tree, three-high
     - 1.35
     - n/2 widening
   * - drive N / P
     - 0.45 / 0.90
     - P takes two thirds, because the racing edge rises
   * - precharge
     - 0.50
     -
   * - feedback N / P
     - 0.30 / 0.30
     -
   * - keeper
     - 0.15
     - L = 0.25 um
   * - load
     - 1.80
     - gate width seen by each output, the same as the two tree gates of a following osm_pufsw_2 input

.. list-table::
   :header-rows: 1
   :widths: 50 30 20

   * - ratio
     - widths (um)
     - value
   * - Wpd / Cdrive
     - 0.90 / 1.35
     - 0.667
   * - Cdrive / (Cload + Cfeedback + Wkeeper)
     - 1.35 / (1.80 + 0.60 + 0.15)
     - 0.529
   * - Cfeedback / Wprecharge
     - 0.60 / 0.50
     - 1.20
   * - Wprecharge / Cdrive
     - 0.50 / 1.35
     - 0.370

Note that the keeper enters the load term by its width alone. At L = 0.25 um its gate area is about twice that of a 0.13 um device of the same width.

The sizing study below weighed these values against narrower and wider precharges and wider trees, on a two-high and a three-high rail, and keeps them.

Tree width
----------

The architecture started from a 1.0 um tree. In the kit's row frame the NMOS devices sit in a strip between the substrate tie implant and the NWell:

- the tie's pSD ends at 0.18 um, and an NMOS gate must stay 0.30 um from it (pSD.j), so the strip starts at 0.48 um
- the NWell starts at 1.75 um, and NMOS active must stay 0.31 um from it (NW.d), so the strip ends at 1.44 um

The strip is 0.96 um high. A 0.90 um device fits without folding, and a 1.0 um device does not, so the reference tree is 0.90 um. The three-high tree at 1.35 um does not fit either and must be folded.

The narrower tree with the architecture's 0.6 um precharge holds its node at 0.3562 VDD at sf, 125 C, 1.08 V, above the bound. We reduced the precharge to 0.5 um, which keeps the bound with more margin than the architecture's reference had. A weaker precharge restores the node more slowly, so pulse width is the cost that the sizing study must weigh.

Runs
----

All figures come from one command, run from the repository root with ``PDK_ROOT`` set::

    python3 benches/stage_hold.py

It takes the operating point of one rail with its input held, in a schematic deck with sg13_lv models, for the two-high rail (benches/stage_hold.sp) and the three-high rail (benches/stage_hold3.sp). Every hold corner is run, 0.99 V included, with one ngspice thread per run. The script first checks that the widths in both decks equal ``sizing.stage``, and it fails if any corner is above 0.3 VDD.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - figure
     - two-high
     - three-high
   * - worst held node, sf, 125 C, 0.99 V
     - 0.2744 VDD (25 mV inside)
     - 0.2417 VDD (58 mV inside)
   * - held node, sf, 125 C, 1.08 V
     - 0.2579 VDD (45.5 mV inside)
     - 0.2309 VDD (74.6 mV inside)
   * - worst held output, ff, 125 C, 1.32 V
     - 4.2 mV below VDD
     - 3.1 mV below VDD
   * - held precharge current, tt, 25 C, 1.20 V
     - 102.0 uA
     - 102.3 uA

The worst corner is sf at 125 C for both rails. At 0.99 V it binds the sensor cells only, and every other cell is bound by the 1.08 V row.

The architecture's reference rail (tree 1.0 um, precharge 0.6 um) is run by the same script with the two widths overridden::

    cd benches && python3 -c "import stage_hold; print(stage_hold.run(2, 'sf', 125, 1.08, {'wtree': 1.0, 'wpre': 0.6}))"

It holds its node at 0.2860 VDD (15.1 mV inside), which reproduces the 15 mV that the architecture gives. At tt, 25 C, 1.20 V the same rail draws 121.8 uA, against the architecture's figure of about 120 uA. The 0.3562 VDD of the 0.90 um tree with a 0.6 um precharge comes from the same call with ``{'wpre': 0.6}`` alone.

These are schematic figures. The signed-off figure is that of the hold_ratio bench on the extracted netlist of every SRCMOS cell. For osm_pufsw_2 it gives 0.2579 VDD at sf, 125 C, 1.08 V, the same as the schematic rail::

    signoff extract signoff/osmira.toml osm_pufsw_2
    python3 benches/hold_ratio.py osm_pufsw_2

Sizing study
------------

The study holds drive, feedback, keeper and load at the values above and changes only the tree and the precharge, so the first two ratios move with the tree and the last two with the precharge. It runs at schematic level with sg13_lv models. The candidates are:

- a precharge of 0.40 to 0.70 um in steps of 0.05 um, on the 0.90 um tree and its three-high width of 1.35 um (0.50 um is the present sizing)
- fold1.20, a 1.20 um two-high tree (1.80 um three-high) with a 0.60 um precharge, and fold1.20p, the same trees with 0.70 um
- three1.50 and three1.80, the present sizing with the three-high tree at 1.50 or 1.80 um in place of 1.35 um

A tree device wider than the 0.96 um NMOS strip is simulated as it must be drawn, folded into two fingers of equal width (``ng=2``). This holds for every three-high tree in the study, the present 1.35 um included.

Each figure is taken as follows:

- Held node: the operating point of benches/stage_hold.sp and benches/stage_hold3.sp with the tree and precharge widths replaced. We give the worst over the hold corners at the corner supply, and separately at 0.99 V, with the margin (0.3 VDD less the node) in mV at that corner.
- Pulse width: a chain of three rails (a deck generated by the script) whose first input gets a 100 ps pulse (50 % to 50 %, edges of 20 ps). Each output sees the standard 1.80 um of NMOS gate, the next rail's data gate included. Widths are taken at VDD/2 on the first and third outputs at tt, ss, ff, sf and fs, at the corner supply, at 25 and 125 C. An output that never crosses VDD/2 is reported as dead and one that rises and stays high as stuck, never as a width.
- Held current: the precharge current with the input held, at tt, 25 C, 1.20 V.
- Stage delay: in the same chain at tt, 25 C, 1.20 V, from the first output rising to the second output rising, both at VDD/2, so the input edge is that of a real rail.
- Area: the tree row is measured from contact to contact (0.82 um for a two-high stack and 1.13 um for a three-high one, from Cnt.a, Cnt.f, Gat.a and Gat.b), and the length added over the drawn two-high tree of osm_pufsw_2 is rounded up to 0.48 um sites.

Figures
~~~~~~~

Held nodes are in VDD with the margin in mV. Pulse widths are the least and the most over the ten pulse corners. For every candidate the least is at ff, 25 C and the most at ss, 25 C or 125 C. The two-high rails of three1.50 and three1.80 are those of the present sizing and are not repeated.

.. list-table::
   :header-rows: 1

   * - candidate
     - rail
     - tree um (fingers)
     - precharge um
     - worst held node, corner supply
     - worst held node, 0.99 V
     - one stage, ps
     - three stages, ps
     - held current, uA
     - stage delay, ps
   * - pre0.40
     - 2
     - 0.90 (1)
     - 0.40
     - 0.1929 ff 125 C (141.4)
     - 0.1933 sf 125 C (105.7)
     - 123.2 to 252.1
     - 141.2 to 296.7
     - 82.6
     - 84.9
   * - pre0.40
     - 3
     - 1.35 (2)
     - 0.40
     - 0.1949 ff 125 C (138.7)
     - 0.1987 sf 125 C (100.3)
     - 138.8 to 286.6
     - 184.1 to 378.8
     - 82.6
     - 93.2
   * - pre0.45
     - 2
     - 0.90 (1)
     - 0.45
     - 0.2205 ff 125 C (104.9)
     - 0.2302 sf 125 C (69.1)
     - 117.5 to 240.1
     - 124.5 to 266.1
     - 92.4
     - 85.1
   * - pre0.45
     - 3
     - 1.35 (2)
     - 0.45
     - 0.2236 sf 125 C (82.5)
     - 0.2358 sf 125 C (63.5)
     - 130.9 to 270.9
     - 160.1 to 330.8
     - 92.3
     - 93.4
   * - present
     - 2
     - 0.90 (1)
     - 0.50
     - 0.2579 sf 125 C (45.5)
     - 0.2744 sf 125 C (25.4)
     - 112.8 to 230.6
     - 111.9 to 246.4
     - 102.0
     - 85.3
   * - present
     - 3
     - 1.35 (2)
     - 0.50
     - 0.2608 sf 125 C (42.3)
     - 0.2801 sf 125 C (19.7)
     - 124.5 to 258.4
     - 141.4 to 297.8
     - 101.9
     - 93.5
   * - pre0.55
     - 2
     - 0.90 (1)
     - 0.55
     - 0.3027 sf 125 C (-2.9, fails)
     - 0.3287 sf 125 C (-28.5, fails)
     - 108.9 to 222.9
     - 102.9 to 233.4
     - 111.5
     - 85.5
   * - pre0.55
     - 3
     - 1.35 (2)
     - 0.55
     - 0.3043 sf 125 C (-4.7, fails)
     - 0.3351 sf 125 C (-34.7, fails)
     - 119.1 to 248.3
     - 127.3 to 275.6
     - 111.4
     - 93.7
   * - pre0.60
     - 2
     - 0.90 (1)
     - 0.60
     - 0.3562 sf 125 C (-60.7, fails)
     - 0.3948 sf 125 C (-93.9, fails)
     - 105.6 to 216.7
     - 96.7 to 224.5
     - 120.7
     - 85.7
   * - pre0.60
     - 3
     - 1.35 (2)
     - 0.60
     - 0.3564 sf 125 C (-60.9, fails)
     - 0.4107 sf -40 C (-109.6, fails)
     - 114.7 to 240.1
     - 117.0 to 260.3
     - 120.6
     - 93.9
   * - pre0.65
     - 2
     - 0.90 (1)
     - 0.65
     - 0.4175 sf 125 C (-126.9, fails)
     - 0.4772 sf -40 C (-175.5, fails)
     - 102.7 to 211.7
     - 92.4 to 218.3
     - 129.7
     - 85.9
   * - pre0.65
     - 3
     - 1.35 (2)
     - 0.65
     - 0.4179 sf 125 C (-127.4, fails)
     - 0.5104 sf -40 C (-208.3, fails)
     - 110.9 to 233.4
     - 109.7 to 249.4
     - 129.6
     - 94.1
   * - pre0.70
     - 2
     - 0.90 (1)
     - 0.70
     - 0.4807 sf 125 C (-195.1, fails)
     - 0.5448 sf -40 C (-242.3, fails)
     - 100.2 to 207.7
     - 89.4 to 213.5
     - 138.3
     - 86.1
   * - pre0.70
     - 3
     - 1.35 (2)
     - 0.70
     - 0.4831 sf 125 C (-197.7, fails)
     - 0.5461 sf -40 C (-243.6, fails)
     - 107.6 to 228.0
     - 104.6 to 241.3
     - 138.2
     - 94.3
   * - fold1.20
     - 2
     - 1.20 (2)
     - 0.60
     - 0.2352 sf 125 C (70.0)
     - 0.2504 sf 125 C (49.1)
     - 114.4 to 222.6
     - 118.0 to 236.9
     - 122.8
     - 76.3
   * - fold1.20
     - 3
     - 1.80 (2)
     - 0.60
     - 0.2145 ff 125 C (112.8)
     - 0.2229 sf 125 C (76.3)
     - 131.4 to 272.8
     - 163.5 to 337.0
     - 123.1
     - 86.9
   * - fold1.20p
     - 2
     - 1.20 (2)
     - 0.70
     - 0.3026 sf 125 C (-2.8, fails)
     - 0.3326 sf 125 C (-32.3, fails)
     - 108.7 to 212.1
     - 102.6 to 219.1
     - 141.8
     - 76.6
   * - fold1.20p
     - 3
     - 1.80 (2)
     - 0.70
     - 0.2649 sf 125 C (37.9)
     - 0.2847 sf 125 C (15.2)
     - 122.6 to 255.7
     - 137.6 to 288.9
     - 142.3
     - 87.2
   * - three1.50
     - 3
     - 1.50 (2)
     - 0.50
     - 0.2194 sf 125 C (87.0)
     - 0.2310 sf 125 C (68.3)
     - 131.0 to 271.6
     - 161.3 to 332.7
     - 102.5
     - 90.8
   * - three1.80
     - 3
     - 1.80 (2)
     - 0.50
     - 0.1756 ff 125 C (164.2)
     - 0.1734 sf 125 C (125.3)
     - 143.5 to 297.3
     - 200.9 to 415.8
     - 103.3
     - 86.6

The ratios of each candidate follow from its widths. Cdrive / (Cload + Cfeedback + Wkeeper) is 0.529 throughout, Wpd / Cdrive is 0.667 on the 0.90 um tree and 0.889 on the 1.20 um tree, and the precharge steps from 0.40 to 0.70 um give Cfeedback / Wprecharge from 1.500 to 0.857 and Wprecharge / Cdrive from 0.296 to 0.519.

.. list-table:: Tree row against the drawn osm_pufsw_2
   :header-rows: 1

   * - tree
     - fingers
     - added gates
     - added length (um)
     - added sites
   * - two-high, 0.90 um
     - 1
     - 0
     - 0
     - 0
   * - two-high, 1.20 um
     - 2
     - 4
     - 1.64
     - 4
   * - three-high, 1.35 to 1.80 um
     - 2
     - 8
     - 2.88
     - 6

What the figures show:

- The hold bound is the edge of the design space. On the 0.90 um tree a 0.55 um precharge already fails at sf, 125 C, 1.08 V, and so does 0.70 um on the folded 1.20 um tree. The 0.3562 VDD of the 0.60 um row is the figure given under Tree width.
- No pulse died or stuck at any corner. A 100 ps pulse is shorter than the reset loop of a rail at ss, so the loop sets the width there: it comes out up to 231 ps wide after one present two-high rail and up to 246 ps after three. A weaker precharge or a stronger tree makes the loop slower and the pulse wider.
- The held current follows the precharge, 18 to 19 uA for each 0.1 um at tt, and hardly depends on the tree.
- The stage delay does not depend on the precharge. Only a wider tree shortens it (76 ps for the 1.20 um tree against 85 ps).
- A precharge up to the 1.24 um PMOS strip costs no poly pitch. In osm_pufsw_2, however, the precharge and keeper gate pads sit at y = 2.56 um under the PMOS row, so a precharge above 0.52 um (Cnt.e) needs that channel redrawn. A folded two-high tree adds four gates and four sites to each half of osm_pufsw_2, which then grows from 10 to 14 sites (50.80 um2 against its budget of 36.29 um2). Every three-high tree from 1.35 to 1.80 um folds into the same two fingers and costs the same row length.

Chosen constants
~~~~~~~~~~~~~~~~

We keep the present constants: tree 0.90 um, precharge 0.50 um, feedback 0.30 / 0.30 um, drive 0.45 / 0.90 um and keeper 0.15 / 0.25 um, with the ratios given under Constants. They hold the bound at every hold corner, and osm_pufsw_2 is not redrawn. The margin left at the worst corner is:

.. list-table::
   :header-rows: 1

   * - rail
     - corner supply
     - 0.99 V
   * - two-high, 0.90 um
     - 0.2579 VDD at sf, 125 C, 1.08 V (45.5 mV)
     - 0.2744 VDD at sf, 125 C (25.4 mV)
   * - three-high, two fingers of 0.675 um
     - 0.2608 VDD at sf, 125 C, 1.08 V (42.3 mV)
     - 0.2801 VDD at sf, 125 C (19.7 mV)

The three-high figures are below those under Runs (0.2417 VDD at 0.99 V), because stage_hold3.sp simulates one unfolded 1.35 um device, which does not fit the strip. Two 0.675 um fingers are weaker in the kit's model.

The three-high margin at 0.99 V is thin. Interpolated between the 0.50 and 0.55 um rows, it is used up by a precharge of about 0.518 um, that is about 4 % more precharge strength. The two-high margin at 1.08 V lasts to about 0.547 um (9 %). Only the sensor cells must meet the 0.99 V bound.

What each alternative would buy, against the present sizing:

- Precharge 0.45 um: about 44 mV more at 0.99 V on both rails (69.1 and 63.5 mV), 9.6 uA less held current and no area, for pulses up to 20 ps (two-high) and 33 ps (three-high) wider after three stages at ss. osm_pufsw_2 must be redrawn.
- Precharge 0.40 um: about 80 mV more at 0.99 V and 19.4 uA less, for pulses up to 50 and 81 ps wider.
- fold1.20: 24.5 mV more on the two-high rail at 1.08 V, 56.6 mV more on the three-high rail at 0.99 V and a two-high stage 9 ps faster, for 20.8 uA more held current and 4 sites in each half of osm_pufsw_2, over its area budget.
- three1.50: 48.6 mV more on the three-high rail at 0.99 V (68.3 mV) at no area and 0.6 uA more held current, for three-high pulses up to 13 ps (one stage) and 35 ps (three stages) wider at ss. osm_pufsw_2 is not touched. The data gate of a three-high rail grows to 1.50 um, still inside the 1.80 um standard load.
- three1.80: 105.6 mV more on the three-high rail at 0.99 V, for pulses up to 118 ps wider after three stages at ss.

The study points to one change outside the four ratios: a three-high tree of 1.50 um (two fingers of 0.75 um) in place of the n/2 width. It would bring the thin 0.99 V margin to 68.3 mV at the cost of the three-high pulse widths above. It replaces the architecture's n/2 rule, so it goes through a design review before the first three-high cell is drawn (pending row ``todo:study:three_high_tree``). Until then osmira/sizing.py gives 1.35 um, and stage_hold3.sp follows it.

The study has limits:

- Every figure is schematic and mismatch is not included. The signed-off figure remains the hold_ratio bench on extracted cells, which agrees with the present two-high rail (see Runs).
- The first rail of each chain is driven by an ideal source, so the one-stage widths depend on its 20 ps edges.
- Every output carries the standard 1.80 um load. A following cell with the 1.20 um tree would load an output with 2.40 um, so the delay of fold1.20 is optimistic.
- The area is estimated from the rule table by row length, not from a drawn cell.

Study run
~~~~~~~~~

Every figure of this section comes from one command, run from the repository root with ``PDK_ROOT`` set::

    python3 benches/sizing_study.py

It prints the table above (one row per candidate and rail, with the four ratios and the area) and writes no file. Each distinct rail is simulated once, 620 ngspice runs with one thread each and two at a time, and the whole study took about 3 minutes (2 min 58 s wall time). Before any run it checks the widths of both stage_hold decks against ``sizing.stage``. tests/test_sizing_study.py covers the measurement and checks the present two-high figure against ``stage_hold.run`` and the held node and current against a held transient of the chain.

Launch energy
-------------

``python3 benches/rail_energy.py`` races an eight-stage chain of the extracted osm_pufsw_2 beside a chain of two extracted sg13g2_mux2_1 a stage (both from ``signoff extract``), with A and B of the first stage launched together by one 18.6 ps ramp and every C equal. The last stage drives one more stage on a supply of its own. The energy is VDD times the VDD current from the start of the ramp to 20 ps after the later last output stays within 2% of VDD of its held level, with the outputs' C V^2 in it. Held and idle currents are operating points with A and B high and low.

.. list-table:: Eight-stage chains, all straight, static osm_pufsw_2 (``python3 benches/rail_energy.py``, 8 runs, 83 s)
   :header-rows: 1

   * - corner
     - chain
     - stage (ps)
     - chain (ps)
     - energy (fJ)
     - held current
     - idle (nA)
   * - typ
     - osm_pufsw_2
     - 87.68
     - 687.18
     - 177.41
     - 1.69 nA
     - 2.037
   * - typ
     - 2 x sg13g2_mux2_1
     - 102.17
     - 803.64
     - 205.70
     - 2.86 nA
     - 2.676
   * - slow
     - osm_pufsw_2
     - 140.93
     - 1099.81
     - 141.26
     - 7.66 nA
     - 14.154
   * - slow
     - 2 x sg13g2_mux2_1
     - 165.58
     - 1299.93
     - 164.34
     - 12.9 nA
     - 10.948

One launch of the static osm_pufsw_2 chain takes 0.86 times the kit chain's energy at typ and at slow (0.89 and 0.88 with every challenge crossed), with 0.86 times its delay, and a held chain draws leakage. This meets the goal of the kit chain's energy and a held current of no more than leakage. The figure is 1.21 times the outputs' C V^2, the rest being short-circuit current and inner nodes (1.41 times for the kit chain).

The same command on the ratioed osm_pufsw_2, before the redraw, gave 997.37 fJ at typ (4.85 times the kit chain) and 788.51 fJ at slow (4.80 times), with 1.632 mA and 0.929 mA held. 86% of that energy was the held current of rails that had fired, each counted from its own output's 50% rise to the end of the window. That held part plus the outputs' C V^2 came to 1002.9 fJ against 997.4 fJ simulated.

``make test`` runs the bench on one stage at typ (``--stages 1 --corner typ``). tests/test_rail_energy.py holds the energy integral against a waveform written apart with known crossings and charge, the one-stage idle current against the Liberty's leakage, and the energy against the outputs' C V^2. Its two tests of the ratioed rail's held part are kept as expected failures.

Rail study
----------

A ratioed rail fights its own precharge for as long as its input is held. An eight-stage chain of osm_pufsw_2 draws 1.63 mA with A and B held, and one return-to-zero launch costs 3.5 times the energy of a chain of two sg13g2_mux2_1 a stage. The rail study compares the present rail with pulse operation and with rails that have no fight, each built as an osm_pufsw_2 stage with the same 0.90 um two-high tree, the same drive (0.45 / 0.90 um) and the same output dummies.

Ways
~~~~

- 1 present: the ratioed rail as osmira/circuits/pufsw.py draws it (precharge 0.50 um, gated by the feedback inverter, keeper 0.15 / 0.25 um gated by its own output).
- 2 pulse: the same circuit, launched with a 100 ps pulse (half VDD to half VDD, 20 ps edges) on A and B, as in the wave pipeline.
- 3 rearm: no feedback inverter. The precharge is two series PMOS of 0.50 um gated by A and B, with the rail's own data input next to the node, so it conducts only while both inputs are low. The keeper stays.
- 3b rearm split: as 3, with the stack split into two parallel stacks in opposite order, 0.30 um with the rail's own input at the node and 0.20 um with the other input at the node.
- 4 static: no precharge, keeper or feedback. The node has the complementary pull-up (straight | C_N) in series with (crossed | C), 0.50 um each, as in an AOI22.
- 4b static split: as 4, split 0.35 / 0.15 um like 3b.
- 4c static branch: the same complement drawn as the tree's mirror, two series branches of 0.50 um. In each branch the challenge device sits at the node and the data device at VDD, so the unselected input's device is cut off from the node by its challenge device.
- 5 weak: the present rail with a precharge of 0.40, 0.30, 0.20 or 0.15 um (L = 0.13 um), and 0.15 um at L = 0.25 and 0.50 um.
- kit: two sg13g2_mux2_1 a stage from the kit's SPICE netlist, as the energy reference.

Bench
~~~~~

Every way runs in one testbench at schematic level with sg13_lv models. Eight stages form a chain with every challenge straight (C low). The eighth stage drives a ninth stage of the same way on a supply of its own, so every measured stage sees the input of a following stage as its load. That load differs by way, because the re-armed and static rails put PMOS gates on A and B (2.80 um of gate on each data pin against 1.80 um). The first stage is driven by ideal sources with 20 ps edges, whose charge is not counted.

- Energy per launch: A and B rise together at tt, 25 C, 1.20 V and fall as soon as the later output of the eighth stage crosses half VDD. The energy is VDD times the charge drawn from the chain's supply from the start of the run until 10 ns after the fall, less the idle current over the same time. Pulse operation uses the same window with the 100 ps pulse in place of the held launch. A held rail costs its held current times the read time on top of this.
- Held current: the operating point of the chain with A and B high, which must agree with the mean supply current over the last 0.5 ns of a 2.5 ns held launch to 2 % and 1 uA.
- Idle leakage: the operating point with every input low.
- Stage delay: the mean rising delay a stage from the first to the eighth output at half VDD, at tt, 25 C, 1.20 V and at ss, 125 C, 1.08 V. The fall delay is the same for the return wave.
- Hold: one stage with A held high for 1 us, B and C low, at tt, ss, ff, sf and fs, at -40 and 125 C, at the corner supplies. The held node is rail A's node at the end, which must have settled to 1 mV over the last 100 ns. The kept node is the lowest level of rail B's node over the hold, where its keeper or pull-up holds it against both tree branches.
- Race coupling: A and B launched with B 2 and 5 ps after or before A. The transfer is the change of output skew over the input skew, after the first stage and after the eighth.
- Single-pin steps: one stage is walked through all 24 single-pin steps of A, B and C (C_N following C), 5 ns each, at tt and at ss, 125 C. An output is read at the end of each step against Y_A = C ? B : A, within 0.1 VDD of the expected rail.
- Area: device count and summed widths of one stage.

Figures
~~~~~~~

All figures come from ``python3 benches/rail_study.py`` (see Study run). Energies are at tt, 25 C, 1.20 V, and the x kit column is the ratio to the kit chain's energy.

.. list-table::
   :header-rows: 1

   * - way
     - energy, pJ
     - x kit
     - held current, chain
     - idle, nA
     - delay tt, ps
     - delay ss, ps
     - fall tt, ps
   * - 1 present
     - 1.459
     - 3.54
     - 1632 uA
     - 2.02
     - 85.4
     - 136.1
     - 82.0
   * - 2 pulse
     - 0.420
     - 1.02
     - none while pulsed
     - 2.02
     - 85.5
     - 135.8
     - 87.3
   * - 3 rearm
     - 0.377
     - 0.91
     - 1.5 nA
     - 2.03
     - 90.1
     - 143.1
     - 211.9
   * - 3b rearm split
     - 0.376
     - 0.91
     - 1.5 nA
     - 1.97
     - 89.9
     - 142.8
     - 200.7
   * - 4 static
     - 0.356
     - 0.86
     - 2.2 nA
     - 2.11
     - 85.2
     - 136.0
     - 169.9
   * - 4b static split
     - 0.370
     - 0.90
     - 2.0 nA
     - 2.03
     - 88.0
     - 140.4
     - 157.8
   * - 4c static branch
     - 0.369
     - 0.89
     - 1.7 nA
     - 2.11
     - 88.1
     - 140.8
     - 211.4
   * - 5 weak 0.40
     - 1.345
     - 3.26
     - 1322 uA
     - 2.02
     - 85.0
     - 135.4
     - 98.4
   * - 5 weak 0.30
     - 1.224
     - 2.97
     - 1011 uA
     - 2.02
     - 84.6
     - 134.7
     - 123.1
   * - 5 weak 0.20
     - 1.115
     - 2.70
     - 751 uA
     - 2.02
     - 84.3
     - 134.0
     - 157.3
   * - 5 weak 0.15
     - 1.110
     - 2.69
     - 755 uA
     - 2.02
     - 84.1
     - 133.6
     - 155.2
   * - 5 weak 0.15 / 0.25
     - 0.932
     - 2.26
     - 336 uA
     - 2.02
     - 84.0
     - 133.6
     - 311.8
   * - 5 weak 0.15 / 0.50
     - 0.861
     - 2.09
     - 173 uA
     - 2.02
     - 84.0
     - 133.5
     - 562.1
   * - kit
     - 0.413
     - 1.00
     - 3.0 nA
     - 2.84
     - 100.9
     - 160.7
     - 118.9

.. list-table::
   :header-rows: 1

   * - way
     - NMOS + PMOS
     - W NMOS / PMOS, um
     - held node, VDD
     - kept node, VDD
     - skew transfer, 1 stage
     - skew transfer, 8 stages
     - steps off the function, tt / ss
   * - 1 present
     - 16 + 12
     - 10.20 / 6.10
     - 0.2580 sf 125 C
     - 0.9997
     - 1.000
     - 1.000
     - 0 / 0
   * - 2 pulse
     - 16 + 12
     - 10.20 / 6.10
     - 0.2580 sf 125 C
     - 0.9997
     - 1.000
     - 1.000
     - 0 / 0
   * - 3 rearm
     - 12 + 10
     - 9.00 / 5.90
     - 0.0002
     - 0.9998
     - 1.160 to 1.175
     - 1.729 to 1.768
     - 8 / 8
   * - 3b rearm split
     - 12 + 14
     - 9.00 / 5.90
     - 0.0002
     - 0.9998
     - 0.994 to 0.996
     - 1.002 to 1.006
     - 8 / 8
   * - 4 static
     - 12 + 12
     - 9.00 / 7.60
     - 0.0002
     - 0.9999
     - 1.074 to 1.079
     - 1.311 to 1.318
     - 0 / 0
   * - 4b static split
     - 12 + 20
     - 9.00 / 7.60
     - 0.0002
     - 0.9994
     - 0.993 to 0.995
     - 1.043
     - 0 / 0
   * - 4c static branch
     - 12 + 12
     - 9.00 / 7.60
     - 0.0002
     - 0.9998
     - 1.000 to 1.001
     - 1.001
     - 0 / 0
   * - 5 weak 0.40
     - 16 + 12
     - 10.20 / 5.90
     - 0.1929 ff 125 C
     - 0.9997
     - 1.000
     - 1.000
     - 0 / 0
   * - 5 weak 0.15 / 0.50
     - 16 + 12
     - 10.20 / 5.40
     - 0.0187 sf -40 C
     - 0.9997
     - 1.000
     - 1.000
     - 0 / 0
   * - kit
     - 12 + 12
     - 8.50 / 11.92
     - none
     - none
     - 0.538 to 0.549
     - 0.176 to 0.180
     - 0 / 0

The present rail's figures agree with the earlier runs: 204 uA a stage held, 85.4 ps a stage and 0.2580 VDD at sf, 125 C, against 85.3 ps and 0.2579 VDD under Sizing study. Its energy ratio of 3.54 is below the architecture's 4.3, whose window is not recorded. Here the inputs fall as soon as the chain has arrived, which is the least a held rail can cost. Every weak rail gives the hold bound more margin than the present one and transfers skew at 1.000 to 1.006.

Pulse operation
~~~~~~~~~~~~~~~

A 100 ps pulse comes out of the present rail as a fresh pulse, set by the rail's reset loop, and its growth slows from stage to stage:

.. list-table:: Pulse width at half VDD, present rail, ps
   :header-rows: 1

   * - corner
     - stage 1
     - stage 2
     - stage 4
     - stage 8
   * - tt 25 C, 1.20 V
     - 149.6
     - 154.8
     - 159.1
     - 162.0
   * - tt 125 C, 1.20 V
     - 153.5
     - 161.1
     - 168.3
     - 174.4
   * - ss 25 C, 1.08 V
     - 231.5
     - 245.4
     - 250.4
     - 252.0
   * - ss 125 C, 1.08 V
     - 229.1
     - 244.7
     - 252.7
     - 256.3
   * - ff 25 C, 1.32 V
     - 113.4
     - 113.5
     - 113.6
     - 113.5
   * - ff 125 C, 1.32 V
     - 115.6
     - 118.2
     - 121.4
     - 125.2
   * - sf 25 C, 1.08 V
     - 181.4
     - 186.9
     - 188.4
     - 189.1
   * - sf 125 C, 1.08 V
     - 180.9
     - 188.3
     - 191.2
     - 192.3
   * - fs 25 C, 1.08 V
     - 188.9
     - 198.1
     - 205.4
     - 211.7
   * - fs 125 C, 1.08 V
     - 187.2
     - 198.6
     - 209.5
     - 221.1

Both rails give the same widths, and no pulse dies or widens without bound. The study prints every stage. Pulse operation brings the energy to 0.420 pJ, 1.02 times the kit chain, and leaves the race as it is (transfer 1.000).

The arbiter is where pulse operation costs. Its inputs stand high together for 113.5 ps (ff, 25 C) to 256.3 ps (ss, 125 C), so the NAND latch has time to decide, but its outputs return low when A and B do, so Q and QB are pulses of the same width. The last stage rises 464.3 ps after the launch at ff, 25 C and 1078.7 ps after it at ss, 25 C, and at ff both inputs have fallen again by 577.7 ps. No capture flop clocked at a fixed time after the launch sees the decision at every corner. Pulse operation therefore needs a capture clock that tracks the chain (a matched delay launched with the chain, as in the wave pipeline), or a sticky arbiter, and neither is in the plan.

Race coupling
~~~~~~~~~~~~~

The present rail's two halves do not see each other's inputs except through tree devices that sit under an off challenge device, and skew passes through unchanged. A pull-up that the other rail's input can reach is different. In the re-armed stack, the first input to rise cuts the other rail's stack from VDD, and the later rail must then discharge the stack's middle node as well as its own. The later rail is slower and the skew grows by 16 % a stage, 1.73 to 1.77 times over eight stages. The series static pull-up does the same through its middle node (8 % a stage). A second stack in parallel, with the other input at the node, works the other way, so splitting the pull-up into two stacks of opposite order cancels most of the effect (3b and 4b). The cancellation rests on junction capacitances that the layout will change, and 4b still ends at 1.043 after eight stages.

The branch form needs no cancellation. When C is low, the crossed data device sits behind the off C_N device, as the crossed tree device sits behind the off C device, and the transfer is 1.000 to 1.001. The kit chain, by comparison, compresses skew to 0.18 over eight stages. We take this to come from sg13g2_mux2_1 placing the unselected input's devices at its internal node.

Logic and Liberty
~~~~~~~~~~~~~~~~~

- Ratioed rails (1, 2, 5) give the function at every vector and single-pin step, so Liberty, Verilog and ``legal = "C ^ C_N"`` stay as they are, and the held current stays state-dependent leakage. In pulse operation an output falls by its own reset loop, not with its input, which Liberty cannot state. STA then sees a held-input mux, and the pulse widths remain a study figure.
- Static rails (4, 4b, 4c) give the function at every step at tt and ss, with both outputs at full levels. Liberty and Verilog keep the mux function and ``legal = "C ^ C_N"``, no ``precharge`` statement is needed, the C to Y arcs are ordinary combinational arcs, and the leakage states drop from hundreds of uA to nA.
- Re-armed rails (3, 3b) leave 8 of the 24 steps with an output wrong, at tt and ss alike. In each, an output should fall while A or B is still high: A falls with B high, B falls with A high, or C moves while exactly one of A and B is high. The node cannot be restored until both inputs are low. Every such step lies outside ``precharge = "!A & !B"`` (inputs only rise while A or B is high), and all eight vectors are reached correctly by rising steps from A and B low, so that statement describes the evaluation truthfully. ``signoff help models`` does not say how the logic check leaves evaluation. If it lowers A and B one at a time, the output falls with the later of the two, which is what the cell does but not what ``C ? B : A`` says. C may only move while A and B are low, when both outputs are low, so C has no arc to Y_A or Y_B. Liberty would carry C as a constraint against the rise of A and B, and each output's fall as an arc from both A and B, whatever C is.

Weakest ratioed precharge
~~~~~~~~~~~~~~~~~~~~~~~~~

A weaker precharge only helps the hold bound, so the bound sets no lower limit. The only pulse rule in this note is that no pulse may die or stick. Within 8 ns, and with split pulses counted too, every weak rail down to 0.15 / 0.25 um keeps that rule at every stage and pulse corner, and 0.15 / 0.50 um sticks at the eighth stage at ss, 125 C. The weakest rail that keeps the rule is therefore 0.15 um at L = 0.25 um. The costs are elsewhere, since its pulses grow by about 230 to 400 ps a stage (1528 to 3430 ps at the eighth stage), its return wave takes 312 ps a stage, and it still holds 336 uA and 2.26 times the kit chain's energy. Even a precharge at L = 0.50 um holds 173 uA. No ratioed rail comes near leakage, because the held current is set by the precharge, not by the bound.

Choice
~~~~~~

We chose the static branch rail (4c) for osm_pufsw_2, which is now drawn with it (note Layout):

- Energy per launch 0.369 pJ, 0.89 times the kit chain and a quarter of the present rail's 1.459 pJ.
- Held current 1.7 nA for the chain, against 1.63 mA, which is the chain's leakage (2.11 nA idle).
- Stage delay 88.1 ps at tt and 140.8 ps at ss, 3 % above the present rail.
- Race: skew transfer 1.000 to 1.001 a stage and 1.001 over eight stages, like the present rail, with no tuned cancellation.
- Nodes are driven by the complementary network. The firing node sits at 0.0002 VDD and the other at 0.9998 VDD or above, so there is no fight, no floating node and no keeper, and the hold bound no longer binds.
- Logic, Liberty and Verilog stay as they are, with ``legal = "C ^ C_N"``, and no ``precharge`` statement is needed.
- 24 devices against 28. The PMOS row has six gates a rail (four pull-up devices, drive and end dummy) as it has today, and the NMOS row loses the feedback device and its dummy.

Its costs are a data-pin load of 2.80 um of gate against 1.80 um (counted in its energy), 1.5 um more PMOS width a stage, and a return wave of 211 ps a stage against 82 ps, so an eight-stage chain takes about 1.7 ns at tt to return to zero. The PUF runs at low duty, so this matters most for the sensor cells, whose request period includes the reset wave. A wider pull-up would shorten the return at the cost of pin load and was not run.

The change replaces the architecture's circuit family for the PUF switch and went through a design review (note Design review, review of the rail). On the extracted static cell, pufsw_balance gives 0.0114 ps at slow and 0.0076 ps at typ, and the launch energy is under Launch energy. Whether the other SRCMOS cells, where exactly one rail fires, should follow is not studied, and pending row ``todo:study:rail_other_cells`` holds the question for the first of them.

Limits
~~~~~~

- Every figure is schematic, without mismatch. The split forms depend on middle-node capacitances that extraction will change.
- The race is run at tt only, with every challenge straight and the first stage driven by ideal sources.
- Energy is run at tt only, and the first stage's input charge is not counted.
- The re-armed and static pull-ups are run at one width, 0.50 um a device.
- The hold runs cover the ten hold corners at their supplies, not 0.99 V.
- The steps are read at their end, so a glitch within a step is not judged.
- The pulse rule has no numeric width limit, and "stuck" means still high 8 ns after the launch.

Study run
~~~~~~~~~

Every figure of this section comes from one command, run from the repository root with ``PDK_ROOT`` set::

    python3 benches/rail_study.py

It prints the comparison table, the pulse width of every stage at every pulse corner for each ratioed rail, the capture window of the present rail, the skew transfers and every step that misses the function. It makes 352 ngspice runs with one thread each, two at a time, and took 853 s (14 min 13 s wall time). ``--ways`` runs a subset by name. tests/test_rail_study.py runs one stage of each way at tt, checks the measurement against hand-made waveforms, and checks the held current and hold level against benches/stage_hold.py, the stage delay against the sizing study, the kit's leakage against the kit's Liberty and the launch energy against ngspice's own integral.
