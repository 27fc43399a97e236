from .. import sizing
from . import NMOS, PMOS, Circuit

PORTS = ["A", "B", "Q", "QB", "VDD", "VSS"]
INPUTS = ["A", "B"]
OUTPUTS = ["Q", "QB"]

# Each half holds one NAND of the latch and the filter of the other side's
# output, whose PMOS source is this half's node: N_A low means A won, and Q
# (upper half) rises from N_A through a PMOS gated by N_B.
HALVES = {"A": ("B", "QB"), "B": ("A", "Q")}


def half(circuit, side, switch):
    other, out = HALVES[side]
    node, far = f"N_{side}", f"N_{other}"
    add = circuit.add

    # NAND, two fingers, so the input sees a switch stage's data load
    for finger in (1, 2):
        foot = f"M{finger}_{side}"
        add(f"{side}_NI{finger}", NMOS, foot, side, "VSS", switch.tree)
        add(f"{side}_NX{finger}", NMOS, node, far, foot, switch.tree)
        add(f"{side}_PI{finger}", PMOS, node, side, "VDD", switch.pullup)
        add(f"{side}_PX{finger}", PMOS, node, far, "VDD", switch.pullup)

    # FILTER: the other output rises from this node once the far node is low
    add(f"{side}_FN", NMOS, out, far, "VSS", switch.drive_n)
    add(f"{side}_FP", PMOS, out, far, node, switch.drive_p)


def osm_arb_2(switch=None):
    switch = switch or sizing.switch(2)
    circuit = Circuit("osm_arb_2", list(PORTS), probes=["N_A", "N_B"])
    for side in HALVES:
        half(circuit, side, switch)
    return circuit
