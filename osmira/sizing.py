from dataclasses import dataclass

# LINEAR SIZING
# Widths in um at L = 0.13 um stand for gate capacitance. Provisional until the
# sizing study; doc/sizing.rst gives the run behind each value.
REFERENCE_HEIGHT = 2
TREE_WIDTH = 0.90                 # two-high reference tree device
PD_TO_DRIVE = 0.90 / 1.35         # Wpd / Cdrive
DRIVE_TO_LOAD = 1.35 / 2.55       # Cdrive / (Cload + Cfeedback + Wkeeper)
FEEDBACK_TO_PRECHARGE = 0.60 / 0.50   # Cfeedback / Wprecharge
PRECHARGE_TO_DRIVE = 0.50 / 1.35  # Wprecharge / Cdrive

DRIVE_P_SHARE = 2 / 3             # PMOS part of Cdrive, the racing edge rises
FEEDBACK_P_SHARE = 1 / 2
KEEPER_WIDTH = 0.15
KEEPER_LENGTH = 0.25
LENGTH = 0.13

# HOLD BOUND
HOLD_FRACTION = 0.3               # held node at most this share of VDD
HOLD_PROCESSES = ("tt", "ss", "ff", "sf", "fs")
HOLD_TEMPS = (-40, 125)
CORNER_VDD = {"tt": 1.20, "ss": 1.08, "ff": 1.32, "sf": 1.08, "fs": 1.08}
SENSOR_VDD = 0.99

GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def tree_width(height):
    """Tree device width for a tree `height` devices high."""
    if not isinstance(height, int) or height < 1:
        raise ValueError(f"tree height {height!r} is not a whole number of devices")
    return snap(TREE_WIDTH * height / REFERENCE_HEIGHT)


@dataclass(frozen=True)
class Stage:
    height: int
    tree: float
    drive_n: float
    drive_p: float
    precharge: float
    feedback_n: float
    feedback_p: float
    keeper: float
    keeper_length: float
    load: float                    # gate width each output must see

    @property
    def drive(self):
        return self.drive_n + self.drive_p

    @property
    def feedback(self):
        return self.feedback_n + self.feedback_p


def stage(height=REFERENCE_HEIGHT):
    """Device widths of one SRCMOS rail with a tree `height` devices high.

    The four ratios are held on the reference tree width, and the n/2 factor
    widens only the tree, so every stage has the same drive, precharge and load.
    """
    drive = TREE_WIDTH / PD_TO_DRIVE
    precharge = PRECHARGE_TO_DRIVE * drive
    feedback = FEEDBACK_TO_PRECHARGE * precharge
    load = drive / DRIVE_TO_LOAD - feedback - KEEPER_WIDTH
    return Stage(
        height=height,
        tree=tree_width(height),
        drive_n=snap(drive * (1 - DRIVE_P_SHARE)),
        drive_p=snap(drive * DRIVE_P_SHARE),
        precharge=snap(precharge),
        feedback_n=snap(feedback * (1 - FEEDBACK_P_SHARE)),
        feedback_p=snap(feedback * FEEDBACK_P_SHARE),
        keeper=KEEPER_WIDTH,
        keeper_length=KEEPER_LENGTH,
        load=snap(load),
    )


# STATIC SWITCH
PULLUP_WIDTH = 0.50               # each pull-up PMOS, rail study way 4c (static branch)


@dataclass(frozen=True)
class Switch:
    tree: float
    pullup: float
    drive_n: float
    drive_p: float
    length: float = LENGTH


def switch(height=REFERENCE_HEIGHT):
    """Device widths of one static rail: the tree and drive of stage(height) with the branch pull-up."""
    ratioed = stage(height)
    return Switch(tree=ratioed.tree, pullup=PULLUP_WIDTH, drive_n=ratioed.drive_n, drive_p=ratioed.drive_p)


def hold_corners(sensor=False):
    """(process, temp, vdd) at which a held node must stay under HOLD_FRACTION."""
    corners = [(p, t, CORNER_VDD[p]) for p in HOLD_PROCESSES for t in HOLD_TEMPS]
    if sensor:
        corners += [(p, t, SENSOR_VDD) for p in HOLD_PROCESSES for t in HOLD_TEMPS]
    return corners


def held_fraction_ok(node_volts, vdd):
    return node_volts <= HOLD_FRACTION * vdd
