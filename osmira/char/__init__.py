from dataclasses import dataclass, field

# GRID
# Slews are the kit's first five index points, and max_transition stops at
# 0.6408 ns. The ratioed rail fired twice past about 0.9 ns; the static one is
# clean to 1.263 ns, which the grid does not reach yet. Loads
# stop at 0.1 pF, about fifty following stages, because the drive is half a
# kit X1 output.
SLEWS_NS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408)
LOADS_PF = (0.001, 0.006, 0.0234, 0.05, 0.1)
MAX_CAPACITANCE_PF = LOADS_PF[-1]

# kit thresholds, in share of the swing
DELAY_LEVEL = 0.5
SLEW_LOW, SLEW_HIGH = 0.2, 0.8

# output within this share of its rail at the end of each edge's window
SETTLED = 0.02

# an output that should stand may move by less than this share of the supply
DIP = 0.5


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    library: str


CORNERS = {
    "typ": Corner("typ", "tt", 1.20, 25, "osmira_typ_1p20V_25C"),
    "slow": Corner("slow", "ss", 1.08, 125, "osmira_slow_1p08V_125C"),
}


@dataclass(frozen=True)
class Arc:
    output: str
    related: str
    sense: str                 # positive_unate or negative_unate
    when: str = ""


@dataclass(frozen=True)
class Case:
    """One deck: the toggled pins rise and then fall, every other input is held."""

    name: str
    toggled: tuple             # pins that rise first
    inverse: tuple             # pins that fall first, on the same edges
    held: dict = field(default_factory=dict)
    arcs: tuple = ()
    energy: tuple = ()         # (output, related) pairs that carry the edge's energy
    quiet: str = ""            # when no output switches: the when of the toggled pin's own power

    @property
    def switching(self):
        return sorted({arc.output for arc in self.arcs})


@dataclass(frozen=True)
class CellSpec:
    name: str
    inputs: tuple
    outputs: tuple
    functions: dict
    cases: tuple
    states: tuple              # legal input vectors, for leakage
    area: float = 0.0


def _pufsw_cases():
    cases = []
    for data, other in (("A", "B"), ("B", "A")):
        for challenge in (0, 1):
            output = f"Y_{data}" if challenge == 0 else f"Y_{other}"
            for side in (0, 1):
                cases.append(Case(
                    f"{data}_c{challenge}_{other.lower()}{side}", (data,), (),
                    {other: side, "C": challenge, "C_N": 1 - challenge},
                    (Arc(output, data, "positive_unate"),),
                    ((output, data),)))
    # C and C_N switch together; the selected output follows the crossed input
    for a, b in ((0, 1), (1, 0)):
        when = f"{'!' * (1 - a)}A&{'!' * (1 - b)}B"
        up_a = "positive_unate" if b else "negative_unate"
        up_b = "positive_unate" if a else "negative_unate"
        down = {"positive_unate": "negative_unate", "negative_unate": "positive_unate"}
        cases.append(Case(
            f"C_a{a}_b{b}", ("C",), ("C_N",), {"A": a, "B": b},
            (Arc("Y_A", "C", up_a, when), Arc("Y_A", "C_N", down[up_a], when),
             Arc("Y_B", "C", up_b, when), Arc("Y_B", "C_N", down[up_b], when)),
            (("Y_A", "C"), ("Y_B", "C"))))
    # with A and B low no output switches, and the energy is the pin's own;
    # C must not change while A and B are high (benches/challenge_hazard.py)
    cases.append(Case("C_a0_b0", ("C",), ("C_N",), {"A": 0, "B": 0}, quiet="!A&!B"))
    return tuple(cases)


def challenge_hazard_case():
    """C changing while A and B are high: both outputs should stand high."""
    return Case("C_a1_b1", ("C",), ("C_N",), {"A": 1, "B": 1}, quiet="A&B")


def _pufsw_states():
    return tuple({"A": a, "B": b, "C": c, "C_N": 1 - c} for c in (0, 1) for b in (0, 1) for a in (0, 1))


CELLS = {
    "osm_pufsw_2": CellSpec(
        "osm_pufsw_2", ("A", "B", "C", "C_N"), ("Y_A", "Y_B"),
        {"Y_A": "(A&C_N)|(B&C)", "Y_B": "(B&C_N)|(A&C)"},
        _pufsw_cases(), _pufsw_states()),
}
