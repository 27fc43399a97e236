from dataclasses import dataclass, field, replace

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

# CONSTRAINT GRID
# 3 by 3 (architecture review, finding 9): the ends and the middle of the
# slew grid, at the lightest load
CONSTRAINT_SLEWS_NS = (SLEWS_NS[0], SLEWS_NS[2], SLEWS_NS[4])
CONSTRAINT_LOAD_PF = LOADS_PF[0]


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
    kind: str = "combinational"   # Liberty timing_type

    @property
    def edges(self):
        """Output edges the arc has, 1 rising and 0 falling."""
        if self.kind == "clear":
            return (0,)
        if self.kind == "preset":
            return (1,)
        if self.kind in ("rising_edge", "falling_edge"):
            related_rises = self.kind == "rising_edge"
            return (int(related_rises == (self.sense == "positive_unate")),)
        return (1, 0)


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
    start: tuple = ()          # (inner node, level) pairs that set a stored state before the first edge
    measured: tuple = (0, 1)   # windows whose edges give the arcs; every output stands in the others
    settled: bool = False      # one window from the operating point, which gives timing only

    @property
    def switching(self):
        return sorted({arc.output for arc in self.arcs})


def settled(case):
    """The case run the other way round, for its second edge alone.

    In the case's own deck the second edge follows a window at the other
    level, and a stack node that floats at the first level keeps the charge
    that the window gave it. From the operating point the node has leaked to
    where it settles, which can make the same edge slower.
    """
    return replace(case, name=f"{case.name}_settled", toggled=case.inverse, inverse=case.toggled,
                   energy=(), quiet="", measured=(0,), settled=True)


def runs(cell):
    """The cell's cases, and the settled run of each case that is timed on both
    edges from an operating point of its inputs alone."""
    return cell.cases + tuple(settled(case) for case in cell.cases
                              if case.arcs and case.measured == (0, 1) and not case.start)


@dataclass(frozen=True)
class Constraint:
    """Least time by which pin must rise before (setup) or after (hold) related rises."""

    pin: str
    related: str
    kind: str                  # setup_rising or hold_rising
    wins: str                  # output that ends high when the constraint is met
    stands: str                # output that stays low meanwhile

    @property
    def sign(self):
        """Offset of pin's edge from related's for a constraint value of +1."""
        return -1 if self.kind.startswith("setup") else 1


@dataclass(frozen=True)
class CellSpec:
    name: str
    inputs: tuple
    outputs: tuple
    functions: dict
    cases: tuple
    states: tuple              # legal input vectors (with stored outputs in a latch), for leakage
    area: float = 0.0
    latch: dict = field(default_factory=dict)        # Liberty latch group: enable, data_in, clear
    clocks: tuple = ()         # pins Liberty marks as clock
    constraints: tuple = ()
    stored: dict = field(default_factory=dict)       # output: {inner node: level} that holds it high
    complements: tuple = ()    # pins left out of when conditions, each the complement of another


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


# inner nodes of osm_arb_2: N_A low means A won
ARB_STORED = {"Q": {"N_A": 0, "N_B": 1}, "QB": {"N_A": 1, "N_B": 0}}


def _arb_cases():
    # The latch is transparent only while B is low. A falling with B high is the
    # clear, which is slower and has its own arc.
    transparent = Arc("Q", "A", "positive_unate", "!B")
    cleared = Arc("Q", "A", "positive_unate", kind="clear")
    opened = Arc("Q", "B", "negative_unate", kind="falling_edge")
    follows = Arc("QB", "B", "positive_unate")
    handed = Arc("QB", "A", "negative_unate", kind="preset")
    return (
        Case("A_b0", ("A",), (), {"B": 0}, (transparent,), (("Q", "A"),)),
        Case("B_a0", ("B",), (), {"A": 0}, (follows,), (("QB", "B"),)),
        # the other input won and holds, so nothing moves
        Case("A_b1", ("A",), (), {"B": 1}, quiet="B&QB", measured=()),
        Case("B_a1", ("B",), (), {"A": 1}, quiet="A&Q", measured=()),
        # B falls after it won, so the latch opens to A, and rises again after A won
        Case("B_a1_won", (), ("B",), {"A": 1}, (opened, follows), (("Q", "B"), ("QB", "B")),
             start=tuple(ARB_STORED["QB"].items()), measured=(0,)),
        # A falls after it won, which clears Q and hands QB to B, and rises again after B won
        Case("A_b1_won", (), ("A",), {"B": 1}, (cleared, handed), (("Q", "A"), ("QB", "A")),
             start=tuple(ARB_STORED["Q"].items()), measured=(0,)),
    )


# both inputs high hold either winner
ARB_STATES = (
    {"A": 0, "B": 0, "Q": 0, "QB": 0},
    {"A": 1, "B": 0, "Q": 1, "QB": 0},
    {"A": 0, "B": 1, "Q": 0, "QB": 1},
    {"A": 1, "B": 1, "Q": 1, "QB": 0},
    {"A": 1, "B": 1, "Q": 0, "QB": 1},
)


CELLS = {
    "osm_pufsw_2": CellSpec(
        "osm_pufsw_2", ("A", "B", "C", "C_N"), ("Y_A", "Y_B"),
        {"Y_A": "(A&C_N)|(B&C)", "Y_B": "(B&C_N)|(A&C)"},
        _pufsw_cases(), _pufsw_states(), complements=("C_N",)),
    "osm_arb_2": CellSpec(
        "osm_arb_2", ("A", "B"), ("Q", "QB"),
        {"Q": "IQ", "QB": "B & !IQ"},
        _arb_cases(), ARB_STATES,
        latch={"clear": "!A", "data_in": "A", "enable": "!B"}, clocks=("B",),
        constraints=(Constraint("A", "B", "setup_rising", "Q", "QB"), Constraint("A", "B", "hold_rising", "QB", "Q")),
        stored=ARB_STORED),
}
