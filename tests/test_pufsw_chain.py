import importlib.util
import os

import pytest

from osmira import ROOT

CASES = ROOT / "tests" / "cases" / "pufsw_chain"
spec = importlib.util.spec_from_file_location("pufsw_chain", ROOT / "benches" / "pufsw_chain.py")
chain = importlib.util.module_from_spec(spec)
spec.loader.exec_module(chain)


def test_parse_good():
    assert chain.parse(0, (CASES / "good.out").read_text(), "good") == (77.159, 77.1591)


@pytest.mark.parametrize("name", ["missing", "twice", "blank", "nan", "negative"])
def test_parse_bad(name):
    with pytest.raises(chain.BenchError):
        chain.parse(0, (CASES / f"{name}.out").read_text(), name)


def test_parse_failed_run():
    with pytest.raises(chain.BenchError):
        chain.parse(1, (CASES / "good.out").read_text(), "good")


def test_worst_in_both_orders():
    small, large = {"skew_ps": 0.01}, {"skew_ps": -0.02}
    assert chain.worst([small, large]) is large
    assert chain.worst([large, small]) is large
    with pytest.raises(chain.BenchError):
        chain.worst([])


def test_missing_netlist(tmp_path):
    with pytest.raises(chain.BenchError):
        chain.sweep(tmp_path / "none.spice")


def test_balanced_stage(netlist, monkeypatch):
    monkeypatch.chdir(netlist.parent)
    arrival_a, arrival_b = chain.run(netlist.name, "typ", 0, 1)
    assert abs(arrival_a - arrival_b) < 0.01


def test_skew_against_a_load_step(netlist):
    # 0.1 fF more on Y_A alone must delay Y_A by what 0.1 fF more on both does
    # to each, so a swapped rail or a doubled figure shows.
    extra = "cextra a1 0 0.1f"
    arrival_a, arrival_b = chain.run(netlist, "typ", 0, 1, extra)
    loaded = chain.run(netlist, "typ", 0, 1, "cextra a1 0 0.1f\ncextrb b1 0 0.1f")
    plain = chain.run(netlist, "typ", 0, 1)
    step = loaded[0] - plain[0]
    assert step > 0
    assert arrival_a - arrival_b == pytest.approx(step, rel=0.1)


# SESSION NETLISTS
def test_netlists_are_the_sessions_own(netlist, arbiter):
    assert netlist.parent == arbiter.parent
    assert not netlist.parent.is_relative_to(ROOT)
    assert netlist.read_text().startswith("* osm_pufsw_2, extracted by")
    assert arbiter.read_text().startswith("* osm_arb_2, extracted by")
    assert not list((ROOT / "build" / "gds").glob(f".*.{os.getpid()}.gds"))


def test_extraction_of_an_unknown_cell_fails(extract):
    with pytest.raises(AssertionError, match="osm_nocell is not in library.cells"):
        extract("osm_nocell")
