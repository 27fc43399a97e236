import klayout.db as db

from .. import sizing
from .primitives import Canvas, Gate, boundary, device_row, merge, nm, pin, rails_and_ties, tie_gate, wells

# FLOORPLAN
# Lower half, rail A, in um from the cell origin. The upper half, rail B, is the
# same drawing turned 180 degrees about the cell centre, with A and B exchanged,
# so A and B run straight up on Metal2 through both halves. The challenge lines
# leave each half on opposite sides, and each crosses the VDD rail as a shape
# that is itself point-symmetric about the cell centre (C_N on Metal2, C on
# Metal3 above it), so the turn maps rail A's surroundings exactly onto rail
# B's. A mirror about the VDD rail would keep the device orientation but leave
# A and B in different surroundings.
WIDTH = 4.32                      # nine CoreSite widths

NMOS_EDGE = 0.48                  # pSD.j from the tie implant
PMOS_EDGE = 3.30                  # pSD.i from the PMOS implant top

L = sizing.LENGTH

# contact columns
X_RAIL_L, X_SRC_L, X_NODE, X_SRC_R, X_OUT, X_RAIL_R = 0.55, 1.06, 2.05, 3.04, 3.55, 4.06
ACT_L, ACT_R = 0.40, 4.21         # pSD.c, 0.11 from the side

# gate left edges, the same in both rows
# The data gates run through from one row to the other. Between a data gate and
# its challenge gate the diffusion is 0.35 um long, so a challenge pad can stand
# out past its gate, away from the node line, and keep Gat.b to the data poly.
G_DUMMY_L = 0.74
G_DATA_L = 1.25                   # straight input
G_CHAL_L = 1.73                   # C_N in the tree, C in the pull-up
G_CHAL_R = 2.24                   # C in the tree, C_N in the pull-up
G_DATA_R = 2.72                   # crossed input
G_DRIVE = 3.23
G_DUMMY_R = 3.74

# contact rows (centres)
Y_NCONT = 0.63                    # bottom contact of every NMOS diffusion
Y_NODE_2 = 1.10                   # second node contact
Y_PCONT = 3.15                    # top contact of every PMOS diffusion
Y_PCONT_2 = 2.81

# channel levels (centres)
Y_JUMP = 0.80                     # Y strap under the tree
Y_LOW = 1.60                      # data pads and tree challenge pads
Y_SWAP = 2.09                     # challenge lines change sides
Y_NODE = 2.10                     # node line and drive gate
Y_HIGH = 2.58                     # pull-up challenge pads

X_DATA_VIA = 1.23                 # A's Metal2, B's at WIDTH - X_DATA_VIA
X_DATA_CONT_L, X_DATA_CONT_R = 1.23, 2.87
X_CHAL_CONT_L, X_CHAL_CONT_R = 1.71, 2.39
X_CHAL_VIA_L, X_CHAL_VIA_R = 1.65, 2.45  # M1.b from the node line
X_DRIVE_CONT = 3.21
X_NODE_REACH = 1.195              # the node line runs on over the straight data gate

# Metal1 pad spans (left, right), long enough for M1.d
M1_DATA_L = (1.015, 1.335)
M1_DATA_R = (2.79, 3.195)
M1_CHAL_L = (1.545, 1.79)
M1_CHAL_R = (2.31, 2.555)
M1_CHAL_HALF = 0.185              # half height of a challenge pad

# Metal2 pads under the C via stacks, stretched toward the node line for Mn.d
M2_STACK_LOW = (2.05, 2.55)
M2_STACK_HIGH = (1.55, 2.05)


def half(canvas: Canvas, switch: sizing.Switch):
    """Devices and local wiring of one rail, in the lower-half frame."""
    drc = canvas.drc
    rect = canvas.rect
    columns = (X_RAIL_L, X_SRC_L, X_NODE, X_SRC_R, X_OUT, X_RAIL_R)

    # NMOS ROW
    nmos = [
        Gate(G_DUMMY_L, switch.tree),
        Gate(G_DATA_L, switch.tree),
        Gate(G_CHAL_L, switch.tree),
        Gate(G_CHAL_R, switch.tree),
        Gate(G_DATA_R, switch.tree),
        Gate(G_DRIVE, switch.drive_n),
        Gate(G_DUMMY_R, switch.drive_n),
    ]
    contacts = [(x, Y_NCONT) for x in columns] + [(X_NODE, Y_NODE_2)]
    device_row(canvas, NMOS_EDGE, True, nmos, (ACT_L, ACT_R), contacts)

    # PMOS ROW
    pmos = [
        Gate(G_DUMMY_L, switch.pullup),
        Gate(G_DATA_L, switch.pullup),
        Gate(G_CHAL_L, switch.pullup),
        Gate(G_CHAL_R, switch.pullup),
        Gate(G_DATA_R, switch.pullup),
        Gate(G_DRIVE, switch.drive_p),
        Gate(G_DUMMY_R, switch.drive_p),
    ]
    contacts = [(x, Y_PCONT) for x in columns] + [(X_OUT, Y_PCONT_2), (X_RAIL_R, Y_PCONT_2)]
    device_row(canvas, PMOS_EDGE, False, pmos, (ACT_L, ACT_R), contacts)

    # SHARED GATE LINES
    for left in (G_DATA_L, G_DATA_R):
        rect("GatPoly", left, NMOS_EDGE + switch.tree, left + L, PMOS_EDGE - switch.pullup)
    rect("GatPoly", G_DRIVE, NMOS_EDGE + switch.drive_n, G_DRIVE + L, PMOS_EDGE - switch.drive_p)

    # GATE PADS
    for x, y in ((X_DATA_CONT_L, Y_LOW), (X_DATA_CONT_R, Y_LOW),
                 (X_CHAL_CONT_L, Y_LOW), (X_CHAL_CONT_R, Y_LOW),
                 (X_CHAL_CONT_L, Y_HIGH), (X_CHAL_CONT_R, Y_HIGH),
                 (X_DRIVE_CONT, Y_NODE)):
        canvas.poly_contact(x, y)

    # DUMMY GATE TIES
    gap = drc["cnt_gat_to_act"] + drc["cnt_size"] / 2
    y_tie_nl = NMOS_EDGE + switch.tree + gap
    y_tie_nr = NMOS_EDGE + switch.drive_n + gap
    y_tie_pl = PMOS_EDGE - switch.pullup - gap
    y_tie_pr = PMOS_EDGE - switch.drive_p - gap
    tie_gate(canvas, nmos[0], X_RAIL_L, y_tie_nl)
    tie_gate(canvas, nmos[-1], X_RAIL_R, y_tie_nr)
    tie_gate(canvas, pmos[0], X_RAIL_L, y_tie_pl)
    tie_gate(canvas, pmos[-1], X_RAIL_R, y_tie_pr)

    # METAL1: RAIL STUBS
    c = drc["cnt_size"] / 2
    cap = drc["m1_endcap"]
    via_side = drc["v1_size"] / 2 + drc["v1_m1_enc"]
    via_end = drc["v1_size"] / 2 + drc["v1_m1_endcap"]
    rail_in = canvas.rules.rail["width"] / 2
    height = canvas.rules.row_height()
    for x, top in ((X_RAIL_L, y_tie_nl), (X_SRC_L, Y_NCONT), (X_SRC_R, Y_NCONT), (X_RAIL_R, y_tie_nr)):
        rect("Metal1", x - c, rail_in - 0.1, x + c, top + c + cap)
    for x, bottom in ((X_RAIL_L, y_tie_pl), (X_SRC_L, Y_PCONT), (X_SRC_R, Y_PCONT), (X_RAIL_R, y_tie_pr)):
        rect("Metal1", x - c, bottom - c - cap, x + c, height - rail_in + 0.1)

    # METAL1: NODE AND OUTPUT
    for x in (X_NODE, X_OUT):
        rect("Metal1", x - c, Y_NCONT - c - cap, x + c, Y_PCONT + c + cap)
    # the node reaches the drive gate over the crossed data gate and runs on as
    # far over the straight one, which evens out the Metal1 part of its coupling
    rect("Metal1", X_NODE_REACH, Y_NODE - c, X_DRIVE_CONT + c, Y_NODE + c)
    rect("Metal1", X_DRIVE_CONT - c, Y_NODE - c - cap, X_DRIVE_CONT + c, Y_NODE + c + cap)

    # METAL1: PADS
    for left, right in (M1_DATA_L, M1_DATA_R):
        rect("Metal1", left, Y_LOW - via_end, right, Y_LOW + via_end)
    for left, right in (M1_CHAL_L, M1_CHAL_R):
        for y in (Y_LOW, Y_HIGH):
            rect("Metal1", left, y - M1_CHAL_HALF, right, y + M1_CHAL_HALF)

    # DATA VIAS, on the straps that draw() runs through both halves
    canvas.via1(X_DATA_VIA, Y_LOW)
    canvas.via1(WIDTH - X_DATA_VIA, Y_LOW)

    # CHALLENGE SWAP
    # The tree takes C_N on the left and C on the right, the pull-up the other
    # way round. C_N changes sides on Metal2 and C on Metal3 above it; both
    # then climb to the VDD rail, where draw() crosses them to the other half.
    m2 = drc["m2_width"] / 2
    canvas.via1(X_CHAL_VIA_L, Y_LOW)
    canvas.via1(X_CHAL_VIA_R, Y_HIGH)
    rect("Metal2", X_CHAL_VIA_L - m2, Y_LOW, X_CHAL_VIA_L + m2, Y_SWAP + m2)
    rect("Metal2", X_CHAL_VIA_L - m2, Y_SWAP - m2, X_CHAL_VIA_R + m2, Y_SWAP + m2)
    rect("Metal2", X_CHAL_VIA_R - m2, Y_SWAP - m2, X_CHAL_VIA_R + m2, height + m2)
    for x, y, (left, right) in ((X_CHAL_VIA_R, Y_LOW, M2_STACK_LOW), (X_CHAL_VIA_L, Y_HIGH, M2_STACK_HIGH)):
        canvas.via1(x, y)
        canvas.via2(x, y)
        rect("Metal2", left, y - via_end, right, y + via_end)
    rect("Metal3", X_CHAL_VIA_R - m2, Y_LOW, X_CHAL_VIA_R + m2, Y_SWAP + m2)
    rect("Metal3", X_CHAL_VIA_L - m2, Y_SWAP - m2, X_CHAL_VIA_R + m2, Y_SWAP + m2)
    rect("Metal3", X_CHAL_VIA_L - m2, Y_SWAP - m2, X_CHAL_VIA_L + m2, height + m2)

    # Y STRAP: the output line reaches under the straight data strap on Metal2
    canvas.via1(X_OUT, Y_JUMP)
    rect("Metal1", X_OUT - via_side, Y_JUMP - via_end, X_OUT + via_side, Y_JUMP + via_end)
    rect("Metal2", X_DATA_VIA - m2, Y_JUMP - m2, X_OUT + m2, Y_JUMP + m2)


# PIN AND PROBE SPOTS, lower-half frame
def spots():
    return {
        "straight": (X_DATA_VIA, Y_LOW),
        "crossed": (WIDTH - X_DATA_VIA, Y_LOW),
        "near_chal": (X_CHAL_VIA_L, Y_LOW),
        "far_chal": (X_CHAL_VIA_R, Y_LOW),
        "out": (X_OUT, 1.9),
        "node": (X_NODE, 1.9),
    }


def draw(layout, cell, rules, switch=None, challenge="C"):
    switch = switch or sizing.switch(2)
    height = rules.row_height()
    canvas = Canvas(layout, cell, rules)
    lower = canvas
    upper = canvas.moved(db.Trans(db.Trans.R180, nm(WIDTH), nm(2 * height)))
    complement = challenge + "_N"

    half(lower, switch)
    half(upper, switch)
    rails_and_ties(canvas, WIDTH, 2)
    wells(canvas, WIDTH, 2)
    boundary(canvas, WIDTH, 2)

    m2 = rules.drc["m2_width"] / 2
    end = rules.drc["v1_size"] / 2 + rules.drc["m2_v1_endcap"]

    # DATA LINES, straight through both halves
    top_data = 2 * height - Y_LOW
    for x in (X_DATA_VIA, WIDTH - X_DATA_VIA):
        canvas.rect("Metal2", x - m2, Y_LOW - end, x + m2, top_data + end)

    # CHALLENGE CROSSING
    # Each half brings C_N up on Metal2 and C on Metal3 to the VDD rail, where
    # its line meets the other half's image. Both joins are centred on the cell,
    # so each maps onto itself under the turn.
    canvas.rect("Metal2", WIDTH - X_CHAL_VIA_R - m2, height - m2, X_CHAL_VIA_R + m2, height + m2)
    canvas.rect("Metal3", X_CHAL_VIA_L - m2, height - m2, WIDTH - X_CHAL_VIA_L + m2, height + m2)

    merge(layout, cell)

    # PORTS AND PROBES
    ports = [
        (lower, "A", "straight"), (lower, "B", "crossed"),
        (lower, complement, "near_chal"), (lower, challenge, "far_chal"),
        (lower, "Y_A", "out"), (upper, "Y_B", "out"),
    ]
    for frame, name, spot in ports:
        pin(frame, name, *spots()[spot])
    for frame, name in ((lower, "N_A"), (upper, "N_B")):
        frame.label("Metal1_text", name, *spots()["node"])
    pin(canvas, "VDD", 0.6, height)
    pin(canvas, "VSS", 0.6, 0.0)
    pin(canvas, "VSS", 0.6, 2 * height)
    return WIDTH, 2 * height
