Characterisation
================

Liberty for osmira cells comes from our own ngspice runs on the netlist that ``signoff extract`` writes, the same netlist that signoff's logic and arcs checks simulate again. One command makes both corners::

    python -m osmira.char osm_pufsw_2 --corner typ,slow --lib build/lib

It extracts the cell, writes one deck for each case and corner into build/char/CELL/ with a manifest, runs the decks in parallel (one ngspice thread each, as many decks as cores), measures every waveform in Python and writes lib/osmira_typ_1p20V_25C.lib and lib/osmira_slow_1p08V_125C.lib. ``make char`` runs it into build/lib, and ``make views`` commits the result, then rebuilds the Verilog models, whose specify delays are read from the typical Liberty, and the datasheets (``python -m osmira.datasheet CELL``). signoff's ``rebuilt`` check holds the committed Liberty and datasheets to a fresh build in every CI run.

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

osm_pufsw_2 has eleven cases at each corner:

- A rising with C low and with C high, each with B low and with B high (four cases), and the same for B.
- C rising while C_N falls, with A low and B high, and with A high and B low. Both outputs switch. These two cases give the arcs of C and of C_N with their ``when`` conditions.
- C rising while C_N falls with A and B low. No output switches, and the case gives C's own energy (``when : "!A&!B"``).

C may change while A and B are high. Both outputs should then stand high, and ``python3 benches/challenge_hazard.py`` runs that case over the grid: the largest dip is 0.24% of the supply at typ and 0.30% at slow, both at 18.6 ps and 1 fF. The ratioed rail that osm_pufsw_2 had before the rail study dipped 39% at 96.6 ps and pulsed fully from 329.4 ps, because its tree lost to the precharge during the crossover. The static rail has no precharge to lose to. The PUF still changes its challenge only while the chain is low.

A case's delay and slew tables are those of its slowest side state at each point, as signoff expects of an arc with no ``when``. Energy is the mean of the side states. A leakage deck takes the operating point of all eight legal states at once, one instance and supply each.

Grid and input slew limit
-------------------------

Slews are 18.6, 96.6, 174, 329.4 and 640.8 ps, the first five index points of the kit's tables. Loads are 1, 6, 23.4, 50 and 100 fF. The output's drive is half that of a kit X1 cell, so max_capacitance is 0.1 pF.

``python3 benches/slew_limit.py`` runs every case at light and heavy load over a finer set of slews at typ and slow and reports the largest slew at which every output gives one clean edge. For the static rail that is 1.263 ns, the kit's sixth index point. The grid and max_transition stay at 640.8 ps, which the ratioed rail needed: there a slow input let the tree and the precharge fight until the rail fired again, and the clean limit was 0.8 ns. Extending the grid to the kit's 1.263 ns point was not run.

Measurement
-----------

- Delay is 50% of the input, as recorded in the waveform, to 50% of the output. Slew is 20 to 80%, taken at the threshold crossings next to the 50% crossing. The output must cross 50% exactly once in its window and end within 2% of its rail, otherwise the run stops with the point named.
- An output that should stand must start and end at its rail and move by less than half the supply. The command prints the largest such move at each corner (0.6% at typ and 0.8% at slow, both at 18.6 ps and 1 fF).
- Energy of an edge is the supply's energy over the edge's window, less the supply's standing current at the end of the window times the window, less CV2/2 of each output that switched, as signoff's manual defines it. The standing current is the mean over the last 10% of the window, because ngspice's supply current alternates between time points in a settled tail and one sample moved an edge by up to 2.3 fJ at 100 fF. Where both outputs switch (the C cases), each output's internal power takes half. Energy is written under C and not again under C_N, so a power tool that sees both pins toggle does not count it twice.
- Pin capacitance is the input source's charge over the swing, less its standing current, at 1 fF and the two fastest slews, averaged.
- Leakage is given for each legal state. A held input draws the leakage of its state.

A missing extraction, a failed or garbled ngspice run, a waveform file that is missing or unreadable, or an edge that does not finish stops the command with a message, and no Liberty is written.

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

C's own energy does not agree as well. With A and B low, our table gives 0.75 fJ (typ) and 0.63 fJ (slow) for a rise plus fall at 18.6 ps, and signoff's ngspice gives 1.81 and 1.48 fJ. The item passes only because signoff allows an input pin 0.25 of a 2 fF load's CV2 of slack. The energy charges the inner nodes of the tree and the pull-up, whose voltage depends on the inputs before the change, so the two runs may start from different charges. We have not found which.

Time
----

The ``char`` step of ``make test`` prints its time. ``python -m osmira.char osm_pufsw_2 --corner typ,slow`` ran its 24 decks in 58.3 s on 8 workers for the static rail (51 s for the ratioed one in the ``char`` step of ``bash .ci/run``), and the ratioed rail's in 169.1 s with ``--jobs 2``, as a 2-core CI machine would run it. Measuring the 550 waveforms takes about 5 s of that. The Liberty written with 2 workers was identical to the committed one.
