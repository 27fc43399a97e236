import importlib.util

import pytest

from osmira import ROOT
from osmira.char import measure

spec = importlib.util.spec_from_file_location("challenge_hazard", ROOT / "benches" / "challenge_hazard.py")
hazard = importlib.util.module_from_spec(spec)
spec.loader.exec_module(hazard)

VDD = 1.2


def waves(points):
    rows = ["time v(y_a)"] + [f"{t:.6e} {v:.6e}" for t, v in points]
    return measure.read_wrdata("\n".join(rows) + "\n", ["v(y_a)"], "case")


def test_deepest_by_hand():
    found = waves([(0, VDD), (1e-9, VDD), (1.5e-9, 0.3 * VDD), (2e-9, VDD), (3e-9, VDD)])
    assert hazard.deepest(found, "v(y_a)", VDD, 0, 3e-9) == pytest.approx(0.7)


def test_deepest_ignores_what_is_outside_the_window():
    found = waves([(0, VDD), (1e-9, VDD), (1.5e-9, 0.3 * VDD), (2e-9, VDD), (3e-9, VDD)])
    assert hazard.deepest(found, "v(y_a)", VDD, 2e-9, 3e-9) == pytest.approx(0.0)


def test_output_that_does_not_start_high_fails():
    found = waves([(0, 0.5 * VDD), (1e-9, VDD), (3e-9, VDD)])
    with pytest.raises(measure.MeasureError):
        hazard.deepest(found, "v(y_a)", VDD, 0, 3e-9)
