import dataclasses
import itertools

import pytest

from osmira import sizing
from osmira.circuits import NMOS, PMOS
from osmira.circuits.pufsw import osm_pufsw_2

OTHER = {"A": "B", "B": "A"}
SUPPLY = {NMOS: "VSS", PMOS: "VDD"}
INPUTS = ("A", "B", "C", "C_N")
PULLS = {
    "A": lambda level: (level["C_N"] and level["A"]) or (level["C"] and level["B"]),
    "B": lambda level: (level["C"] and level["A"]) or (level["C_N"] and level["B"]),
}


def rail(circuit, side):
    return {device for device in circuit.devices if device.name.startswith(side + "_")}


def exchanged(device):
    """The device with A and B exchanged in its name and nets."""
    def net(name):
        if name in OTHER:
            return OTHER[name]
        stem, _, side = name.rpartition("_")
        return f"{stem}_{OTHER[side]}" if stem and side in OTHER else name

    return dataclasses.replace(device, name=OTHER[device.name[0]] + device.name[1:],
                               drain=net(device.drain), gate=net(device.gate), source=net(device.source))


def far_end(device, net):
    return device.source if net == device.drain else device.drain


def channel_paths(circuit, side, model, rail, other):
    """Every channel path of model devices from the rail's node to rail, listed from the node."""
    found = []

    def walk(net, path, seen):
        if net == rail:
            found.append(path)
            return
        for device in circuit.devices:
            if device.model == model and device not in path and net in (device.drain, device.source):
                end = far_end(device, net)
                if end not in seen and end != other:
                    walk(end, path + [device], seen | {end})

    walk(f"N_{side}", [], {f"N_{side}"})
    return found


def branches(circuit, side):
    """Every NMOS channel path from the rail's node to VSS, listed from the node down."""
    return channel_paths(circuit, side, NMOS, "VSS", "VDD")


def pulls_down(circuit, node, level):
    level = {**level, "VSS": False, "VDD": True}
    reached, frontier = {node}, [node]
    while frontier:
        net = frontier.pop()
        if net in ("VSS", "VDD"):
            continue
        for device in circuit.devices:
            if device.model == NMOS and level.get(device.gate) and net in (device.drain, device.source):
                end = far_end(device, net)
                if end not in reached:
                    reached.add(end)
                    frontier.append(end)
    return "VSS" in reached


def conducts(circuit, node, level, model, supply):
    """Whether channels of `model` devices, on under `level`, join node to supply."""
    level = {**level, "VSS": False, "VDD": True}
    high = {NMOS: True, PMOS: False}[model]

    def on(gate):
        # the output inverter's gate is the node itself, whose channels never touch it
        return gate in level and level[gate] == high

    reached, frontier = {node}, [node]
    while frontier:
        net = frontier.pop()
        if net in ("VSS", "VDD"):
            continue
        for device in circuit.devices:
            if device.model == model and on(device.gate) and net in (device.drain, device.source):
                end = far_end(device, net)
                if end not in reached:
                    reached.add(end)
                    frontier.append(end)
    return supply in reached


def static_faults(circuit, side):
    """Legal input levels (C_N the complement of C) at which the node is not driven by exactly one network."""
    wrong = []
    for a, b, c in itertools.product((False, True), repeat=3):
        level = {"A": a, "B": b, "C": c, "C_N": not c}
        down = conducts(circuit, f"N_{side}", level, NMOS, "VSS")
        up = conducts(circuit, f"N_{side}", level, PMOS, "VDD")
        if up == down:
            wrong.append(level)
    return wrong


def pull_up_paths(circuit, side):
    """Every PMOS channel path from the rail's node to VDD, listed from the node up."""
    return channel_paths(circuit, side, PMOS, "VDD", "VSS")


def mismatches(circuit, side):
    wrong = []
    for values in itertools.product((False, True), repeat=len(INPUTS)):
        level = dict(zip(INPUTS, values))
        if pulls_down(circuit, f"N_{side}", level) != PULLS[side](level):
            wrong.append(level)
    return wrong


def asymmetric():
    """Rail A with C and C_N exchanged in its tree."""
    circuit = osm_pufsw_2()
    flip = {"C": "C_N", "C_N": "C"}
    circuit.devices = [dataclasses.replace(device, gate=flip[device.gate])
                       if device.name.startswith("A_") and device.gate in flip else device
                       for device in circuit.devices]
    return circuit


# SYMMETRY
def test_rails_are_mirror_images():
    circuit = osm_pufsw_2()
    assert rail(circuit, "A") | rail(circuit, "B") == set(circuit.devices)
    assert {exchanged(device) for device in rail(circuit, "A")} == rail(circuit, "B")


# TREE
@pytest.mark.parametrize("side", OTHER)
@pytest.mark.parametrize("network", ["tree", "pull-up"])
def test_branches_challenge_at_the_node(side, network):
    # both networks: two branches, each with its data device at the rail and
    # its challenge device at the node
    walk, rail = {"tree": (branches, "VSS"), "pull-up": (pull_up_paths, "VDD")}[network]
    paths = walk(osm_pufsw_2(), side)
    assert [len(path) for path in paths] == [2, 2]
    for top, foot in paths:
        assert foot.source == rail and foot.gate in ("A", "B")
        assert f"N_{side}" in (top.drain, top.source) and top.gate in ("C", "C_N")
    assert {path[1].gate for path in paths} == {"A", "B"}
    assert {path[0].gate for path in paths} == {"C", "C_N"}


@pytest.mark.parametrize("side", OTHER)
def test_tree_width(side):
    widths = {device.width for path in branches(osm_pufsw_2(), side) for device in path}
    assert widths == {sizing.tree_width(2)}


@pytest.mark.parametrize("side", OTHER)
def test_tree_function(side):
    assert mismatches(osm_pufsw_2(), side) == []


def test_asymmetric_tree_caught():
    circuit = asymmetric()
    assert [len(path) for path in branches(circuit, "A")] == [2, 2]
    assert mismatches(circuit, "A")
    assert mismatches(circuit, "B") == []


# PULL-UP
@pytest.mark.parametrize("side", OTHER)
def test_pull_up_width(side):
    widths = {device.width for path in pull_up_paths(osm_pufsw_2(), side) for device in path}
    assert widths == {sizing.PULLUP_WIDTH}


@pytest.mark.parametrize("side", OTHER)
def test_rail_is_static(side):
    assert static_faults(osm_pufsw_2(), side) == []


def test_swapped_pull_up_caught():
    circuit = osm_pufsw_2()
    flip = {"C": "C_N", "C_N": "C"}
    circuit.devices = [dataclasses.replace(device, gate=flip[device.gate])
                       if device.name.startswith("A_PU") and device.gate in flip else device
                       for device in circuit.devices]
    assert static_faults(circuit, "A")
    assert static_faults(circuit, "B") == []


@pytest.mark.parametrize("side", OTHER)
def test_no_precharge_or_keeper(side):
    node = f"N_{side}"
    at_node = [device for device in rail(osm_pufsw_2(), side)
               if device.model == PMOS and node in (device.drain, device.source)]
    assert {device.gate for device in at_node} == {"C", "C_N"}


# DUMMIES
@pytest.mark.parametrize("side", OTHER)
@pytest.mark.parametrize("model", SUPPLY)
def test_row_end_dummies(side, model):
    devices = [device for device in rail(osm_pufsw_2(), side) if device.model == model]
    dummies = [device for device in devices if device.gate == SUPPLY[model]]
    assert {device.drain for device in dummies} == {SUPPLY[model], f"Y_{side}"}
    assert len(dummies) == 2
    for dummy in dummies:
        assert dummy.source == SUPPLY[model]
        assert any(dummy.drain in (device.drain, device.source) and device.width == dummy.width
                   for device in devices if device not in dummies)


# SPICE
def test_spice_subckt():
    lines = osm_pufsw_2().spice("test").splitlines()
    assert [line for line in lines if line.upper().startswith(".SUBCKT")] == \
        [".SUBCKT osm_pufsw_2 A B C C_N Y_A Y_B VDD VSS"]
    assert [line for line in lines if line.upper().startswith(".ENDS")] == [".ENDS"]
