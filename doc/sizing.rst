Sizing of an SRCMOS rail
========================

Every SRCMOS stage in osmira is built from rails of one kind. A rail has an NMOS pull-down tree, a precharge PMOS gated by the feedback inverter, a keeper PMOS, the output inverter (the drive) and the feedback inverter. We size it by the linear sizing of *Circuit Design for SRCMOS Asynchronous Wave Pipelines* (section Transistor Sizing), which holds four ratios constant over the library:

- Wpd / Cdrive
- Cdrive / (Cload + Cfeedback + Wkeeper)
- Cfeedback / Wprecharge
- Wprecharge / Cdrive

Widths stand for gate capacitance at L = 0.13 um. osmira/sizing.py holds the ratios and the reference tree width, and ``sizing.stage(height)`` derives every width of a rail from them. osm_pufsw_2 is drawn from ``stage(2)``.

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

These values are provisional. The sizing study (issue 3) will weigh them on extracted two-high and three-high stages against pulse width and area,.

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

These are schematic figures. The signed-off figure will be the hold_ratio bench on extracted netlists of every SRCMOS cell, which is not written yet (pending row ``osmira:spec:hold_ratio``).
