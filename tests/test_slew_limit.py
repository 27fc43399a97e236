import importlib.util

import pytest

from osmira import ROOT

spec = importlib.util.spec_from_file_location("slew_limit", ROOT / "benches" / "slew_limit.py")
slew_limit = importlib.util.module_from_spec(spec)
spec.loader.exec_module(slew_limit)


@pytest.mark.parametrize("rows", [
    [(0.8, 0.001, None), (0.9, 0.001, "glitch"), (1.0, 0.001, None)],
    [(1.0, 0.001, None), (0.9, 0.001, "glitch"), (0.8, 0.001, None)],
])
def test_limit_stops_below_the_first_failure_in_both_orders(rows):
    # 1.0 ns passes again, but the limit is below the first failing slew
    assert slew_limit.limit(rows) == 0.8


def test_limit_when_the_first_slew_fails():
    assert slew_limit.limit([(0.6, 0.001, "glitch"), (0.8, 0.001, None)]) is None


def test_limit_with_a_failing_load_at_one_slew():
    assert slew_limit.limit([(0.8, 0.001, None), (0.8, 0.1, "not settled"), (0.6, 0.1, None)]) == 0.6
