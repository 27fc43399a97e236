import importlib.util

import pytest

from osmira import ROOT, spice

CASES = ROOT / "tests" / "cases" / "pufsw_balance"


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


balance = load("pufsw_balance")
chain = load("pufsw_chain")

# IMBALANCE
# Extra load on Y_A slows rail A at both challenges, and extra load on the
# straight branch of rail A (between its data and challenge devices) slows
# rail A at C = 0 only, so all four delays and all four skews differ.
RAIL_LOAD = "0.1f"
BRANCH_LOAD = "0.5f"


def case(name):
    return (CASES / f"{name}.out").read_text()


# PARSING

def test_read_good():
    figures = balance.read(case("good"), "good")
    assert figures["delay_a_c0_ps"] == 84.7539
    assert figures["delay_b_c1_ps"] == 84.7552
    assert figures["paths_a_ps"] == 0.00128
    assert figures["worst_skew_ps"] == 0.00128
    assert figures["return_paths_b_ps"] == 0.00556
    assert balance.worst(figures) == ("paths_a_ps", 0.00128)


@pytest.mark.parametrize("name, component, value", [
    ("worst_first", "rails_c0_ps", 0.0412),
    ("worst_last", "paths_b_ps", 0.0377),
])
def test_worst_in_both_orders(name, component, value):
    assert balance.worst(balance.read(case(name), name)) == (component, value)


def test_just_past_the_limit():
    _, limit = balance.limits()
    assert limit == 0.1
    assert balance.over(balance.read(case("past_limit"), "past"), limit) == ["paths_a_ps"]
    assert balance.over(balance.read(case("at_limit"), "at"), limit) == []


@pytest.mark.parametrize("name", [
    "missing", "garbled", "nan", "blank", "twice", "empty", "negative", "negative_delay", "not_largest",
])
def test_bad_output_fails(name):
    with pytest.raises(spice.SpiceError):
        balance.read(case(name), name)


# DECK

def test_deck_keeps_its_title_and_one_thread(tmp_path):
    text = balance.deck(tmp_path / "cell.spice", "slow", "* extra")
    lines = text.splitlines()
    assert lines[0] == balance.DECK.read_text().splitlines()[0]
    assert lines[1] == ".lib cornerMOSlv.lib mos_ss"
    assert ".param vdd=1.08" in lines and ".temp 125" in lines
    assert lines.index("* extra") < lines.index(".control")
    assert "set num_threads=1" in lines


def test_unknown_corner(tmp_path):
    with pytest.raises(spice.SpiceError):
        balance.deck(tmp_path / "cell.spice", "nokit")


def test_missing_netlist(tmp_path):
    with pytest.raises(spice.SpiceError):
        balance.run(tmp_path / "none.spice", "typ")


def test_stuck_output_fails(netlist):
    # Y_A held near ground never crosses half VDD, so its measures fail
    with pytest.raises(spice.SpiceError):
        balance.run(netlist, "typ", "rstuck ya 0 10")


def test_deck_picks_the_last_component(netlist):
    # the straight branch of rail B loaded and Y_A a little, so paths_b leads
    figures = balance.run(netlist, "typ", f"crail ya 0 {RAIL_LOAD}\ncbranch xdut.s1_b 0 {BRANCH_LOAD}")
    assert balance.worst(figures)[0] == "paths_b_ps"
    assert figures["worst_skew_ps"] == figures["paths_b_ps"]
    assert figures["paths_b_ps"] > figures["rails_c0_ps"] + 0.2


# SECOND SIMULATIONS

def test_rising_skews_against_the_chain_study(netlist):
    # pufsw_chain's one-stage deck, given the same next stage and wires, and
    # ours, given the chain's 2 fF, hold the same circuit, so each delay must
    # agree and every skew must be the difference of the chain's arrivals.
    corners, _ = balance.limits()
    vdd = corners["typ"][1]
    ours = balance.run(netlist, "typ", "\n".join([
        f"cchaina ya 0 {chain.LOAD_F}",
        f"cchainb yb 0 {chain.LOAD_F}",
        f"crail ya 0 {RAIL_LOAD}",
        f"cbranch xdut.s1_a 0 {BRANCH_LOAD}",
    ]))
    theirs = "\n".join([
        "vcnext cnext 0 0",
        f"vcnnext cnnext 0 {vdd}",
        "xnext a1 b1 cnext cnnext za zb vdd vss osm_pufsw_2",
        "cwirea a1 0 0.8f",
        "cwireb b1 0 0.8f",
        "cwireza za 0 0.8f",
        "cwirezb zb 0 0.8f",
        f"crail a1 0 {RAIL_LOAD}",
        f"cbranch x0.s1_a 0 {BRANCH_LOAD}",
    ])
    a_c0, b_c0 = chain.run(netlist, "typ", 0, 1, theirs)
    a_c1, b_c1 = chain.run(netlist, "typ", 1, 1, theirs)

    assert ours["delay_a_c0_ps"] == pytest.approx(a_c0, abs=0.02)
    assert ours["delay_b_c0_ps"] == pytest.approx(b_c0, abs=0.02)
    assert ours["delay_a_c1_ps"] == pytest.approx(a_c1, abs=0.02)
    assert ours["delay_b_c1_ps"] == pytest.approx(b_c1, abs=0.02)
    assert ours["rails_c0_ps"] == pytest.approx(a_c0 - b_c0, abs=0.02)
    assert ours["rails_c1_ps"] == pytest.approx(a_c1 - b_c1, abs=0.02)
    assert ours["paths_a_ps"] == pytest.approx(a_c0 - a_c1, abs=0.02)
    assert ours["paths_b_ps"] == pytest.approx(abs(b_c0 - b_c1), abs=0.02)
    assert ours["worst_skew_ps"] == ours["rails_c0_ps"]

    # the imbalance must be well clear of the tolerance for this to mean anything
    assert a_c1 - b_c1 > 0.2 and a_c0 - a_c1 > 0.2


def test_return_skew_against_absolute_crossings(netlist):
    # The case deck is the same circuit at C = 0 and reads each crossing on
    # its own, where the bench times Y from the launch in one measure.
    extra = f"crail ya 0 {RAIL_LOAD}\ncbranch xdut.s1_a 0 {BRANCH_LOAD}"
    ours = balance.run(netlist, "typ", extra)
    text = balance.deck(netlist, "typ", extra, (CASES / "return.sp").read_text())
    check = spice.figures(spice.run(text, "pufsw_return"), ["check_return_a_ps", "check_return_b_ps"], "return")

    assert ours["return_a_c0_ps"] == pytest.approx(check["check_return_a_ps"], abs=0.02)
    assert ours["return_b_c0_ps"] == pytest.approx(check["check_return_b_ps"], abs=0.02)
    assert ours["return_rails_c0_ps"] == pytest.approx(
        abs(check["check_return_a_ps"] - check["check_return_b_ps"]), abs=0.02)
    assert abs(check["check_return_a_ps"] - check["check_return_b_ps"]) > 0.2
