from . import CONSTRAINT_LOAD_PF, LOADS_PF, SLEWS_NS, SLEW_HIGH, SLEW_LOW

# time step held well under the 2 ps tolerance of the arcs check, and relaxed
# on long windows where 5% of the delay is far more
FINE_STEP_PS = 1.0
STEPS_A_WINDOW = 1000

# time left after the later edge of a constraint trial for a close race to
# resolve: about 0.4 ns at typ within 0.1 ps of the balance, 1.8 times that at slow
RESOLVE_NS = 1.0


def ramp_ns(slew):
    """Full length of a straight input ramp whose 20 to 80% time is slew."""
    return slew / (SLEW_HIGH - SLEW_LOW)


def slowness(corner):
    return 1.0 if corner.process in ("tt", "ff") else 1.6


def window_ns(corner, slew, load):
    """Time given to each edge: the ramp, then the output and the feedback to settle."""
    return ramp_ns(slew) + slowness(corner) * (0.4 + 45.0 * load)


def points(corner, slews=SLEWS_NS, loads=LOADS_PF):
    """[(index, slew ns, load pF, start ns, window ns)] of the grid, slew major."""
    found = []
    for i, slew in enumerate(slews):
        for j, load in enumerate(loads):
            found.append((i * len(loads) + j, slew, load, 0.05, window_ns(corner, slew, load)))
    return found


def node(pin):
    return pin.lower()


def inner(instance, levels, vdd):
    """v(...)=... terms that put the given inner nodes of an instance at a rail."""
    return " ".join(f"v({instance}.{node(name)})={vdd * level:g}" for name, level in levels)


def _pwl(name, pin, rising_first, held_level=None):
    if held_level is not None:
        return f"v{node(pin)} {node(pin)} 0 {'{vdd}' if held_level else '0'}"
    low, high = ("0", "{vdd}") if rising_first else ("{vdd}", "0")
    return (f"v{node(pin)} {node(pin)} 0 pwl(0 {low} {{t0}} {low} {{t0+ramp}} {high} "
            f"{{t0+win}} {high} {{t0+win+ramp}} {low})")


def case_deck(cell, ports, case, corner, netlist_name, grid=None):
    """One self-contained ngspice deck: the case over the whole grid, one tran a point."""
    inputs = [port for port in ports if port in cell.inputs]
    probes = [f"v({node(pin)})" for pin in (*case.toggled, *case.inverse, *cell.outputs)]
    probes += ["i(vvdd)"] + [f"i(v{node(pin)})" for pin in (*case.toggled, *case.inverse)]
    lines = [
        f"{cell.name} {case.name} {corner.name}",
        f".lib cornerMOSlv.lib mos_{corner.process}",
        f".include {netlist_name}",
        f".temp {corner.temp}",
        f".param vdd={corner.vdd} ramp=1n t0=0.05n win=1n cload=1f",
        "vvdd vdd 0 {vdd}",
        "vvss vss 0 0",
    ]
    for pin in inputs:
        if pin in case.toggled:
            lines.append(_pwl(pin, pin, True))
        elif pin in case.inverse:
            lines.append(_pwl(pin, pin, False))
        else:
            lines.append(_pwl(pin, pin, None, case.held[pin]))
    lines.append(f"xdut {' '.join(node(port) for port in ports)} {cell.name}")
    lines += [f"c{node(pin)} {node(pin)} 0 {{cload}}" for pin in cell.outputs]
    # the stored state is held only for the initial operating point
    if case.start:
        lines.append(f".ic {inner('xdut', case.start, corner.vdd)}")
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option noinit"]
    for index, slew, load, start, window in grid or points(corner):
        step = max(FINE_STEP_PS * 1e-3, 2 * window / STEPS_A_WINDOW)
        stop = start + window + step if case.settled else start + 2 * window + ramp_ns(slew)
        lines += [
            f"alterparam ramp={ramp_ns(slew):.6g}n",
            f"alterparam t0={start:.6g}n",
            f"alterparam win={window:.6g}n",
            f"alterparam cload={load * 1e3:.6g}f",
            "reset",
            f"tran {FINE_STEP_PS}p {stop:.6g}n 0 {step:.6g}n",
            f"wrdata {case.name}.{corner.name}.p{index}.txt {' '.join(probes)}",
            f'echo "point {index} done"',
        ]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def leakage_deck(cell, ports, corner, netlist_name):
    """Every legal state as its own instance and supply, one operating point.

    An input held high hangs on its instance's own supply, so the figure is
    the power of every source, gate leakage included. A stored output is set
    with .nodeset on the inner nodes that hold it, and every output that the
    state names is printed so that the run can be held to it.
    """
    lines = [
        f"{cell.name} leakage {corner.name}",
        f".lib cornerMOSlv.lib mos_{corner.process}",
        f".include {netlist_name}",
        f".temp {corner.temp}",
        f".param vdd={corner.vdd}",
    ]
    for index, state in enumerate(cell.states):
        nets = []
        for port in ports:
            if port in cell.inputs:
                nets.append(f"vdd{index}" if state[port] else "0")
            elif port == "VDD":
                nets.append(f"vdd{index}")
            elif port == "VSS":
                nets.append("0")
            else:
                nets.append(f"{node(port)}{index}")
        lines.append(f"vsup{index} vdd{index} 0 {{vdd}}")
        lines.append(f"x{index} {' '.join(nets)} {cell.name}")
        for output, levels in cell.stored.items():
            if state.get(output):
                lines.append(f".nodeset {inner(f'x{index}', levels.items(), corner.vdd)}")
    lines += [".control", "set num_threads=1", "op"]
    for index, state in enumerate(cell.states):
        lines += [f"let leak{index} = -i(vsup{index}) * {corner.vdd}", f'echo "leak{index} = $&leak{index}"']
        for pin in cell.outputs:
            if pin in state:
                lines.append(f'echo "{node(pin)}{index} = $&v({node(pin)}{index})"')
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def trial_times(constraint, pin_slew, related_slew, value_ps):
    """(pin ramp start, related ramp start, stop) in ns, the 50% points value_ps apart."""
    pin_ramp, related_ramp = ramp_ns(pin_slew), ramp_ns(related_slew)
    offset = constraint.sign * value_ps * 1e-3
    related_middle = 0.05 + max(related_ramp / 2, pin_ramp / 2 - offset)
    pin_middle = related_middle + offset
    last = max(pin_middle + pin_ramp / 2, related_middle + related_ramp / 2)
    return pin_middle - pin_ramp / 2, related_middle - related_ramp / 2, last


def trial_deck(cell, ports, constraint, corner, netlist_name, pin_slew, related_slew, value_ps, data):
    """One constraint trial: both pins rise value_ps apart at their 50% points, every other input low."""
    pin_start, related_start, last = trial_times(constraint, pin_slew, related_slew, value_ps)
    stop = last + slowness(corner) * RESOLVE_NS
    ramps = {constraint.pin: (pin_start, ramp_ns(pin_slew)), constraint.related: (related_start, ramp_ns(related_slew))}
    lines = [
        f"{cell.name} {constraint.kind} {corner.name} {pin_slew:g} {related_slew:g} {value_ps:.4f} ps",
        f".lib cornerMOSlv.lib mos_{corner.process}",
        f".include {netlist_name}",
        f".temp {corner.temp}",
        f".param vdd={corner.vdd}",
        "vvdd vdd 0 {vdd}",
        "vvss vss 0 0",
    ]
    for pin in (port for port in ports if port in cell.inputs):
        if pin in ramps:
            start, ramp = ramps[pin]
            lines.append(f"v{node(pin)} {node(pin)} 0 pwl(0 0 {start:.6f}n 0 {start + ramp:.6f}n {{vdd}})")
        else:
            lines.append(f"v{node(pin)} {node(pin)} 0 0")
    lines.append(f"xdut {' '.join(node(port) for port in ports)} {cell.name}")
    lines += [f"c{node(pin)} {node(pin)} 0 {CONSTRAINT_LOAD_PF * 1e3:g}f" for pin in cell.outputs]
    probes = [f"v({node(pin)})" for pin in (constraint.pin, constraint.related, *cell.outputs)]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option noinit",
              f"tran {FINE_STEP_PS}p {stop:.6f}n 0 {FINE_STEP_PS}p",
              f"wrdata {data} {' '.join(probes)}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"
