Characterisation
================

Liberty for osmira cells comes from our own ngspice runs on the netlist that ``signoff extract`` writes, the same netlist that signoff's logic and arcs checks simulate again. One command characterises one cell at both corners::

    python -m osmira.char osm_arb_2 --corner typ,slow

It extracts the cell into build/char/CELL/extraction/ (``signoff extract`` with its own ``--to`` and ``--out``, so build/extracted and build/signoff are left to the benches and to signoff), writes one deck for each case and corner into build/char/CELL/ with a manifest, runs the decks and the constraint searches in parallel (one ngspice thread each, as many at once as ``--jobs``, by default the cores this process may run on), measures every waveform in Python and keeps the cell's Liberty groups as one fragment a corner (build/char/CELL/typ.lib and slow.lib).

Each corner's fragment is then merged into that corner's library in the ``--lib`` folder, build/lib by default (osmira_typ_1p20V_25C.lib and osmira_slow_1p08V_125C.lib). The cell's group, with the comment line above it that names the command, is replaced where it stands, and a cell that the library does not hold yet goes in before the first cell that follows it in the table of ``osmira.char``. The header and every other cell stay byte for byte, and a folder with no library starts a new one. ``make char`` runs every cell in turn into build/lib, and ``make views`` commits the result, then rebuilds the Verilog models, whose specify delays are read from the typical Liberty, and the datasheets (``python -m osmira.datasheet CELL``). signoff's ``rebuilt`` check holds the committed Liberty and datasheets to a fresh build in every CI run.

Before any simulation, and again before writing, the command reads every library it is to write and stops with an ``osmira.char:`` message and exit status 1 if one cannot be read, does not parse, holds a cell twice, or has a header (library name, operating conditions, units, thresholds or templates) that differs from what the corner writes. A folder that cannot be written stops it in the same way. The new texts are written into a scratch folder beside the libraries and then moved over them, and a move that fails puts back the libraries already replaced (``osmira.files.write_all``, which ``osmira.cell``, ``osmira.datasheet`` and ``osmira.figures`` use too), so a failure writes no library of any corner. A library with an older header must be removed, or its header brought up to date, before the cell can be merged into it.

Corners
-------

.. list-table::
   :header-rows: 1

   * - corner
     - models
     - supply (V)
     - temperature (C)
     - Liberty
   * - typ
     - mos_tt
     - 1.20
     - 25
     - osmira_typ_1p20V_25C
   * - slow
     - mos_ss
     - 1.08
     - 125
     - osmira_slow_1p08V_125C

Decks
-----

A case is one input change with every other input held: the toggled pin rises and then falls, so one transient gives both output edges. A case sweeps the 5 by 5 grid of input slew and output load with ``alterparam`` and ``reset``, one transient a point, and writes each point's waveforms with ``wrdata``. The input is a straight ramp, 20 to 80% in the stated slew, as signoff drives it. Every output carries the same load, as in signoff's runs.

osm_pufsw_2 has eleven cases at each corner, and ten settled runs (Settled runs, below):

- A rising with C low and with C high, each with B low and with B high (four cases), and the same for B.
- C rising while C_N falls, with A low and B high, and with A high and B low. Both outputs switch. These two cases give the arcs of C and of C_N with their ``when`` conditions.
- C rising while C_N falls with A and B low. No output switches, and the case gives C's own energy (``when : "!A&!B"``).

C may change while A and B are high. Both outputs should then stand high, and ``python3 benches/challenge_hazard.py`` runs that case over the grid and writes reports/challenge_hazard.txt: the largest dip is 0.24% of the supply at typ and 0.30% at slow, both at 18.6 ps and 1 fF. The ratioed rail that osm_pufsw_2 had before the rail study dipped 39% at 96.6 ps and pulsed fully from 329.4 ps, because its tree lost to the precharge during the crossover. The static rail has no precharge to lose to. The PUF still changes its challenge only while the chain is low.

A case's delay and slew tables are those of its slowest side state at each point, as signoff expects of an arc with no ``when``. Energy is the mean of the side states. A leakage deck takes the operating point of all legal states at once, one instance and supply each.

Settled runs
~~~~~~~~~~~~

In a case's own deck the second edge follows a window at the other level, 0.48 to 5.97 ns long at typ and 0.74 to 8.91 ns at slow. A node that floats at the first level keeps the charge that the window gave it, where from the operating point it has leaked away. With A low, B high and C high, the node between the C_N device and the A device of rail A's idle branch floats; when C falls, N_A must charge it as it rises. In the case C_a0_b1 it still held the charge of the C-low window, and Y_A's fall from C read 114.6 ps at typ (18.6 ps, 1 fF), where the cell that has stood with C high takes 129.0 ps (table below). Y_B with A high and B low is the mirror image.

Every case that times both edges from the operating point of its held inputs therefore also runs the other way round (``osmira.char.runs``): the toggled pins start at their second level, and one window gives the second edge from that operating point. The delay and slew tables take the slower of the two histories at each point, as they take the slower side state. Energy, pin capacitance and leakage come from the case's own deck. osm_pufsw_2 has ten such runs and osm_arb_2 two (A_b0 and B_a0); the arbiter's cases that start from a stored state, or time no edge, have none. The settled runs add 20 decks to osm_pufsw_2's 24 at both corners and 4 to osm_arb_2's.

``python3 benches/pufsw_settled.py`` times every C and C_N edge of osm_pufsw_2, at both corners and every grid point, from the operating point with C at the level before the edge, and compares delay and transition with the committed Liberty. Its figure, miss, is the largest of \|table − cell\| / max(5% of the cell, 2 ps); signoff runs it as the bench pufsw_settled, and the project's spec row pufsw_settled (signoff/osmira.toml) holds it to at most 1. signoff's arcs check times one grid point of each table, every transient from its own operating point; on this Liberty its figures for the C and C_N falls of osm_pufsw_2 lie within 0.2% of the tables (``signoff run signoff/osmira.toml``). tests/test_pufsw_settled.py checks at one point at slow that the operating point stands for a long-held C: a transient that holds C high for 100 us before it falls gives the same edge within 1%, and one that holds it for 0.5 ns gives the fresh node's edge, more than 5% faster.

.. list-table:: ``python3 benches/pufsw_settled.py --corner typ,slow``, 18.6 ps and 1 fF, Y_A falling from C with A low and B high
   :header-rows: 1

   * - corner
     - settled cell (ps)
     - table before the settled runs (ps)
     - table now (ps)
     - miss of all C and C_N tables, before
     - miss, now
   * - typ
     - 129.04
     - 114.58
     - 129.03
     - 2.24
     - 0.00
   * - slow
     - 206.39
     - 182.57
     - 206.39
     - 2.31
     - 0.00

Grid and input slew limit
-------------------------

Slews are 18.6, 96.6, 174, 329.4 and 640.8 ps, the first five index points of the kit's tables. Loads are 1, 6, 23.4, 50 and 100 fF. The output's drive is half that of a kit X1 cell, so max_capacitance is 0.1 pF.

``python3 benches/slew_limit.py`` runs every case at light and heavy load over a finer set of slews at typ and slow and reports the largest slew at which every output gives one clean edge (reports/slew_limit.txt). For the static rail that is 1.263 ns, the kit's sixth index point. The grid and max_transition stay at 640.8 ps, which the ratioed rail needed: there a slow input let the tree and the precharge fight until the rail fired again, and the clean limit was 0.8 ns. Extending the grid to the kit's 1.263 ns point was not run.

Measurement
-----------

- Delay is 50% of the input, as recorded in the waveform, to 50% of the output. Slew is 20 to 80%, taken at the threshold crossings next to the 50% crossing. The output must cross 50% exactly once in its window and end within 2% of its rail, otherwise the run stops with the point named.
- An output that should stand must start and end at its rail and move by less than half the supply. The command prints the largest such move at each corner (0.6% at typ and 0.8% at slow, both at 18.6 ps and 1 fF).
- Energy of an edge is the supply's energy over the edge's window, less the supply's standing current at the end of the window times the window, less CV2/2 of each output that switched, as signoff's manual defines it. The standing current is the mean over the last 10% of the window, because ngspice's supply current alternates between time points in a settled tail and one sample moved an edge by up to 2.3 fJ at 100 fF. Where both outputs switch (the C cases), each output's internal power takes half. Energy is written under C and not again under C_N, so a power tool that sees both pins toggle does not count it twice.
- Pin capacitance is the input source's charge over the swing, less its standing current, at 1 fF and the two fastest slews, averaged.
- Leakage is given for each legal state. An input held high is fed from its state's own supply, so the figure is the power of every source, the inputs' gate leakage included, as signoff's arcs check counts it. This adds about 90 pW at typ for each data input of osm_pufsw_2 held high (A and B high with C low went from 131 to 314 pW). No table moved.

A missing extraction, a failed or garbled ngspice run, a waveform file that is missing or unreadable, an edge that does not finish, a stored state that does not hold or a constraint point without a window stops the command with a message, and no Liberty is written.

The arbiter latch osm_arb_2
---------------------------

osm_arb_2 is a cross-coupled NAND latch whose inner nodes N_A and N_B (labelled in the layout, so named in the extraction) feed a Seitz filter. Q rises if A rose first and QB if B did, and both fall when A and B fall. Its Liberty model is a latch:

.. list-table::
   :header-rows: 1

   * - Liberty item
     - value
   * - ``latch (IQ,IQN)``
     - enable ``!B``, data_in ``A``, clear ``!A``
   * - Q
     - function ``IQ``
   * - QB
     - function ``B & !IQ``
   * - B
     - ``clock : true``, as the kit's sg13g2_dllrq_1 marks its enable

Cases
~~~~~

Each case is a deck over the 5 by 5 grid, as for osm_pufsw_2. Two of them start from a stored state, set with ``.ic`` on N_A and N_B in the extraction (``v(xdut.n_a)``, ``v(xdut.n_b)``). The initial operating point holds the nodes there, and the transient releases them. Every other case starts from the state that its held inputs give.

.. list-table::
   :header-rows: 1

   * - case
     - held
     - first edge
     - second edge
   * - A_b0
     - B low
     - A rises, Q rises
     - A falls, Q falls
   * - B_a0
     - A low
     - B rises, QB rises
     - B falls, QB falls
   * - A_b1
     - B high (B won)
     - A rises, nothing moves
     - A falls, nothing moves
   * - B_a1
     - A high (A won)
     - B rises, nothing moves
     - B falls, nothing moves
   * - B_a1_won
     - A high, B won (N_B low)
     - B falls, Q rises and QB falls
     - B rises, nothing moves
   * - A_b1_won
     - B high, A won (N_A low)
     - A falls, Q falls and QB rises
     - A rises, nothing moves

A window in which nothing should move is measured like any output that should stand. The largest move that the command prints is 3.5% of the supply at typ and 4.6% at slow, at 18.6 ps and 1 fF, in A_b1 and B_a1.

Arcs
~~~~

.. list-table::
   :header-rows: 1

   * - output
     - related pin
     - timing_type
     - timing_sense
     - tables
     - from
   * - Q
     - A, when ``!B``
     - combinational
     - positive_unate
     - rise and fall
     - A_b0
   * - Q
     - A
     - clear
     - positive_unate
     - fall
     - A_b1_won
   * - Q
     - B
     - falling_edge
     - negative_unate
     - rise
     - B_a1_won
   * - QB
     - B
     - combinational
     - positive_unate
     - rise and fall
     - B_a0, and B_a1_won for the fall
   * - QB
     - A
     - preset
     - negative_unate
     - rise
     - A_b1_won
   * - A
     - B
     - setup_rising
     -
     - rise_constraint, fall_constraint
     - constraint search
   * - A
     - B
     - hold_rising
     -
     - rise_constraint, fall_constraint
     - constraint search

The fall of Q from A is the slower of A falling with B low and A falling after it won. The edge arcs have only the output edge that can occur. Where both outputs switch, each output's internal power takes half the edge's energy, as in the C cases of osm_pufsw_2. A's and B's own energy, where nothing moves, is written under ``when : "B&QB"`` and ``when : "A&Q"``.

The leakage states are A and B low, each input high alone, and both high with Q stored and with QB stored. The stored states are set with ``.nodeset`` on N_A and N_B of their instance, and the run prints Q and QB of every state and stops unless each is within 2% of the rail the state names. The ``when`` of each state names Q and QB as well as the inputs.

Constraints
~~~~~~~~~~~

Setup is the least time by which A's rising edge may come before B's for A to win, and hold is the least time by which A's rising edge may follow B's for B to win. Both are taken between 50% crossings at 1 fF on both outputs, in a 3 by 3 table of A's slew by B's slew (18.6, 174 and 640.8 ps), and negative values are legal. A trial passes when the winner ends within 2% of VDD and the other output never reaches half the supply and ends low, which is the judgement of signoff's arcs check. Each trial is one self-contained deck that runs on for 1 ns (1.6 ns at slow) after the later edge has ended. On the schematic, 0.01 ps from the balance at slow with both slews at 640.8 ps, the winner crossed half the supply 0.45 ns after that. A trial that lands on the balance itself stays metastable to the end and fails.

The search at each point follows the second review's case 5:

- Both ends of a starting window are simulated first. The window is 0 +- 8 ps at the first point and the result of the point before it +- 2 ps at the others. The points are taken in a snake order, so that the point before is a grid neighbour.
- While both ends pass, the window doubles downwards, and while both fail, upwards. After 8 doublings without one passing and one failing end, the command stops with a message naming the point. A window whose low end passes and high end fails also stops it.
- The window is then halved until it is at most 0.5 ps wide, and the passing end is the table's value.

Q's arc from A through the open latch carries ``when : "!B"`` and is measured with B low alone. A falling A with B high is the latch's clear and has an arc of its own. The two falls differ: 149.5 ps through the open latch against 164.8 ps for the clear at typ, at 96.6 ps slew and 6 fF, and one arc with both cases held the slower, so the open latch read 10% slow. The Verilog specify of A to Q takes each edge's largest over both arcs (rise 123.3 ps from the open latch, fall 164.8 ps from the clear).

A falling A is the latch's clear, which leaves the latch cleared whenever it comes, so no timing of it against B changes what is stored. signoff's liberty check still asks for fall_constraint in both groups, and signoff's arcs check finds no input sequence to simulate them. We write them as zero, the narrowest window that STA can be given, with a comment in the Liberty. A sweep of A's fall from 60 ps before to 60 ps after B's rise on the schematic, at typ and slow with both slews 18.6 ps and with either at 640.8 ps, ended with Q low and QB high every time.

Each table's trials and their verdicts are logged in build/char/osm_arb_2/KIND.CORNER.log, and its decks stay beside it. The waveform of a trial is deleted once it is judged. The extracted cell gives, in ps:

.. list-table::
   :header-rows: 1

   * - corner
     - table
     - A 18.6 ps
     - A 174 ps
     - A 640.8 ps
   * - typ
     - setup, B 18.6 / 174 / 640.8 ps
     - 0.5 / -30.5 / -47.5
     - 31.0 / 0.5 / -13.0
     - 48.0 / 13.5 / 0.0
   * - typ
     - hold, B 18.6 / 174 / 640.8 ps
     - 0.5 / 31.0 / 48.0
     - -30.5 / 0.5 / 13.5
     - -47.5 / -13.0 / 0.5
   * - slow
     - setup, B 18.6 / 174 / 640.8 ps
     - 0.5 / -46.0 / -90.5
     - 46.5 / 0.5 / -45.5
     - 91.0 / 46.0 / 0.5
   * - slow
     - hold, B 18.6 / 174 / 640.8 ps
     - 0.5 / 46.5 / 91.0
     - -46.0 / 0.5 / 46.0
     - -90.5 / -45.5 / 0.5

With equal slews, setup and hold are within 0.5 ps of zero, the bisection's resolution, so the offset of the drawn cell is under 0.5 ps. With unequal slews the input with the faster edge wins a race that is even at the 50% points, and setup and hold move by up to 48 ps at typ and 91 ps at slow. Setup at one pair of slews equals hold at the swapped pair, as the mirrored halves require.

Netlist option
--------------

``--netlist FILE`` characterises the .subckt of the cell in FILE in place of the extraction, for studies and for work on a cell whose layout is not drawn yet. Devices must be X instances, because the kit's sg13_lv_nmos and sg13_lv_pmos are subcircuits, and the command refuses M lines. The schematic of osm_arb_2 was written so::

    .venv/bin/python -c "import re; from osmira.circuits.arb import osm_arb_2; \
        print(re.sub('^M', 'X', osm_arb_2().spice('osmira.circuits.arb'), flags=re.M))" > build/arb.spice
    .venv/bin/python -m osmira.char osm_arb_2 --netlist build/arb.spice --lib build/study

The fragment's comment names the netlist. Such a run refuses to write into lib/ or build/lib, because signoff's arcs check simulates the extraction, the committed Liberty must come from it, and ``make views`` copies build/lib into lib/. Without a committed LEF, the area is read from build/lef.

Energy against signoff
----------------------

The design review asked for one pin's energy from osmira.char beside signoff's figure. signoff's arcs check picks the pair and point itself. In ``signoff run signoff/osmira.toml`` (report.json, items ``osm_pufsw_2/typ/energy/Y_A`` and ``osm_pufsw_2/slow/energy/Y_A``) it took Y_A's rise plus fall energy from B at 18.6 ps slew and 1 fF.

.. list-table::
   :header-rows: 1

   * - corner
     - osmira.char (fJ)
     - signoff's ngspice (fJ)
     - difference
   * - typ
     - 14.48
     - 14.84
     - 2.4%
   * - slow
     - 11.73
     - 12.00
     - 2.3%

The ratioed rail gave -44.49 against -44.87 fJ at typ, at 100 fF, where the held current of the rising edge's end state was taken out over the whole window. The static rail holds only leakage, and the figure is positive at every point.

For osm_arb_2 it took Q's rise plus fall energy from A at the same point (items ``osm_arb_2/typ/energy/Q`` and ``osm_arb_2/slow/energy/Q``). The fall is the mean of A falling with B low and A falling after it won, where Q's half of the edge is taken.

.. list-table::
   :header-rows: 1

   * - corner
     - osmira.char (fJ)
     - signoff's ngspice (fJ)
     - difference
   * - typ
     - 23.37
     - 22.96
     - 1.8%
   * - slow
     - 18.88
     - 18.64
     - 1.3%

C's own energy does not agree as well. With A and B low, our table gives 0.75 fJ (typ) and 0.63 fJ (slow) for a rise plus fall at 18.6 ps, and signoff's ngspice gives 1.81 and 1.48 fJ. The item passes only because signoff allows an input pin 0.25 of a 2 fF load's CV2 of slack. The energy charges the inner nodes of the tree and the pull-up, whose voltage depends on the inputs before the change, so the two runs may start from different charges. We have not found which. A's own energy in osm_arb_2, with B high after B won, is smaller still: 0.0074 fJ (typ) and 0.018 fJ (slow) against signoff's 0.041 and 0.055 fJ, within the same slack.

Time
----

The ``char`` step of ``make test`` prints its time. With the settled runs, ``make char`` ran osm_pufsw_2's 44 decks in 66.8 s and osm_arb_2's 18 decks and 4 constraint tables in 101.9 s on 8 workers. Before them, ``python -m osmira.char osm_pufsw_2 --corner typ,slow`` ran its 24 decks in 58.3 s on 8 workers for the static rail (51 s for the ratioed one in the ``char`` step of ``bash .ci/run``), and the ratioed rail's in 169.1 s with ``--jobs 2``, as a 2-core CI machine would run it. Measuring the 550 waveforms takes about 5 s of that. The Liberty written with 2 workers was identical to the committed one.

``python -m osmira.char osm_arb_2 --corner typ,slow --jobs 2`` ran its 14 decks and 4 constraint tables in 339.3 s on the extracted cell. The searches took 388 trials, 91 for each typical table and 103 for each slow one, at 0.5 to 1.5 s a trial, and they take most of the time because each trial is a run of its own that waits for the one before. A run of osm_pufsw_2 with ``--jobs 2`` on the same machine, which other work shared, took 251.2 s, and its tables were identical to the committed ones.

With the extraction in its own run folder and the Liberty merged into a copy of lib/ that held both cells, the osm_arb_2 run with ``--jobs 2`` took 317.7 s, and both libraries came out byte for byte as they went in.
