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
