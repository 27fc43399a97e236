Layout
======

Every cell is drawn by its own PCell in ``osmira/pcells`` with ``klayout.db``, on
the kit's layers, from the shared primitives in ``primitives.py``: device rows on
shared diffusion, rails with their substrate and well ties, wells and implants,
and the outline. The rail width, tie pitch, NWell and pSD edges, site sizes and
layer numbers come from ``osmira/rules.toml``. ``tests/test_rules.py`` compares
that table with the kit's LEF, GDS and layer table, so a value that drifts from
the kit fails there. No kit cell or kit PCell is placed.

osm_pufsw_2
-----------

The stage stands on the double-height site ``osm_dh`` (0.48 by 7.56 um) and is
ten sites wide, 4.80 by 7.56 um (36.288 um2, two ``sg13g2_mux2_1`` take
36.288 um2). The rails are VSS, VDD, VSS from the bottom. Rail A is drawn in the
lower row. Rail B is the same drawing turned 180 degrees about the cell centre,
with A and B exchanged, so the whole cell is point-symmetric with A, Y_A and
N_A exchanged for B, Y_B and N_B. A and B each run straight up on Metal2 from
one half to the other at x = 1.55 and 3.25 um.

Each half has one NMOS row on its VSS rail and one PMOS row on the VDD rail:

* NMOS: dummy, feedback inverter, the tree (data input at VSS, challenge at the
  node, node contact in the middle, then the mirrored branch), output inverter,
  dummy.
* PMOS: dummy, feedback inverter, precharge, keeper (0.15/0.25 um), output
  inverter, dummy.

The end dummies have their gates tied to their own rail. The feedback and
output inverters share their poly between the rows. The node, feedback and
output nets rise from the NMOS row to the PMOS row as Metal1 lines at
x = 2.40, 0.83 and 3.97 um, so the channel between the rows is cut in three.
Two nets must cross a cut:

* The feedback inverter's gate reaches the output line through a Metal2 strap
  over the tree.
* The output inverter's gate reaches the node line on Metal1 just above the
  tree. The same Metal1 runs on over the other data gate, so the node couples
  alike to A and B.

In rail A the straight input pairs with C_N and in rail B with C, so with A and
B aligned the challenge gates swap sides between the halves. C_N turns over the
VDD rail on Metal2 and C crosses back above it on a short Metal3 strap. Each
crossing is centred on the rail and maps onto itself under the turn, so the
crossing adds nothing that rail A sees and rail B does not. The node lines stop
at a low PMOS node contact to keep clear of it.

The tree diffusion widens to 0.90 um at x = 1.43 and 3.37 um, clear of the
feedback and drive gate pads, and the tie contacts sit at the centre of every
site, so the cell abuts itself flipped. The precharge nodes N_A and N_B are
labelled on their Metal1 lines in the top cell for benches.

Why a turn and not a mirror
~~~~~~~~~~~~~~~~~~~~~~~~~~~

A mirror about the VDD rail keeps every device in the same orientation, but the
row is not symmetric left to right, so A's strap and B's strap then see
different neighbours. ``python3 benches/pufsw_chain.py`` chains one and eight
extracted stages with 2 fF on every output and launches one edge into A and B.
On the turned cell it gives 0.0000 ps of skew for all-straight and all-crossed
challenges at typ and slow (stage delay 77.2 ps at typ, 117.7 ps at slow). The
same bench on the mirrored variant (the upper half drawn with ``db.Trans.M0``
in ``pufsw.draw``) gave 1.32 ps at typ and 2.15 ps at slow after eight
all-straight stages. A stage moves by 3.8 ps for 1 fF of extra load at typ, so
the mirrored straps differ by roughly 0.04 fF. The spec row pufsw_balance
(benches/pufsw_balance.sp, one stage loaded by a next stage) gives 0.0013 ps
at typ and 0.0004 ps at slow in ``signoff run``, against 0.1 ps. The slice's
figure will come from the puf_chain bench.

The turn has two costs:

* The two rails conduct in opposite directions along the row. Any source and
  drain asymmetry of the process (tilted implants) would bias every race, and
  no model or extraction shows it. This stays open on the pending list.
* Y_A leaves the lower half on the right and Y_B the upper half on the left.
  Both output pins carry the Metal2 strap over their tree, which passes under
  their own rail's data strap (Y_A at x = 1.55 um, Y_B at x = 3.25 um). The
  stage-to-stage wires of osm_puf8 must start there, so each runs exactly one
  cell width to the next stage's data strap, and the two wires of a stage are
  point images. The arbiter's inputs must sit at the same two offsets.

.. list-table:: Pins
   :header-rows: 1

   * - pin
     - direction
     - layers
     - function
   * - A, B
     - input
     - Metal1 pads in both halves, Metal2
     - data, the racing edges
   * - C, C_N
     - input
     - Metal1 pads in both halves, Metal2, Metal3 (C)
     - challenge and its complement
   * - Y_A
     - output
     - Metal1 line in the lower half, Metal2 strap
     - ``C ? B : A``
   * - Y_B
     - output
     - Metal1 line in the upper half, Metal2 strap
     - ``C ? A : B``
   * - VDD
     - power
     - middle rail
     -
   * - VSS
     - ground
     - both outer rails, joined by the level above
     -

``python -m osmira.cell osm_pufsw_2 --challenge-pin NAME --out build/`` renames
C and C_N to NAME and NAME_N in every view.

The area sits 0.002 um2 under the binding budget of 36.29 um2. The stretch
target of 29.03 um2 (eight sites) is missed: the routing channel between the
rows already holds four Metal1 levels, and the end dummies take one contacted
pitch at each end of both rows.
