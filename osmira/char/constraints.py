from . import CONSTRAINT_SLEWS_NS, DELAY_LEVEL, DIP, SETTLED
from .decks import trial_deck
from .measure import MeasureError, crossing, read_wrdata

# SEARCH
RESOLUTION_PS = 0.5
FIRST_HALF_WIDTH_PS = 8.0
NEIGHBOUR_HALF_WIDTH_PS = 2.0
WIDENINGS = 8

# the deck places the two 50% points to a few fs, so a larger gap in the
# recorded waveform means the deck did not drive what the search asked for
SKEW_TOLERANCE_PS = 0.05


class SearchError(Exception):
    pass


def search(passes, centre, half_width, label, resolution=RESOLUTION_PS, widenings=WIDENINGS):
    """(least passing value, [(value, passed)] in the order tried), in ps.

    Larger values are the safe side. Both ends of the starting window are
    tried first, and the window doubles towards the side that both ends
    point to until its low end fails and its high end passes; then it is
    halved down to resolution and the high, passing end is returned.
    """
    tried = {}

    def trial(value):
        if value not in tried:
            tried[value] = bool(passes(value))
        return tried[value]

    low, high = centre - half_width, centre + half_width
    for count in range(widenings + 1):
        low_passes, high_passes = trial(low), trial(high)
        if low_passes and not high_passes:
            raise SearchError(f"{label}: passes at {low:.4g} ps and fails at {high:.4g} ps, so it is no constraint")
        if high_passes and not low_passes:
            break
        if count == widenings:
            state = "passes" if low_passes else "fails"
            raise SearchError(f"{label}: {state} from {low:.4g} to {high:.4g} ps after {widenings} widenings, "
                              "so no window was found")
        width = high - low
        if low_passes:
            low -= width
        else:
            high += width
    while high - low > resolution:
        middle = (low + high) / 2
        if trial(middle):
            high = middle
        else:
            low = middle
    return high, list(tried.items())


def snake(size):
    """Grid points in an order where each follows a neighbour."""
    for row in range(size):
        columns = range(size) if row % 2 == 0 else range(size - 1, -1, -1)
        for column in columns:
            yield row, column


def judge(waves, cell, constraint, corner, value_ps, label):
    """True if the cell took the race as the constraint expects at value_ps.

    The winner must end within SETTLED of the supply, and the output that
    should stand must never reach DIP of it and must end low.
    """
    vdd = corner.vdd
    pin = crossing(waves.time, waves[f"v({constraint.pin.lower()})"], DELAY_LEVEL * vdd, True, 0)
    related = crossing(waves.time, waves[f"v({constraint.related.lower()})"], DELAY_LEVEL * vdd, True, 0)
    if pin is None or related is None:
        raise MeasureError(f"{label}: {constraint.pin if pin is None else constraint.related} has no rising edge")
    driven = constraint.sign * (pin - related) * 1e12
    if abs(driven - value_ps) > SKEW_TOLERANCE_PS:
        raise MeasureError(f"{label}: the inputs are {driven:.4f} ps apart, not {value_ps:.4f} ps")
    winner, standing = waves[f"v({constraint.wins.lower()})"], waves[f"v({constraint.stands.lower()})"]
    return (winner[-1] >= (1 - SETTLED) * vdd and max(standing) < DIP * vdd
            and standing[-1] <= SETTLED * vdd)


def trial_names(cell, constraint):
    return [f"v({pin.lower()})" for pin in (constraint.pin, constraint.related, *cell.outputs)]


def constraint_table(cell, ports, constraint, corner, netlist_name, folder, run):
    """3 by 3 values in seconds, [pin slew][related slew], and the search log.

    run(path) runs a written deck. Each point's search starts around the
    result of the point before it in snake order, its grid neighbour.
    """
    slews = CONSTRAINT_SLEWS_NS
    values = [[None] * len(slews) for _ in slews]
    log = []
    previous = None
    for row, column in snake(len(slews)):
        stem = f"{constraint.kind}.{corner.name}.p{row}{column}"
        label = (f"{cell.name} {constraint.kind} {corner.name}, {constraint.pin} slew {slews[row]} ns, "
                 f"{constraint.related} slew {slews[column]} ns")
        count = 0

        def passes(value_ps):
            nonlocal count
            count += 1
            name = f"{stem}.t{count}"
            data = folder / f"{name}.txt"
            path = folder / f"{name}.sp"
            path.write_text(trial_deck(cell, ports, constraint, corner, netlist_name, slews[row], slews[column],
                                       value_ps, data.name))
            run(path)
            try:
                text = data.read_text()
            except OSError:
                raise MeasureError(f"{label}: no waveform from {path.name}") from None
            # the deck stays to be run again; its waveform is large and read once
            data.unlink()
            return judge(read_wrdata(text, trial_names(cell, constraint), f"{label}, {path.name}"),
                         cell, constraint, corner, value_ps, f"{label}, {path.name}")

        if previous is None:
            centre, half_width = 0.0, FIRST_HALF_WIDTH_PS
        else:
            centre, half_width = previous, NEIGHBOUR_HALF_WIDTH_PS
        value, tried = search(passes, centre, half_width, label)
        values[row][column] = value * 1e-12
        previous = value
        log.append(f"{stem} {value:.4f} ps from " + ", ".join(
            f"{trial:.4f} {'pass' if passed else 'fail'}" for trial, passed in tried))
    return values, log
