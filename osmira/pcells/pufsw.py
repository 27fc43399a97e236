import klayout.db as db

from .. import sizing
from .primitives import Canvas, Gate, boundary, device_row, merge, nm, pin, rails_and_ties, tie_gate, wells

# FLOORPLAN
# Lower half, rail A, in um from the cell origin. The upper half, rail B, is the
# same drawing turned 180 degrees about the cell centre, with A and B exchanged,
# so the data gates line up in x and A and B run straight up on Metal2. The
# challenge pins land on opposite sides in the two halves. Each of them crosses
# as a shape that is itself point-symmetric about the cell centre (C_N on
# Metal2, C on Metal3 above it), so the turn maps rail A's surroundings exactly
# onto rail B's. A mirror about the VDD rail would keep the device orientation
# but leave A and B in different surroundings.
WIDTH = 4.80                      # ten CoreSite widths
CENTRE = WIDTH / 2

NMOS_EDGE = 0.48                  # pSD.j from the tie implant
PMOS_EDGE = 3.30                  # pSD.i from the PMOS implant top

# contact columns, mirrored about the node column
X_RAIL_L, X_FB, X_SRC_L, X_NODE = 0.32, 0.83, 1.58, CENTRE
X_SRC_R, X_OUT, X_RAIL_R = WIDTH - X_SRC_L, WIDTH - X_FB, WIDTH - X_RAIL_L

# gate left edges
G_DUMMY_L = 0.51
G_FB = 1.02
G_DATA_L = 1.77                   # straight input, next to VSS
G_CHAL_L = 2.08                   # challenge, next to the node
G_PRE = 1.77
G_KEEP = 2.685


L = sizing.LENGTH


def mirror(left, length=L):
    return WIDTH - left - length


ACT_L, ACT_R = 0.17, WIDTH - 0.17
JOG_L, JOG_R = 1.43, WIDTH - 1.43  # narrow-to-tree diffusion steps

# contact rows (centres)
Y_NCONT = 0.63                    # bottom contact of every NMOS diffusion
Y_NODE_2 = 1.10                   # second node contact
Y_PCONT = 3.15                    # top contact of every PMOS diffusion
Y_PCONT_2 = 2.81
Y_NODE_P = 2.95                   # low PMOS node contact keeps the node line off the crossing

# channel levels (contact centres)
Y_FB = 1.00                       # feedback gate and the Y jumper
Y_OUT = 1.195                     # drive gate, joined to the node line
Y_DATA = 1.60                     # A and B pads
Y_CHAL = 2.08                     # C and C_N pads
Y_PRE = 2.56                      # precharge and keeper gates

X_DATA_VIA = 1.55                 # A's Metal2, B's at WIDTH - 1.55
X_CHAL_VIA = 2.035                # C_N's Metal2 in this half
X_DATA_CONT = 1.75
X_CHAL_CONT = 2.06
X_FB_CONT = 1.195
X_OUT_CONT = 3.63
X_PRE_CONT = 1.835
X_KEEP_CONT = 2.785
X_NODE_REACH = 1.48               # M1.b from the feedback pad


def half(canvas: Canvas, stage: sizing.Stage):
    """Devices and local wiring of one rail, in the lower-half frame."""
    drc = canvas.drc
    rect = canvas.rect

    # NMOS ROW
    nmos = [
        Gate(G_DUMMY_L, stage.feedback_n),
        Gate(G_FB, stage.feedback_n),
        Gate(G_DATA_L, stage.tree),
        Gate(G_CHAL_L, stage.tree),
        Gate(mirror(G_CHAL_L), stage.tree),
        Gate(mirror(G_DATA_L), stage.tree),
        Gate(mirror(G_FB), stage.drive_n),
        Gate(mirror(G_DUMMY_L), stage.drive_n),
    ]
    contacts = [(x, Y_NCONT) for x in (X_RAIL_L, X_FB, X_SRC_L, X_NODE, X_SRC_R, X_OUT, X_RAIL_R)]
    contacts.append((X_NODE, Y_NODE_2))
    # the tree diffusion widens at the jogs, clear of the gate pads above
    device_row(canvas, NMOS_EDGE, True, nmos, (ACT_L, ACT_R), contacts, steps={1: JOG_L, 5: JOG_R})

    # PMOS ROW
    pmos = [
        Gate(G_DUMMY_L, stage.feedback_p),
        Gate(G_FB, stage.feedback_p),
        Gate(G_PRE, stage.precharge),
        Gate(G_KEEP, stage.keeper, stage.keeper_length),
        Gate(mirror(G_FB), stage.drive_p),
        Gate(mirror(G_DUMMY_L), stage.drive_p),
    ]
    contacts = [(x, Y_PCONT) for x in (X_RAIL_L, X_FB, X_SRC_L, X_SRC_R, X_OUT, X_RAIL_R)]
    contacts += [(X_NODE, Y_NODE_P), (X_OUT, Y_PCONT_2), (X_RAIL_R, Y_PCONT_2)]
    device_row(canvas, PMOS_EDGE, False, pmos, (ACT_L, ACT_R), contacts)

    # SHARED GATE LINES
    for left in (G_FB, mirror(G_FB)):
        rect("GatPoly", left, NMOS_EDGE, left + L, PMOS_EDGE)

    # CHANNEL PADS
    pad = drc["cnt_size"] / 2 + drc["cnt_gat_enc"]
    canvas.poly_contact(X_FB_CONT, Y_FB)
    canvas.poly_contact(X_OUT_CONT, Y_OUT)
    for x in (X_DATA_CONT, X_CHAL_CONT):
        canvas.poly_contact(x, Y_DATA if x == X_DATA_CONT else Y_CHAL)
        canvas.poly_contact(WIDTH - x, Y_DATA if x == X_DATA_CONT else Y_CHAL)
    # gate lines up to their pads
    tree_top = NMOS_EDGE + stage.tree
    rect("GatPoly", G_DATA_L, tree_top, G_DATA_L + L, Y_DATA)
    rect("GatPoly", mirror(G_DATA_L), tree_top, mirror(G_DATA_L) + L, Y_DATA)
    rect("GatPoly", G_CHAL_L, tree_top, G_CHAL_L + L, Y_CHAL)
    rect("GatPoly", mirror(G_CHAL_L), tree_top, mirror(G_CHAL_L) + L, Y_CHAL)
    canvas.poly_contact(X_PRE_CONT, Y_PRE)
    rect("GatPoly", G_PRE, Y_PRE, G_PRE + L, PMOS_EDGE - stage.precharge)
    rect("GatPoly", X_KEEP_CONT - pad, Y_PRE - pad, G_KEEP + stage.keeper_length, Y_PRE + pad)
    canvas.cont(X_KEEP_CONT, Y_PRE)
    rect("GatPoly", G_KEEP, Y_PRE, G_KEEP + stage.keeper_length, PMOS_EDGE - stage.keeper)

    # DUMMY GATE TIES
    gap = drc["cnt_gat_to_act"] + drc["cnt_size"] / 2
    y_tie_n = NMOS_EDGE + stage.feedback_n + gap
    y_tie_nr = NMOS_EDGE + stage.drive_n + gap
    y_tie_p = PMOS_EDGE - stage.feedback_p - gap
    y_tie_pr = PMOS_EDGE - stage.drive_p - gap
    tie_gate(canvas, nmos[0], X_RAIL_L, y_tie_n)
    tie_gate(canvas, nmos[-1], X_RAIL_R, y_tie_nr)
    tie_gate(canvas, pmos[0], X_RAIL_L, y_tie_p)
    tie_gate(canvas, pmos[-1], X_RAIL_R, y_tie_pr)

    # METAL1: RAIL STUBS
    c = drc["cnt_size"] / 2
    cap = drc["m1_endcap"]
    via_side = drc["v1_size"] / 2 + drc["v1_m1_enc"]
    via_end = drc["v1_size"] / 2 + drc["v1_m1_endcap"]
    rail_in = canvas.rules.rail["width"] / 2
    height = canvas.rules.row_height()
    for x, top in ((X_RAIL_L, y_tie_n), (X_SRC_L, Y_NCONT), (X_SRC_R, Y_NCONT), (X_RAIL_R, y_tie_nr)):
        rect("Metal1", x - c, rail_in - 0.1, x + c, top + c + cap)
    for x, bottom in ((X_RAIL_L, y_tie_p), (X_SRC_L, Y_PCONT), (X_SRC_R, Y_PCONT), (X_RAIL_R, y_tie_pr)):
        rect("Metal1", x - c, bottom - c - cap, x + c, height - rail_in + 0.1)

    # METAL1: VERTICAL LINES (feedback, node, output)
    for x, top in ((X_FB, Y_PCONT), (X_NODE, Y_NODE_P), (X_OUT, Y_PCONT)):
        rect("Metal1", x - c, Y_NCONT - c - cap, x + c, top + c + cap)

    # METAL1: CHANNEL
    # the feedback pad stretches down and up for M1.d
    rect("Metal1", X_FB_CONT - via_side, Y_FB - 0.20, X_FB_CONT + via_side, Y_FB + 0.23)
    # the node reaches the drive gate over the tree, and as far over the other
    # data gate, so the node couples alike to A and B
    rect("Metal1", X_NODE_REACH, Y_OUT - c, X_OUT_CONT + c, Y_OUT + c)
    rect("Metal1", X_OUT_CONT - c, Y_OUT - c - cap, X_OUT_CONT + c, Y_OUT + c + cap)
    rect("Metal1", X_FB - c, Y_PRE - c - cap, X_PRE_CONT + c, Y_PRE + c + cap)
    rect("Metal1", X_KEEP_CONT - c, Y_PRE - c - cap, X_OUT + c, Y_PRE + c + cap)
    for x_cont, x_via, y in ((X_DATA_CONT, X_DATA_VIA, Y_DATA), (X_CHAL_CONT, X_CHAL_VIA, Y_CHAL)):
        for cont, via in ((x_cont, x_via), (WIDTH - x_cont, WIDTH - x_via)):
            rect("Metal1", min(cont - c, via - via_side), y - via_end, max(cont + c, via + via_side), y + via_end)
            canvas.via1(via, y)
    # challenge pads are short, so they reach out over the data pads for M1.d
    reach = 0.44
    rect("Metal1", X_CHAL_CONT + c - reach, Y_CHAL - via_end, X_CHAL_CONT + c, Y_CHAL + via_end)
    rect("Metal1", WIDTH - X_CHAL_CONT - c, Y_CHAL - via_end, WIDTH - X_CHAL_CONT - c + reach, Y_CHAL + via_end)

    # Y JUMPER: feedback gate to the output line, on Metal2 over the tree
    y_via = 0.80
    canvas.via1(X_FB_CONT, Y_FB)
    canvas.via1(X_OUT, y_via)
    rect("Metal1", X_OUT - via_side, y_via - via_end, X_OUT + via_side, y_via + via_end)
    rect("Metal2", X_FB_CONT - via_end, y_via - via_end, X_OUT + via_end, Y_FB + via_end)


# PIN AND PROBE SPOTS, lower-half frame
def spots():
    return {
        "straight": (X_DATA_VIA, Y_DATA),
        "crossed": (WIDTH - X_DATA_VIA, Y_DATA),
        "near_chal": (X_CHAL_VIA, Y_CHAL),
        "far_chal": (WIDTH - X_CHAL_VIA, Y_CHAL),
        "out": (X_OUT, 1.9),
        "node": (X_NODE, 1.9),
    }


def draw(layout, cell, rules, stage=None, challenge="C"):
    stage = stage or sizing.stage(2)
    height = rules.row_height()
    canvas = Canvas(layout, cell, rules)
    lower = canvas
    upper = canvas.moved(db.Trans(db.Trans.R180, nm(WIDTH), nm(2 * height)))
    complement = challenge + "_N"

    half(lower, stage)
    half(upper, stage)
    rails_and_ties(canvas, WIDTH, 2)
    wells(canvas, WIDTH, 2)
    boundary(canvas, WIDTH, 2)

    m2 = rules.drc["m2_width"] / 2
    end = rules.drc["v1_size"] / 2 + rules.drc["m2_v1_endcap"]

    # DATA LINES, straight through both halves
    top_data = 2 * height - Y_DATA
    for x in (X_DATA_VIA, WIDTH - X_DATA_VIA):
        canvas.rect("Metal2", x - m2, Y_DATA - end, x + m2, top_data + end)

    # CHALLENGE CROSSING
    # C_N climbs at X_CHAL_VIA and turns over the VDD rail on Metal2 to the
    # other column; C climbs on that column and crosses back on Metal3 above it.
    # Both are centred on the rail, so each maps onto itself under the turn.
    x_near, x_far = X_CHAL_VIA, WIDTH - X_CHAL_VIA
    y_top = 2 * height - Y_CHAL
    y_jump_low, y_jump_high = height - 0.48, height + 0.48
    canvas.rect("Metal2", x_near - m2, Y_CHAL - end, x_near + m2, height + m2)
    canvas.rect("Metal2", x_near - m2, height - m2, x_far + m2, height + m2)
    canvas.rect("Metal2", x_far - m2, height - m2, x_far + m2, y_top + end)
    canvas.rect("Metal2", x_far - m2, Y_CHAL - end, x_far + m2, y_jump_low + end)
    canvas.via2(x_far, y_jump_low)
    canvas.rect("Metal3", x_far - m2, y_jump_low, x_far + m2, height + m2)
    canvas.rect("Metal3", x_near - m2, height - m2, x_far + m2, height + m2)
    canvas.rect("Metal3", x_near - m2, height - m2, x_near + m2, y_jump_high)
    canvas.via2(x_near, y_jump_high)
    canvas.rect("Metal2", x_near - m2, y_jump_high - end, x_near + m2, y_top + end)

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
