from collections import defaultdict

from . import DELAY_LEVEL, LOADS_PF, SLEWS_NS, runs
from .decks import points
from .measure import MeasureError, charge, crossing, dip, edge, energy, read_wrdata, slowest


def probe_names(cell, case):
    names = [f"v({pin.lower()})" for pin in (*case.toggled, *case.inverse, *cell.outputs)]
    return names + ["i(vvdd)"] + [f"i(v{pin.lower()})" for pin in (*case.toggled, *case.inverse)]


def measure_point(cell, case, corner, point, text):
    """{"timing": {(arc, edge): (delay s, slew s)}, "energy": {(pin, related, when, edge): J},
    "charge": {(pin, edge): C}, "dip": {(output, edge): share of the supply}}."""
    index, slew, load, start, window = point
    label = f"{case.name} {corner.name} point {index}"
    waves = read_wrdata(text, probe_names(cell, case), label)
    vdd = corner.vdd
    start, window, load = start * 1e-9, window * 1e-9, load * 1e-12
    found = {"timing": {}, "energy": {}, "charge": {}, "dip": {}}
    windows = ((0, start, start + window), (1, start + window, start + 2 * window))
    for number, low, high in windows[:1] if case.settled else windows:
        toggled_rises = number == 0
        outputs = {}
        for arc in case.arcs if number in case.measured else ():
            related_rises = toggled_rises if arc.related in case.toggled else not toggled_rises
            rising = related_rises == (arc.sense == "positive_unate")
            # delay from the input as recorded, not as the deck meant to drive it
            reference = crossing(waves.time, waves[f"v({arc.related.lower()})"], DELAY_LEVEL * vdd, related_rises, low, high)
            if reference is None:
                raise MeasureError(f"{label}: {arc.related} has no {'rising' if related_rises else 'falling'} edge")
            outputs[arc.output] = rising
            found["timing"][arc, int(rising)] = edge(
                waves, f"v({arc.output.lower()})", vdd, rising, low, high, reference, label)
        drawn = energy(waves, "i(vvdd)", vdd, low, high) - len(outputs) * load * vdd * vdd / 2
        sharing = [(output, related) for output, related in case.energy if output in outputs]
        for output, related in sharing:
            found["energy"][output, related, "", int(outputs[output])] = drawn / len(sharing)
        for pin in cell.outputs:
            if pin not in outputs:
                found["dip"][pin, int(toggled_rises)] = dip(waves, f"v({pin.lower()})", vdd, low, high, label)
        if case.quiet and not outputs:
            for pin in case.toggled:
                found["energy"][pin, None, case.quiet, int(toggled_rises)] = drawn
        for pin in () if case.settled else (*case.toggled, *case.inverse):
            rises = toggled_rises if pin in case.toggled else not toggled_rises
            found["charge"][pin, int(rises)] = abs(charge(waves, f"i(v{pin.lower()})", low, high))
    return found


def collect(cell, corner, measured):
    """Liberty tables from {case name: [per-point dicts in grid order]}.

    Delay and slew take the slowest side state and history at each point,
    energy the mean of the side states, pin capacitance the mean at the
    lightest load and the two fastest slews.
    """
    grid = points(corner)
    tables_dip = {}
    timing = defaultdict(lambda: defaultdict(list))
    power = defaultdict(lambda: defaultdict(list))
    charges = defaultdict(list)
    for case in runs(cell):
        rows = measured.get(case.name)
        if rows is None or len(rows) != len(grid):
            raise MeasureError(f"{case.name} {corner.name}: {0 if rows is None else len(rows)} points, not {len(grid)}")
        for point, row in zip(grid, rows):
            index, slew, load = point[:3]
            for (arc, rising), pair in row["timing"].items():
                timing[arc, rising][index].append(pair)
            for key, joules in row["energy"].items():
                power[key][index].append(joules)
            for (pin, _), share in row["dip"].items():
                if share > tables_dip.get(pin, (0, ""))[0]:
                    tables_dip[pin] = (share, f"{case.name} {corner.name} slew {slew} ns load {load * 1e3:g} fF")
            if load == LOADS_PF[0] and slew in SLEWS_NS[:2]:
                for (pin, rising), coulombs in row["charge"].items():
                    charges[pin, rising].append(coulombs / corner.vdd)
    shape = (len(SLEWS_NS), len(LOADS_PF))
    tables = {"timing": {}, "power": {}, "capacitance": {}, "dip": tables_dip}
    for (arc, rising), by_point in timing.items():
        pairs = [slowest(by_point[index]) for index in range(shape[0] * shape[1])]
        tables["timing"][arc, rising] = (_grid([p[0] for p in pairs], shape), _grid([p[1] for p in pairs], shape))
    for key, by_point in power.items():
        tables["power"][key] = _grid([sum(v) / len(v) for v in (by_point[i] for i in range(shape[0] * shape[1]))], shape)
    for pin in cell.inputs:
        rise, fall = charges.get((pin, 1)), charges.get((pin, 0))
        if not rise or not fall:
            raise MeasureError(f"{corner.name}: no charge measured on {pin}")
        tables["capacitance"][pin] = (sum(rise) / len(rise), sum(fall) / len(fall))
    for arc in {arc for case in cell.cases for arc in case.arcs}:
        for rising in arc.edges:
            if (arc, rising) not in tables["timing"]:
                raise MeasureError(f"{corner.name}: {arc.related} to {arc.output} has no {'rise' if rising else 'fall'}")
    return tables


def _grid(values, shape):
    rows, cols = shape
    return [values[r * cols:(r + 1) * cols] for r in range(rows)]
