from .. import sizing
from . import NMOS, PMOS, Circuit

PORTS = ["A", "B", "C", "C_N", "Y_A", "Y_B", "VDD", "VSS"]
INPUTS = ["A", "B", "C", "C_N"]
OUTPUTS = ["Y_A", "Y_B"]

# Each rail's node falls through (C_N & straight input) | (C & crossed input).
# The data input sits next to VSS in both branches, so the racing edge always
# enters at the foot of its stack and the challenge device is already on.
RAILS = {"A": ("A", "B"), "B": ("B", "A")}


def rail(circuit, side, stage, challenge="C"):
    straight, crossed = RAILS[side]
    node, out, fb = f"N_{side}", f"Y_{side}", f"F_{side}"
    add = circuit.add

    # TREE
    add(f"{side}_D1", NMOS, f"S1_{side}", straight, "VSS", stage.tree)
    add(f"{side}_C1", NMOS, node, f"{challenge}_N", f"S1_{side}", stage.tree)
    add(f"{side}_C2", NMOS, node, challenge, f"S2_{side}", stage.tree)
    add(f"{side}_D2", NMOS, f"S2_{side}", crossed, "VSS", stage.tree)

    # PRECHARGE AND KEEPER
    add(f"{side}_PRE", PMOS, node, fb, "VDD", stage.precharge)
    add(f"{side}_KEEP", PMOS, node, out, "VDD", stage.keeper, stage.keeper_length)

    # DRIVE AND FEEDBACK
    add(f"{side}_DRN", NMOS, out, node, "VSS", stage.drive_n)
    add(f"{side}_DRP", PMOS, out, node, "VDD", stage.drive_p)
    add(f"{side}_FBN", NMOS, fb, out, "VSS", stage.feedback_n)
    add(f"{side}_FBP", PMOS, fb, out, "VDD", stage.feedback_p)

    # END DUMMIES, tied off, one at each end of each device row
    add(f"{side}_XN1", NMOS, fb, "VSS", "VSS", stage.feedback_n)
    add(f"{side}_XN2", NMOS, out, "VSS", "VSS", stage.drive_n)
    add(f"{side}_XP1", PMOS, fb, "VDD", "VDD", stage.feedback_p)
    add(f"{side}_XP2", PMOS, out, "VDD", "VDD", stage.drive_p)


def ports(challenge="C"):
    rename = {"C": challenge, "C_N": f"{challenge}_N"}
    return [rename.get(port, port) for port in PORTS]


def osm_pufsw_2(stage=None, challenge="C"):
    stage = stage or sizing.stage(2)
    circuit = Circuit("osm_pufsw_2", ports(challenge), probes=["N_A", "N_B"])
    for side in RAILS:
        rail(circuit, side, stage, challenge)
    return circuit
