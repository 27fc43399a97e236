import klayout.db as db

from .. import sizing
from . import pufsw
from .primitives import Canvas, Gate, boundary, device_row, merge, nm, pin, rails_and_ties, wells

# FLOORPLAN
# Lower half, side A, in um from the cell origin. The upper half, side B, is the
# same drawing turned 180 degrees about the centre of an osm_pufsw_2 (x = 2.16),
# not about the centre of this cell, so the data straps land on the switch
# stage's offsets and the last stage-to-stage wires of a slice match the
# others. A half lies in x 0.48 to 3.84 and maps onto that same span. The strip
# left of it holds only rails, wells and the outline.
WIDTH = 3.84                      # eight CoreSite widths
TURN_X = pufsw.WIDTH              # x offset of the turn

NMOS_EDGE = pufsw.NMOS_EDGE
PMOS_EDGE = pufsw.PMOS_EDGE

L = sizing.LENGTH

# contact columns, each with its NMOS and PMOS net
# QB | VSS, N_A | M1_A, VDD | N_A | M2_A, VDD | VSS, N_A
X_OUT, X_SHARE, X_STACK_L, X_NODE, X_STACK_R, X_END = 0.74, 1.25, 1.76, 2.27, 2.78, 3.29
ACT_L, ACT_R = 0.59, 3.44         # no end dummies, each would need 0.40 um and 0.29 um is left

# gate left edges, the same in both rows
# Every diffusion between two gates is 0.38 um long, because the PMOS row has a
# contact in each of them, so the NMOS stack nodes M1_A and M2_A are longer
# than a plain stack needs.
G_FILTER = 0.93                   # N_B, filter of the other side's output
G_INPUT_L = 1.44                  # A
G_CROSS_L = 1.95                  # N_B
G_CROSS_R = 2.46                  # N_B
G_INPUT_R = 2.97                  # A

# contact rows (centres)
Y_NCONT = 0.63
Y_NODE_2 = 1.10
Y_PCONT = 3.15
Y_PCONT_2 = 2.81                  # second contact of the filter PMOS drain

# channel levels (centres)
Y_BRIDGE = 1.00                   # Metal2 from A's left gate to its right one, below the strap ends
Y_LOW = pufsw.Y_LOW               # input pads, and the strap via
Y_GATE = 2.10                     # N_B line and pads
Y_NODE = 2.73                     # N_A line below the PMOS contacts

X_DATA_VIA = pufsw.X_DATA_VIA     # A's strap, B's at TURN_X - X_DATA_VIA
X_FAR_VIA = 1.70                  # N_B comes down on Metal2, N_A goes up at TURN_X - X_FAR_VIA

# The filter pad stands out right of its gate to keep M1.b from the QB line, and
# the cross pad left of its gate to keep M1.b from the N_A line. Each keeps
# Gat.b to the input gate between them with 0.015 um to spare.
X_FILTER_PAD = 1.095
X_CROSS_PAD = 1.915


def half(canvas: Canvas, switch: sizing.Switch):
    """Devices and local wiring of one side, in the lower-half frame."""
    drc = canvas.drc
    rect = canvas.rect

    # NMOS ROW
    nmos = [
        Gate(G_FILTER, switch.drive_n),
        Gate(G_INPUT_L, switch.tree),
        Gate(G_CROSS_L, switch.tree),
        Gate(G_CROSS_R, switch.tree),
        Gate(G_INPUT_R, switch.tree),
    ]
    contacts = [(x, Y_NCONT) for x in (X_OUT, X_SHARE, X_NODE, X_END)] + [(X_NODE, Y_NODE_2)]
    device_row(canvas, NMOS_EDGE, True, nmos, (ACT_L, ACT_R), contacts)

    # PMOS ROW
    pmos = [
        Gate(G_FILTER, switch.drive_p),
        Gate(G_INPUT_L, switch.pullup),
        Gate(G_CROSS_L, switch.pullup),
        Gate(G_CROSS_R, switch.pullup),
        Gate(G_INPUT_R, switch.pullup),
    ]
    columns = (X_OUT, X_SHARE, X_STACK_L, X_NODE, X_STACK_R, X_END)
    contacts = [(x, Y_PCONT) for x in columns] + [(X_OUT, Y_PCONT_2)]
    device_row(canvas, PMOS_EDGE, False, pmos, (ACT_L, ACT_R), contacts)

    # GATE LINES, every column runs through from one row to the other
    for lower, upper in zip(nmos, pmos):
        rect("GatPoly", lower.left, NMOS_EDGE + lower.width, lower.right, PMOS_EDGE - upper.width)
    rect("GatPoly", G_CROSS_L, Y_GATE - L / 2, G_CROSS_R + L, Y_GATE + L / 2)

    # GATE PADS
    for x, y in ((G_INPUT_L + L / 2, Y_LOW), (G_INPUT_R + L / 2, Y_LOW),
                 (X_FILTER_PAD, Y_GATE), (X_CROSS_PAD, Y_GATE)):
        canvas.poly_contact(x, y)

    # METAL1: RAIL STUBS
    c = drc["cnt_size"] / 2
    cap = drc["m1_endcap"]
    via_side = drc["v1_size"] / 2 + drc["v1_m1_enc"]
    via_end = drc["v1_size"] / 2 + drc["v1_m1_endcap"]
    rail_in = canvas.rules.rail["width"] / 2
    height = canvas.rules.row_height()
    for x in (X_SHARE, X_END):
        rect("Metal1", x - c, rail_in - 0.1, x + c, Y_NCONT + c + cap)
    for x in (X_STACK_L, X_STACK_R):
        rect("Metal1", x - c, Y_PCONT - c - cap, x + c, height - rail_in + 0.1)

    # METAL1: OUTPUT AND NODE
    for x in (X_OUT, X_NODE):
        rect("Metal1", x - c, Y_NCONT - c - cap, x + c, Y_PCONT + c + cap)
    for x in (X_SHARE, X_END):
        rect("Metal1", x - c, Y_NODE - via_side, x + c, Y_PCONT + c + cap)
    rect("Metal1", X_SHARE - c, Y_NODE - via_side, X_END + c, Y_NODE + via_side)

    # METAL1: N_B LINE
    rect("Metal1", X_FILTER_PAD - c, Y_GATE - c - cap, X_CROSS_PAD + c, Y_GATE + c + cap)

    # INPUT: the strap reaches the left gate, a Metal2 bridge the right one
    rect("Metal1", X_DATA_VIA - via_end, Y_LOW - via_side, X_STACK_L + via_side, Y_LOW + via_side)
    rect("Metal1", X_STACK_R - via_side, Y_LOW - via_side, G_INPUT_R + L / 2 + c + cap, Y_LOW + via_side)
    for x in (X_STACK_L, X_STACK_R):
        rect("Metal1", x - via_side, Y_BRIDGE - via_end, x + via_side, Y_LOW)
        canvas.via1(x, Y_BRIDGE)
    m2 = drc["m2_width"] / 2
    rect("Metal2", X_STACK_L, Y_BRIDGE - m2, X_STACK_R, Y_BRIDGE + m2)
    canvas.via1(X_DATA_VIA, Y_LOW)

    # NODE CROSSINGS
    # N_A climbs to the VDD rail and N_B comes down from it on straight Metal2
    # lines that are images of each other, so each meets the other half's
    # image of the opposite line at the rail.
    x_node_via = TURN_X - X_FAR_VIA
    canvas.via1(X_FAR_VIA, Y_GATE)
    canvas.via1(x_node_via, Y_NODE)
    rect("Metal2", X_FAR_VIA - m2, Y_GATE, X_FAR_VIA + m2, height + m2)
    rect("Metal2", x_node_via - m2, Y_NODE, x_node_via + m2, height + m2)


# PIN AND PROBE SPOTS, lower-half frame
def spots():
    return {
        "input": (X_DATA_VIA, Y_LOW),
        "out": (X_OUT, 1.9),
        "node": (X_NODE, 1.9),
    }


def draw(layout, cell, rules, switch=None):
    switch = switch or sizing.switch(2)
    height = rules.row_height()
    canvas = Canvas(layout, cell, rules)
    lower = canvas
    upper = canvas.moved(db.Trans(db.Trans.R180, nm(TURN_X), nm(2 * height)))

    half(lower, switch)
    half(upper, switch)
    rails_and_ties(canvas, WIDTH, 2)
    wells(canvas, WIDTH, 2)
    boundary(canvas, WIDTH, 2)

    # DATA STRAPS, the span of the switch stage's own
    m2 = rules.drc["m2_width"] / 2
    end = rules.drc["v1_size"] / 2 + rules.drc["m2_v1_endcap"]
    for x in (X_DATA_VIA, TURN_X - X_DATA_VIA):
        canvas.rect("Metal2", x - m2, Y_LOW - end, x + m2, 2 * height - Y_LOW + end)

    merge(layout, cell)

    # PORTS AND PROBES
    # The supply pins sit on the turn's centre line, so the pin layer is as
    # point-symmetric as the rest.
    for frame, name, spot in ((lower, "A", "input"), (upper, "B", "input"),
                              (lower, "QB", "out"), (upper, "Q", "out")):
        pin(frame, name, *spots()[spot])
    for frame, name in ((lower, "N_A"), (upper, "N_B")):
        frame.label("Metal1_text", name, *spots()["node"])
    pin(canvas, "VDD", TURN_X / 2, height)
    pin(canvas, "VSS", TURN_X / 2, 0.0)
    pin(canvas, "VSS", TURN_X / 2, 2 * height)
    return WIDTH, 2 * height
