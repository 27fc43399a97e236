from . import LOADS_PF, SLEWS_NS, SLEW_HIGH, SLEW_LOW

# time step held well under the 2 ps tolerance of the arcs check, and relaxed
# on long windows where 5% of the delay is far more
FINE_STEP_PS = 1.0
STEPS_A_WINDOW = 1000


def ramp_ns(slew):
    """Full length of a straight input ramp whose 20 to 80% time is slew."""
    return slew / (SLEW_HIGH - SLEW_LOW)


def window_ns(corner, slew, load):
    """Time given to each edge: the ramp, then the output and the feedback to settle."""
    scale = 1.0 if corner.process in ("tt", "ff") else 1.6
    return ramp_ns(slew) + scale * (0.4 + 45.0 * load)


def points(corner, slews=SLEWS_NS, loads=LOADS_PF):
    """[(index, slew ns, load pF, start ns, window ns)] of the grid, slew major."""
    found = []
    for i, slew in enumerate(slews):
        for j, load in enumerate(loads):
            found.append((i * len(loads) + j, slew, load, 0.05, window_ns(corner, slew, load)))
    return found


def node(pin):
    return pin.lower()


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
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option noinit"]
    for index, slew, load, start, window in grid or points(corner):
        stop = start + 2 * window + ramp_ns(slew)
        step = max(FINE_STEP_PS * 1e-3, 2 * window / STEPS_A_WINDOW)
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
    """Every legal state as its own instance and supply, one operating point."""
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
            if port in state:
                nets.append("vdd" if state[port] else "0")
            elif port == "VDD":
                nets.append(f"vdd{index}")
            elif port == "VSS":
                nets.append("0")
            else:
                nets.append(f"{node(port)}{index}")
        lines.append(f"vsup{index} vdd{index} 0 {{vdd}}")
        lines.append(f"x{index} {' '.join(nets)} {cell.name}")
    lines.append("vin vdd 0 {vdd}")
    lines += [".control", "set num_threads=1", "op"]
    for index in range(len(cell.states)):
        lines += [f"let leak{index} = -i(vsup{index}) * {corner.vdd}", f'echo "leak{index} = $&leak{index}"']
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"
