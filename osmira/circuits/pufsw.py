from .. import sizing
from . import NMOS, PMOS, Circuit

PORTS = ["A", "B", "C", "C_N", "Y_A", "Y_B", "VDD", "VSS"]
INPUTS = ["A", "B", "C", "C_N"]
OUTPUTS = ["Y_A", "Y_B"]

# Each rail's node falls through (C_N & straight input) | (C & crossed input).
# The data input sits next to VSS in both branches, so the racing edge always
# enters at the foot of its stack and the challenge device is already on.
RAILS = {"A": ("A", "B"), "B": ("B", "A")}


def rail(circuit, side, switch, challenge="C"):
    straight, crossed = RAILS[side]
    node, out = f"N_{side}", f"Y_{side}"
    near, far = f"{challenge}_N", challenge
    add = circuit.add

    # TREE
    add(f"{side}_D1", NMOS, f"S1_{side}", straight, "VSS", switch.tree)
    add(f"{side}_C1", NMOS, node, near, f"S1_{side}", switch.tree)
    add(f"{side}_C2", NMOS, node, far, f"S2_{side}", switch.tree)
    add(f"{side}_D2", NMOS, f"S2_{side}", crossed, "VSS", switch.tree)

    # PULL-UP
    # The tree's complement in two branches, each data PMOS at VDD under the
    # challenge PMOS that selects it, so the rail is static.
    add(f"{side}_PU1D", PMOS, f"P_{side}", straight, "VDD", switch.pullup)
    add(f"{side}_PU1C", PMOS, node, far, f"P_{side}", switch.pullup)
    add(f"{side}_PU2C", PMOS, node, near, f"Q_{side}", switch.pullup)
    add(f"{side}_PU2D", PMOS, f"Q_{side}", crossed, "VDD", switch.pullup)

    # DRIVE
    add(f"{side}_DRN", NMOS, out, node, "VSS", switch.drive_n)
    add(f"{side}_DRP", PMOS, out, node, "VDD", switch.drive_p)

    # END DUMMIES, tied off, one at each end of each device row
    add(f"{side}_XN1", NMOS, "VSS", "VSS", "VSS", switch.tree)
    add(f"{side}_XN2", NMOS, out, "VSS", "VSS", switch.drive_n)
    add(f"{side}_XP1", PMOS, "VDD", "VDD", "VDD", switch.pullup)
    add(f"{side}_XP2", PMOS, out, "VDD", "VDD", switch.drive_p)


def ports(challenge="C"):
    rename = {"C": challenge, "C_N": f"{challenge}_N"}
    return [rename.get(port, port) for port in PORTS]


def osm_pufsw_2(switch=None, challenge="C"):
    switch = switch or sizing.switch(2)
    circuit = Circuit("osm_pufsw_2", ports(challenge), probes=["N_A", "N_B"])
    for side in RAILS:
        rail(circuit, side, switch, challenge)
    return circuit
