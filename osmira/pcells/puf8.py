import math

import klayout.db as db

from . import arb, pufsw
from .primitives import Canvas, boundary, merge, nm, pin

# FLOORPLAN
# Eight switch stages and the arbiter abut on one osm_dh row pair, stage k at
# x = k * STAGE and the arbiter after stage7. The top cell holds only the wires
# between them, the launch fork, the pins and the outline.
STAGES = 8
STAGE = pufsw.WIDTH
ARBITER_X = STAGES * STAGE
WIDTH = ARBITER_X + arb.WIDTH     # 38.40, eighty sites

# RACE WIRES
# Rail A in the frame of the stage that drives it. The wires run on Metal4,
# where the cells have nothing. A wire leaves the output strap through a Via2
# and Via3 stack under the stage's own A strap, runs one stage width at Y_RUN,
# steps up at X_JOG before the next stage's own wire leaves the same column,
# and lands on the next A strap through a stack over the strap's Via1. A B
# wire is the A wire mirrored about the VDD rail and moved B_SHIFT to the
# right, so the wires of both rails have the same shapes and the same
# neighbours on Metal4.
X_STRAP = pufsw.X_DATA_VIA        # A's data strap, B's at STAGE - X_STRAP
B_SHIFT = STAGE - 2 * X_STRAP     # 1.86
Y_OUT = pufsw.Y_JUMP              # output strap
Y_IN = pufsw.Y_LOW                # data strap via
Y_RUN = 1.145                     # the next start keeps Mn.b below the entry stack
X_JOG = 0.82                      # in the receiving stage's frame, Mn.b from the next start

# BALANCING STUBS
# Each stage is turned while both rails run right, so a B wire passes the
# receiving stage where its A wire passes the driving one, over the next
# stage's output strap, and carries more capacitance. The lighter wire of each
# position gets a stub: its step at X_JOG runs on below the run, beside the
# next start of the same rail, so most of what it adds is coupling to that
# wire, which is where B had more. A stub loads the next wire as well, so each
# length follows from the one before it and the lengths alternate. They come
# from a secant search, position by position from stage0, on
# `signoff extract signoff/osmira.toml osm_puf8` of this drawing. The arbiter's
# inputs need the longest, on B, where no later wire is near, and it stops half
# of Mn.b inside the top edge.
STUBS = {                         # position: (rail, length)
    0: ("A", 0.120),
    1: ("A", 0.045),
    2: ("A", 0.105),
    3: ("A", 0.055),
    4: ("A", 0.095),
    5: ("A", 0.060),
    6: ("A", 0.045),
    7: ("B", 0.940),
}

# LAUNCH FORK
# L reaches stage0's straps through a fork that is point-symmetric about the
# stage centre: a stack on A's strap FORK_DROP below the VDD rail, Metal4 up to
# the rail and along it to the centre, and the same turned for B. The stem is
# common to both rails and leaves the centre upward. It steps left to X_STEM
# because a straight stem passes B0's start and couples 0.012 fF more to Y_B0
# than to Y_A0; at X_STEM the two take 0.176 and 0.177 fF.
FORK_DROP = 0.48                  # the stack pads keep Mn.b from C's Metal3 over the rail
Y_TURN = 5.0                      # the stem's step, between B's fork stack and B0's run
X_STEM = 1.92

# CHALLENGE LINES
# In a stage's lower half, C runs along the VDD rail on Metal3 to the left
# line and down it to the bottom edge, and C_N crosses the B strap on Metal3
# to the right line and down it. The upper half is the same turned, so C also
# reaches the top edge on the right line and C_N on the left one.
X_LINE = 0.24                     # Metal2 line, from each stage side
Y_CHAL_N = 2.94                   # C_N's Metal3 run in the lower half

# EDGE PADS
# The lines sit half a pitch off the tech LEF's 0.48 um Metal2 grid, and the
# 4.32 um stage pitch follows no 0.42 um grid, which ORFS sets for Metal2 and
# Metal4 on ihp-sg13g2. Every pin therefore ends at the edge in a pad 0.48 um
# wide, which a track of either grid crosses wherever the slice is placed. The
# challenge pads turn away from the neighbouring line.
PAD_WIDTH = 0.48
PAD_HEIGHT = 0.30                 # Mn.d at this width


def stack(canvas, x, y, side=-1):
    """Metal2 strap up to Metal4, with a Metal3 pad stretched to one side (-1 left, 1 right) for Mn.d."""
    canvas.via2(x, y)
    canvas.via3(x, y)
    drc = canvas.drc
    m = drc["m2_width"] / 2
    height = drc["v1_size"] + 2 * drc["m2_v1_endcap"]
    width = math.ceil(drc["m2_area"] / height / canvas.rules.grid - 1e-9) * canvas.rules.grid
    near, far = sorted((x - side * m, x - side * m + side * width))
    canvas.rect("Metal3", near, y - height / 2, far, y + height / 2)


def race_wire(canvas, x, stub=0.0, side=-1):
    """Rail A's wire from the stage at x to the cell at x + STAGE, with its stub.

    side turns the stacks' Metal3 pads: rail B's frame is mirrored, not turned,
    so its pads are turned back to stand where the stage's turn puts A's.
    """
    m = canvas.drc["m2_width"] / 2
    start, jog, end = x + X_STRAP, x + STAGE + X_JOG, x + STAGE + X_STRAP
    stack(canvas, start, Y_OUT, side)
    canvas.rect("Metal4", start - m, Y_OUT, start + m, Y_RUN + m)
    canvas.rect("Metal4", start - m, Y_RUN - m, jog + m, Y_RUN + m)
    canvas.rect("Metal4", jog - m, Y_RUN - m - stub, jog + m, Y_IN + m)
    canvas.rect("Metal4", jog - m, Y_IN - m, end + m, Y_IN + m)
    stack(canvas, end, Y_IN, side)


def fork_branch(canvas):
    """A's half of the launch fork, from A's strap to the stage centre, lower-half frame."""
    m = canvas.drc["m2_width"] / 2
    rail = canvas.rules.row_height()
    y = rail - FORK_DROP
    stack(canvas, X_STRAP, y)
    canvas.rect("Metal4", X_STRAP - m, y, X_STRAP + m, rail + m)
    canvas.rect("Metal4", X_STRAP - m, rail - m, STAGE / 2 + m, rail + m)


def launch_stem(canvas, height):
    """From the fork's centre to the top edge."""
    m = canvas.drc["m2_width"] / 2
    centre, rail = STAGE / 2, canvas.rules.row_height()
    canvas.rect("Metal4", centre - m, rail, centre + m, Y_TURN + m)
    canvas.rect("Metal4", X_STEM - m, Y_TURN - m, centre + m, Y_TURN + m)
    canvas.rect("Metal4", X_STEM - m, Y_TURN - m, X_STEM + m, height)
    canvas.rect("Metal4", X_STEM - PAD_WIDTH / 2, height - PAD_HEIGHT, X_STEM + PAD_WIDTH / 2, height)


def challenge_lines(canvas):
    """C and C_N of one stage, lower-half frame."""
    m = canvas.drc["m2_width"] / 2
    rail = canvas.rules.row_height()
    left, right = X_LINE, STAGE - X_LINE

    # C
    canvas.rect("Metal3", left - m, rail - m, right + m, rail + m)
    canvas.via2(left, rail)
    canvas.rect("Metal2", left - m, 0.0, left + m, rail)
    canvas.rect("Metal2", left - m, 0.0, left - m + PAD_WIDTH, PAD_HEIGHT)

    # C_N
    canvas.via2(pufsw.X_CHAL_VIA_R, Y_CHAL_N)
    canvas.rect("Metal3", pufsw.X_CHAL_VIA_R - m, Y_CHAL_N - m, right + m, Y_CHAL_N + m)
    canvas.via2(right, Y_CHAL_N)
    canvas.rect("Metal2", right - m, 0.0, right + m, Y_CHAL_N)
    canvas.rect("Metal2", right + m - PAD_WIDTH, 0.0, right + m, PAD_HEIGHT)


def arbiter_output(canvas):
    """QB from its Metal1 line down to the bottom edge, arbiter lower-half frame."""
    drc = canvas.drc
    side = drc["v1_size"] / 2 + drc["v1_m1_enc"]
    end = drc["v1_size"] / 2 + drc["v1_m1_endcap"]
    m2 = drc["m2_width"] / 2
    bottom = arb.Y_NCONT - drc["cnt_size"] / 2 - drc["m1_endcap"]
    y = bottom + end
    canvas.rect("Metal1", arb.X_OUT - side, bottom, arb.X_OUT + side, y + end)
    canvas.via1(arb.X_OUT, y)
    canvas.rect("Metal2", arb.X_OUT - m2, 0.0, arb.X_OUT + m2, y)
    canvas.rect("Metal2", arb.X_OUT - PAD_WIDTH / 2, 0.0, arb.X_OUT + PAD_WIDTH / 2, PAD_HEIGHT)


def parts(layout, rules):
    """The stage and the arbiter drawn by their own draw functions: {name: cell index}."""
    found = {}
    for name, module in (("osm_pufsw_2", pufsw), ("osm_arb_2", arb)):
        cell = layout.create_cell(name)
        module.draw(layout, cell, rules)
        found[name] = cell.cell_index()
    return found


def turned(canvas, x, turn_width):
    """Upper-half frame of the cell at x, whose halves turn about x + turn_width / 2."""
    return canvas.moved(db.Trans(db.Trans.R180, nm(x + turn_width), nm(2 * canvas.rules.row_height())))


def mirrored(canvas):
    """Rail B's frame: rail A's mirrored about the VDD rail and moved B_SHIFT to the right."""
    return canvas.moved(db.Trans(db.Trans.M0, nm(B_SHIFT), nm(2 * canvas.rules.row_height())))


def stub(rail, position):
    found, length = STUBS.get(position, (None, 0.0))
    return length if found == rail else 0.0


def draw(layout, cell, rules, cells=None):
    cells = cells or parts(layout, rules)
    height = 2 * rules.row_height()
    canvas = Canvas(layout, cell, rules)

    # PLACEMENT
    for k in range(STAGES):
        cell.insert(db.CellInstArray(cells["osm_pufsw_2"], db.Trans(nm(k * STAGE), 0)))
    cell.insert(db.CellInstArray(cells["osm_arb_2"], db.Trans(nm(ARBITER_X), 0)))
    boundary(canvas, WIDTH, 2)

    # LAUNCH FORK
    fork_branch(canvas)
    fork_branch(turned(canvas, 0.0, STAGE))
    launch_stem(canvas, height)

    # RACE WIRES
    for rail, frame, side in (("A", canvas, -1), ("B", mirrored(canvas), 1)):
        for k in range(STAGES):
            race_wire(frame, k * STAGE, stub(rail, k), side)

    # CHALLENGE LINES
    for k in range(STAGES):
        x = k * STAGE
        challenge_lines(canvas.moved(db.Trans(nm(x), 0)))
        challenge_lines(turned(canvas, x, STAGE))

    # ARBITER OUTPUTS, QB to the bottom edge and Q to the top
    arbiter_output(canvas.moved(db.Trans(nm(ARBITER_X), 0)))
    arbiter_output(turned(canvas, ARBITER_X, arb.TURN_X))

    merge(layout, cell)

    # PORTS
    stage_spots = pufsw.spots()
    pin(canvas, "L", *stage_spots["straight"])
    for k in range(STAGES):
        frame = canvas.moved(db.Trans(nm(k * STAGE), 0))
        pin(frame, f"C{k}", *stage_spots["far_chal"])
        pin(frame, f"C{k}_N", *stage_spots["near_chal"])
    arbiter = canvas.moved(db.Trans(nm(ARBITER_X), 0))
    pin(arbiter, "QB", *arb.spots()["out"])
    pin(turned(canvas, ARBITER_X, arb.TURN_X), "Q", *arb.spots()["out"])
    pin(canvas, "VDD", 0.6, height / 2)
    pin(canvas, "VSS", 0.6, 0.0)
    pin(canvas, "VSS", 0.6, height)
    return WIDTH, height
