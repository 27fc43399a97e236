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
nine sites wide, 4.32 by 7.56 um (32.659 um2, two ``sg13g2_mux2_1`` take
36.288 um2). The rails are VSS, VDD, VSS from the bottom. Rail A is drawn in the
lower row. Rail B is the same drawing turned 180 degrees about the cell centre,
with A and B exchanged, so the whole cell is point-symmetric with A, Y_A and
N_A exchanged for B, Y_B and N_B. A and B each run straight up on Metal2 from
one half to the other at x = 1.23 and 3.09 um.

Each rail is static CMOS. Each half has one NMOS row on its VSS rail and one
PMOS row on the VDD rail, and both rows use the same seven gate columns:

* NMOS: dummy, the tree (data input at VSS, challenge at the node, node
  contact, then the other branch), output inverter, dummy.
* PMOS: dummy, the pull-up (data input at VDD, challenge at the node, node
  contact, then the other branch), output inverter, dummy.

The end dummies have their gates tied to their own rail. The dummy beside the
data input stands on the rail at both ends, and the one beside the output
inverter shares its drain. The data gates and the output inverter's gate run
through from one row to the other, so each data input has one pad in each half
and the racing edge reaches its NMOS and PMOS on the same poly line.

The tree pairs the straight input with C_N and the pull-up pairs it with C, so
with the data gates aligned the challenge gates change columns between the
rows. Each challenge gate ends in its own pad in the channel. C_N goes from the
tree's left pad to the pull-up's right pad on Metal2, and C from the tree's
right pad to the pull-up's left pad on Metal3 above it. The node line runs from
row to row on Metal1 at x = 2.05 um between these pads, so each pad stands out
past its gate away from the node line. To keep Gat.b from such a pad to the
data poly, the diffusion between a data gate and its challenge gate is 0.35 um
long, not the 0.18 um of a plain stack.

The node reaches the output inverter's gate on Metal1 at y = 2.10 um, over the
crossed data gate, and runs on as far over the straight data gate. The output
inverter's gate still runs beside the crossed data gate through the channel,
so the node couples more to the crossed input than to the straight one.
``signoff extract signoff/osmira.toml osm_pufsw_2`` gives 0.160 fF from A to
N_B and 0.050 fF from A to N_A (B alike, by the turn). The spec row
pufsw_balance allows 0.1 ps between straight and crossed paths, and
``python3 benches/pufsw_balance.py`` gives 0.0076 ps at typ and 0.0114 ps at
slow on that netlist.

In the lower half C_N reaches the VDD rail on Metal2 at x = 2.45 um and C on
Metal3 at x = 1.65 um. Each joins its image from the upper half on a strap
centred on the rail, so each crossing maps onto itself under the turn and adds
nothing that rail A sees and rail B does not.

The tie contacts sit at the centre of every site, so the cell abuts itself
flipped. The nodes N_A and N_B are labelled on their Metal1 lines in the top
cell for benches.

Why a turn and not a mirror
~~~~~~~~~~~~~~~~~~~~~~~~~~~

A mirror about the VDD rail keeps every device in the same orientation, but the
row is not symmetric left to right, so A's strap and B's strap then see
different neighbours. ``python3 benches/pufsw_chain.py`` chains one and eight
extracted stages with 2 fF on every output and launches one edge into A and B.
On the turned cell it gives 0.0000 ps of skew for all-straight and all-crossed
challenges at typ and slow (eight stages arrive after 759.6 ps at typ and
1216.0 ps at slow). The mirrored variant (the upper half drawn with
``db.Trans.M0`` in ``pufsw.draw``) was run only on the ratioed cell that this
drawing replaces, where it gave 1.32 ps at typ and 2.15 ps at slow after eight
all-straight stages.

The turn has two costs:

* The two rails conduct in opposite directions along the row. Any source and
  drain asymmetry of the process (tilted implants) would bias every race, and
  no model or extraction shows it. This stays open on the pending list.
* Y_A leaves the lower half on the right and Y_B the upper half on the left.
  Both output pins carry a Metal2 strap under their tree, which passes under
  their own rail's data strap (Y_A at x = 1.23 um, Y_B at x = 3.09 um). The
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

The area is within the binding budget of 36.29 um2. The stretch target of
29.03 um2 (eight sites) is missed. Each row holds seven gates and six
contacts, 3.51 um from the first contact to the last with the longer tree
diffusions, and pSD.c keeps each end contact 0.26 um from the cell side, which
makes 4.03 um. With plain 0.18 um stacks the row would fit in eight sites, but
then no challenge pad keeps both Gat.b to the data poly and M1.b to the node
line.

osm_arb_2
---------

The arbiter stands on ``osm_dh`` and is eight sites wide, 3.84 by 7.56 um
(29.03 um2, against 30.84 um2 for ``sg13g2_dlhq_1``). Side A, which holds A's
NAND and the filter of QB, is drawn in the lower row. Side B is the same
drawing turned 180 degrees about x = 2.16 um, the centre of an osm_pufsw_2, not
about the centre of this cell. A's strap then lies at x = 1.23 um and B's at
3.09 um, the offsets of the switch stage's data straps, so the slice's last
stage-to-stage wires run one cell width like the others (layout review, case
4). Both straps span the switch stage's own height, 1.455 to 6.105 um, through
both halves. A half lies between x = 0.48 and 3.84 um, and the strip left of it
holds only the rails, wells and outline.

Each row has five gate columns on one diffusion: the filter, A, N_B, N_B, A.

* NMOS: QB, filter, VSS, A, stack node, N_B, N_A, N_B, stack node, A, VSS.
* PMOS: QB, filter, N_A, A, VDD, N_B, N_A, N_B, VDD, A, N_A.

The NAND has two fingers, so A sees 1.8 um of NMOS and 1.0 um of PMOS gate,
the data load of a switch stage. The PMOS row needs a contact in every gap,
so each diffusion between gates is 0.38 um long, and the active ends at
3.44 um. An end dummy would need 0.40 um where 0.29 um is left, so the rows
have none. A's left gate meets the strap through a Via1 at y = 1.60 um, and its
right gate, which lies under B's strap, joins it on a Metal2 bridge at
y = 1.00 um below the strap ends. The three N_B gates are joined on Metal1 at
y = 2.10 um with a poly jumper between the two cross gates. N_A's contacts are
joined on Metal1 at y = 2.73 um.

N_A climbs to the VDD rail on Metal2 at x = 2.62 um and N_B comes down at
1.70 um. The two lines are images of each other, so each node carries the
same wire. ``signoff extract signoff/osmira.toml osm_arb_2`` gives each node
3.060 fF of wiring: 0.307 fF to its own input, 0.909 fF to the other input,
0.614 fF between the nodes and 1.057 fF to the rails. Moving the crossings to
1.905 and 2.415 um also passes DRC and LVS and takes the coupling to the other
input down to 0.675 fF, but the coupling between the nodes rises to 0.850 fF,
so the first placement is kept.

A and B each carry 2.12 fF of wiring against 1.77 fF on a switch stage's
inputs, most of it the Metal2 bridge. The gate load is the same, so the last
stage of a chain sees about 0.35 fF more than the others, the same on both
rails.

The supply pins sit on the turn's centre line, x = 2.16 um, so the pin layer
is point-symmetric like the rest. ``tests/test_arb_layout.py`` compares the two
halves layer by layer under the turn, and checks the strap offsets and spans.

osm_puf8
--------

The slice is eight osm_pufsw_2 stages and osm_arb_2 abutted on one osm_dh row
pair, 38.40 by 7.56 um (eighty sites). Stage k stands at x = 4.32k um and the
arbiter at 34.56 um, none of them turned or mirrored. The top cell holds only
the race wires, the launch fork, the challenge lines, the arbiter's output
lines and the pins. ``osmira/pcells/puf8.py`` draws it and
``tests/test_puf8.py`` checks the drawing and its extraction.

Race wires
~~~~~~~~~~

Each stage-to-stage wire starts on the output strap under its own rail's data
strap and runs one stage width to the next data strap, so every wire has the
same length. The wires are on Metal4, where the cells have no metal. In the
frame of the driving stage, a wire of rail A leaves through a Via2 and Via3
stack at (1.23, 0.80) um, runs at y = 1.145 um, steps up at x = 0.82 um of the
next cell and lands on its A strap at (1.23, 1.60) um through a second stack.
The step clears the next wire's start by Mn.b, and the run keeps Mn.b below the
entry stack. Each stack carries a Metal3 pad 0.50 um long for Mn.d.

A wire of rail B is the A wire mirrored about the VDD rail and moved 1.86 um to
the right, so the Metal4 of both rails has the same shapes and neighbours. Its
stack pads are turned back to stand where the stage's turn puts A's pads, so
each pad sees the same stage metal as its image.

Balance
~~~~~~~

The stages are turned while both rails run to the right. A B wire therefore
passes over the receiving stage's output strap where the A wire passes over
the driving stage's own, and no drawing of a rightward wire on both rails
avoids it. We measured the wiring of each net with
``signoff extract signoff/osmira.toml osm_puf8``, A less B in fF, with the stage
to stage nets named by their driving stage:

.. list-table::
   :header-rows: 1

   * - wires
     - stage0
     - stages 1 to 5
     - stage6
     - stage7 (arbiter)
   * - Metal3, as first drawn
     - -0.083
     - -0.103 to -0.104
     - -0.094
     - +0.086
   * - Metal4, same shapes
     - -0.030
     - -0.036 to -0.037
     - -0.025
     - +0.035
   * - Metal4, entry at 2.20 um, run at 1.745 um
     - -0.042
     - -0.037
     - -0.025
     - +0.062
   * - Metal4, entry at 3.30 um, run at 2.845 um
     - -0.039
     - -0.028
     - -0.015
     - +0.110
   * - Metal4 with the stubs
     - 0.000
     - -0.0005 to +0.0005
     - -0.0006
     - -0.0012

On Metal4 most of what is left is coupling between consecutive wires of one
rail, where B had 0.027 fF more a position. The lighter wire of each position
therefore gets a stub: its step at x = 0.82 um runs on below the run, beside
the next start of the same rail, so most of what the stub adds is coupling to
that wire. The stub also loads the next wire, so each length follows from the
one before it and the lengths alternate between 0.045 and 0.12 um on rail A for
stages 0 to 6. The arbiter's inputs have no later wire beside them and need
0.94 um on rail B, which stops half of Mn.b inside the top edge. The lengths
were found by a secant search, position by position from stage0, on the same
extraction. Each net then carries 3.560 to 3.733 fF of wiring. Coupling to the
next wire of the same rail stays up to 0.014 fF apart (A more at stages 0 to 5,
B more at stages 6 and 7). Coupling to the other rail's nets is the same at
stages 1 to 5, and 0.027 fF apart at stage0 and 0.036 fF apart at the arbiter,
where one of the pair has no neighbour.

The same stubs on Metal3 wires balance the totals as well, but they needed
0.175 to 0.325 um, left 0.02 to 0.03 fF more same-rail coupling on A, and the
arbiter's B stub would have needed 1.9 um, more than the room to the top edge.

Launch fork
~~~~~~~~~~~

One pin, L, launches both rails. It reaches stage0's A strap (x = 1.23 um) and
B strap (x = 3.09 um) through a fork that is point-symmetric about the stage
centre (2.16, 3.78) um. A stack on A's strap 0.48 um below the VDD rail rises
on Metal4 to the rail and runs along it to the centre, and B's half is the same
turned. The stack pads keep Mn.b from C's Metal3 over the rail. The stem leaves
the centre upward, steps left to x = 1.92 um at y = 5.0 um, and ends at the top
edge in a Metal4 pad 0.48 um wide. The stem is common to both rails. Where it
runs decides how much it couples to Y_B0, and at x = 1.92 um L couples 0.176 fF
to Y_A0 and 0.177 fF to Y_B0 (a straight stem at 2.16 um gave 0.012 fF more to
Y_B0).

.. list-table:: Pins
   :header-rows: 1

   * - pin
     - direction
     - layer at the edge
     - edge
   * - L
     - input
     - Metal4 pad at x = 1.68 to 2.16 um
     - top
   * - C0 to C7, C0_N to C7_N
     - input
     - Metal2 pads, 0.48 um wide
     - top and bottom
   * - Q
     - output
     - Metal2 pad
     - top
   * - QB
     - output
     - Metal2 pad
     - bottom
   * - VDD, VSS
     - supply
     - Metal1 rails, VSS at both outer rails
     - left and right

The slice's LEF is an abstract for a block, not a cell. Beside the drawn metal
of its inner nets it obstructs Metal1 to Metal5 over the whole outline, cut
back by Mn.b (0.21 um) around each pin shape that reaches the edge, so a
router reaches the pins above from outside and runs no wire over or through
the slice. ``osmira/lef.py`` (``shields``) writes the obstruction for the
layers that the cell table names, and ``tests/test_lef.py`` covers a pin at
the edge, a pin one grid step short of it, a layer the pin does not use and a
layer that cannot be shielded.
