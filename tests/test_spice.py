import pytest

from osmira import spice


def test_figures_good():
    assert spice.figures("leak0 = 1.5e-10\nleak1 = 2\n", ["leak0", "leak1"]) == {"leak0": 1.5e-10, "leak1": 2.0}


@pytest.mark.parametrize("text", [
    "leak0 = 1\n",                      # leak1 missing
    "leak0 = 1\nleak1 = 2\nleak1 = 3\n",  # printed twice
    "leak0 = 1\nleak1 = nan\n",         # not finite
    "leak0 = 1\nleak1 = 2x\n",          # garbled
    "leak0 = 1\nleak1 =\n5\n",          # no value: the next line must not stand in
])
def test_figures_bad(text):
    with pytest.raises(spice.SpiceError):
        spice.figures(text, ["leak0", "leak1"])


def test_run_refuses_a_deck_without_one_thread():
    with pytest.raises(spice.SpiceError, match="num_threads"):
        spice.run("title\n.end\n")


def test_run_reports_an_ngspice_error():
    deck = "broken\nr1 a 0 {nothing}\n.control\nset num_threads=1\nop\nquit\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError):
        spice.run(deck, "broken")
