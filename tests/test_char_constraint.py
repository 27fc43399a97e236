import re

import pytest

from osmira.char import CELLS, CONSTRAINT_SLEWS_NS, CORNERS, constraints, measure
from osmira.char.constraints import RESOLUTION_PS, WIDENINGS, SearchError, search, snake
from osmira.char.decks import trial_deck, trial_times

ARB = CELLS["osm_arb_2"]
SETUP, HOLD = ARB.constraints
PORTS = "A B Q QB VDD VSS".split()
VDD = CORNERS["typ"].vdd


class Counted:
    """A pass/fail function with its boundary at edge: values from edge up pass."""

    def __init__(self, edge):
        self.edge = edge
        self.calls = []

    def __call__(self, value):
        self.calls.append(value)
        return value >= self.edge


# SEARCH

@pytest.mark.parametrize("edge", [-37.3, 41.2, 0.3, -1.9])
def test_window_outside_the_first_guess(edge):
    # -37.3 lies below the starting window of 0 +- 2 ps and 41.2 above it
    passes = Counted(edge)
    value, tried = search(passes, 0.0, 2.0, "test")
    assert passes(value)
    assert edge <= value < edge + RESOLUTION_PS


@pytest.mark.parametrize("edge", [-37.3, 41.2])
def test_both_ends_of_the_starting_window_go_first(edge):
    passes = Counted(edge)
    search(passes, 0.0, 2.0, "test")
    assert passes.calls[:2] == [-2.0, 2.0]


@pytest.mark.parametrize("edge", [-37.3, 41.2, 0.3])
def test_bisection_ends_within_half_a_picosecond(edge):
    value, tried = search(Counted(edge), 0.0, 2.0, "test")
    failed = max(trial for trial, passed in tried if not passed)
    assert failed < value and value - failed <= RESOLUTION_PS


@pytest.mark.parametrize("edge", [-37.3, 41.2])
def test_the_pass_end_is_reported(edge):
    value, tried = search(Counted(edge), 0.0, 2.0, "test")
    results = dict(tried)
    assert results[value] is True
    assert results[max(trial for trial, passed in tried if not passed)] is False


@pytest.mark.parametrize("always", [True, False])
def test_no_window_fails_with_the_point_named(always):
    passes = Counted(-1e9 if always else 1e9)
    with pytest.raises(SearchError, match="A slew 0.0186 ns.*no window"):
        search(passes, 0.0, 2.0, "A slew 0.0186 ns")
    # both first ends, then one new end a widening
    assert len(passes.calls) == 2 + WIDENINGS


def test_just_inside_the_last_widening():
    # the window is 4 ps wide and doubles WIDENINGS times towards the edge
    reach = 2.0 + 4.0 * (2 ** WIDENINGS - 1)
    value, _ = search(Counted(reach - 0.1), 0.0, 2.0, "test")
    assert value >= reach - 0.1
    with pytest.raises(SearchError):
        search(Counted(reach + 0.1), 0.0, 2.0, "test")


def test_a_window_that_passes_below_and_fails_above_is_refused():
    with pytest.raises(SearchError, match="no constraint"):
        search(lambda value: value < 0.7, 0.0, 2.0, "test")


@pytest.mark.parametrize("error", [measure.MeasureError("garbled"), OSError("missing")])
def test_a_failed_simulation_stops_the_search(error):
    def broken(value):
        raise error
    with pytest.raises(type(error)):
        search(broken, 0.0, 2.0, "test")


def test_snake_steps_to_a_neighbour():
    order = list(snake(3))
    assert sorted(order) == [(row, column) for row in range(3) for column in range(3)]
    for (row, column), (next_row, next_column) in zip(order, order[1:]):
        assert abs(row - next_row) + abs(column - next_column) == 1


# TRIAL DECK

@pytest.mark.parametrize("constraint, value", [(SETUP, 12.5), (SETUP, -30.0), (HOLD, 12.5), (HOLD, -30.0)])
def test_trial_places_the_50_percent_points(constraint, value):
    pin_start, related_start, last = trial_times(constraint, 0.0186, 0.6408, value)
    pin_middle = pin_start + 0.0186 / 0.6 / 2
    related_middle = related_start + 0.6408 / 0.6 / 2
    assert min(pin_start, related_start) >= 0.05 - 1e-12
    assert constraint.sign * (pin_middle - related_middle) * 1e3 == pytest.approx(value)


def test_trial_deck_sets_one_thread_and_the_light_load():
    text = trial_deck(ARB, PORTS, SETUP, CORNERS["slow"], "osm_arb_2.spice", 0.0186, 0.174, 3.0, "t.txt")
    assert "set num_threads=1" in text and ".lib cornerMOSlv.lib mos_ss" in text
    assert "cq q 0 1f" in text and "cqb qb 0 1f" in text
    assert "wrdata t.txt v(a) v(b) v(q) v(qb)" in text


# JUDGEMENT

def race(skew_ps, winner_end=1.0, standing_peak=0.0, names=("v(a)", "v(b)", "v(q)", "v(qb)"), setup=True):
    """A rises skew_ps before B (setup) or after it (hold), 20 ps ramps; Q wins in setup and QB in hold."""
    b_middle = 100e-12
    a_middle = b_middle - skew_ps * 1e-12 if setup else b_middle + skew_ps * 1e-12
    rows = []
    for step in range(1001):
        t = step * 0.5e-12

        def ramp(middle):
            return min(max((t - middle) / 20e-12 + 0.5, 0.0), 1.0) * VDD

        rise = min(max((t - 300e-12) / 50e-12, 0.0), 1.0) * winner_end * VDD
        bump = standing_peak * VDD * max(0.0, 1 - abs(t - 250e-12) / 20e-12)
        q, qb = (rise, bump) if setup else (bump, rise)
        rows.append((t, ramp(a_middle), ramp(b_middle), q, qb))
    text = "time " + " ".join(names) + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows) + "\n"
    return measure.read_wrdata(text, list(names), "race")


def judge(waves, value, constraint=SETUP):
    return constraints.judge(waves, ARB, constraint, CORNERS["typ"], value, "test")


@pytest.mark.parametrize("constraint, setup", [(SETUP, True), (HOLD, False)])
def test_judge_clean_race(constraint, setup):
    assert judge(race(3.0, setup=setup), 3.0, constraint)


@pytest.mark.parametrize("peak, ok", [(0.49, True), (0.51, False)])
def test_judge_standing_output_limit(peak, ok):
    assert judge(race(3.0, standing_peak=peak), 3.0) is ok


@pytest.mark.parametrize("end, ok", [(0.99, True), (0.97, False)])
def test_judge_winner_settled_limit(end, ok):
    assert judge(race(3.0, winner_end=end), 3.0) is ok


@pytest.mark.parametrize("off, ok", [(0.04, True), (0.06, False)])
def test_judge_refuses_inputs_driven_at_another_skew(off, ok):
    if ok:
        assert judge(race(3.0), 3.0 + off)
    else:
        with pytest.raises(measure.MeasureError, match="apart"):
            judge(race(3.0), 3.0 + off)


def test_judge_of_a_missing_edge_fails():
    waves = race(3.0)
    waves.columns["v(b)"] = [0.0] * len(waves.time)
    with pytest.raises(measure.MeasureError, match="no rising edge"):
        judge(waves, 3.0)


# TABLE

def fake_run(edges):
    """run(path) that answers a trial deck as a cell whose setup at (row, column) is edges[row][column]."""
    def run(path):
        text = path.read_text()
        title = text.splitlines()[0].split()
        pin_slew, related_slew, value = float(title[3]), float(title[4]), float(title[5])
        row, column = CONSTRAINT_SLEWS_NS.index(pin_slew), CONSTRAINT_SLEWS_NS.index(related_slew)
        data = re.search(r"wrdata (\S+)", text).group(1)
        won = value >= edges[row][column]
        waves = race(value, winner_end=1.0 if won else 0.0, standing_peak=0.0 if won else 1.0)
        names = ["v(a)", "v(b)", "v(q)", "v(qb)"]
        lines = ["time " + " ".join(names)]
        lines += [" ".join(f"{v:.9e}" for v in (t, *(waves[name][k] for name in names)))
                  for k, t in enumerate(waves.time)]
        (path.parent / data).write_text("\n".join(lines) + "\n")
    return run


def test_table_follows_its_neighbours(tmp_path):
    edges = [[0.2, -26.8, -30.9], [26.7, 0.3, -4.7], [30.6, 4.9, -0.1]]
    values, log = constraints.constraint_table(ARB, PORTS, SETUP, CORNERS["typ"], "n.spice", tmp_path,
                                               fake_run(edges))
    for row in range(3):
        for column in range(3):
            assert edges[row][column] <= values[row][column] * 1e12 < edges[row][column] + RESOLUTION_PS
    assert len(log) == 9 and log[0].startswith("setup_rising.typ.p00 ")
    # each waveform is read once and removed; the decks stay
    assert not list(tmp_path.glob("*.txt")) and list(tmp_path.glob("*.sp"))


def test_table_with_a_missing_waveform_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no waveform"):
        constraints.constraint_table(ARB, PORTS, SETUP, CORNERS["typ"], "n.spice", tmp_path, lambda path: None)


def test_table_with_a_garbled_waveform_fails(tmp_path):
    def garbled(path):
        data = re.search(r"wrdata (\S+)", path.read_text()).group(1)
        (path.parent / data).write_text("time v(a) v(b) v(q) v(qb)\n0 0 0 0 0\n1 0 x 0 0\n2 0 0 0 0\n")
    with pytest.raises(measure.MeasureError, match="not numeric"):
        constraints.constraint_table(ARB, PORTS, SETUP, CORNERS["typ"], "n.spice", tmp_path, garbled)
