import math
import re
from dataclasses import dataclass, field

HEADER = ("*SPEF", "*DESIGN", "*DATE", "*VENDOR", "*PROGRAM", "*VERSION", "*DESIGN_FLOW", "*DIVIDER",
          "*DELIMITER", "*BUS_DELIMITER", "*T_UNIT", "*C_UNIT", "*R_UNIT", "*L_UNIT")
CAP_UNITS = {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9}
RES_UNITS = {"OHM": 1.0, "KOHM": 1e3}
TIME_UNITS = {"PS": 1e-12, "NS": 1e-9, "US": 1e-6}
DIRECTIONS = {"I", "O", "B"}

# a net's stated total may differ from the sum of its own lines by this share
TOTAL_TOLERANCE = 0.01


class SpefError(Exception):
    pass


@dataclass
class Pin:
    name: str                  # instance:pin, or a port name
    direction: str
    cell: str = ""


@dataclass
class Net:
    name: str
    total: float               # farads, ground and coupling
    pins: list = field(default_factory=list)
    ground: dict = field(default_factory=dict)          # node: farads
    coupling: list = field(default_factory=list)        # (own node, other node, farads)
    resistors: list = field(default_factory=list)       # (node, node, ohms)
    nodes: set = field(default_factory=set)

    def pin(self, name):
        found = [pin for pin in self.pins if pin.name == name]
        if len(found) != 1:
            raise SpefError(f"net {self.name}: pin {name} is not in its *CONN")
        return found[0]

    def driver(self):
        found = [pin for pin in self.pins if pin.direction == "O"]
        if len(found) != 1:
            raise SpefError(f"net {self.name}: {len(found)} output pins in its *CONN")
        return found[0]


@dataclass
class Spef:
    header: dict
    names: dict
    ports: dict                # name: direction
    nets: dict
    cap_unit: float
    res_unit: float
    delimiter: str = ":"

    @property
    def design(self):
        return self.header.get("*DESIGN", "")

    @property
    def date(self):
        return self.header.get("*DATE", "")

    def net(self, name):
        if name not in self.nets:
            raise SpefError(f"net {name} is not in the SPEF")
        return self.nets[name]

    def owner(self, node):
        """Name of the net that node belongs to, or None if no net of the file holds it."""
        for net in self.nets.values():
            if node in net.nodes:
                return net.name
        return None


def _number(word, where, positive=False):
    try:
        value = float(word)
    except ValueError:
        raise SpefError(f"{where}: {word!r} is not a number") from None
    if not math.isfinite(value) or value < 0 or (positive and value == 0):
        raise SpefError(f"{where}: {word!r} is out of range")
    return value


def _coordinate(word, where):
    try:
        return float(word)
    except ValueError:
        raise SpefError(f"{where}: {word!r} is not a coordinate") from None


def _unit(words, table, where):
    if len(words) != 3 or words[2].upper() not in table:
        raise SpefError(f"{where}: unit {' '.join(words[1:])!r} is not one of {', '.join(table)}")
    return _number(words[1], where, positive=True) * table[words[2].upper()]


def parse(text, where="spef"):
    header, names, ports, nets = {}, {}, {}, {}
    units = {}
    delimiter = ":"
    section = "header"
    net = None

    def resolve(word, line_where):
        if not word.startswith("*"):
            return word
        head, sep, tail = word[1:].partition(delimiter)
        if not head.isdigit():
            raise SpefError(f"{line_where}: {word!r} is not a name")
        if head not in names:
            raise SpefError(f"{line_where}: *{head} is not in *NAME_MAP")
        return names[head] + sep + tail

    def close(net, line_where):
        own_prefix = net.name + delimiter
        net.nodes = {pin.name for pin in net.pins} | set(net.ground)
        for first, second, _ in net.resistors:
            net.nodes |= {first, second}
        ordered = []
        for first, second, value in net.coupling:
            mine = [node for node in (first, second) if node in net.nodes or node.startswith(own_prefix)]
            if len(mine) != 1:
                raise SpefError(f"{line_where}: coupling {first} {second} in net {net.name} "
                                f"has {len(mine)} nodes of its own")
            other = second if mine[0] == first else first
            ordered.append((mine[0], other, value))
            net.nodes.add(mine[0])
        net.coupling = ordered
        summed = sum(net.ground.values()) + sum(value for _, _, value in net.coupling)
        if abs(summed - net.total) > TOTAL_TOLERANCE * net.total + 1e-21:
            raise SpefError(f"{line_where}: net {net.name} states {net.total:.4g} F "
                            f"but its lines add to {summed:.4g} F")
        nets[net.name] = net

    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("//", 1)[0].strip()
        if not line:
            continue
        here = f"{where}:{number}"
        words = line.split()
        keyword = words[0]

        # NETS
        if net is not None:
            if keyword == "*END":
                if len(words) != 1:
                    raise SpefError(f"{here}: garbled *END")
                close(net, here)
                net, section = None, "nets"
            elif keyword in ("*CONN", "*CAP", "*RES"):
                if len(words) != 1:
                    raise SpefError(f"{here}: garbled {keyword}")
                section = keyword
            elif section == "*CONN" and keyword in ("*I", "*P"):
                if len(words) < 3 or words[2] not in DIRECTIONS:
                    raise SpefError(f"{here}: garbled connection")
                cell, rest = "", words[3:]
                while rest:
                    if rest[0] == "*C" and len(rest) >= 3:
                        _coordinate(rest[1], here)
                        _coordinate(rest[2], here)
                        rest = rest[3:]
                    elif rest[0] == "*L" and len(rest) >= 2:
                        _number(rest[1], here)
                        rest = rest[2:]
                    elif rest[0] == "*D" and len(rest) >= 2:
                        cell, rest = rest[1], rest[2:]
                    else:
                        raise SpefError(f"{here}: garbled connection")
                net.pins.append(Pin(resolve(words[1], here), words[2], cell))
            elif section == "*CAP" and len(words) == 3:
                node = resolve(words[1], here)
                net.ground[node] = net.ground.get(node, 0.0) + _number(words[2], here) * units["cap"]
            elif section == "*CAP" and len(words) == 4:
                value = _number(words[3], here) * units["cap"]
                net.coupling.append((resolve(words[1], here), resolve(words[2], here), value))
            elif section == "*RES" and len(words) == 4:
                value = _number(words[3], here, positive=True) * units["res"]
                net.resistors.append((resolve(words[1], here), resolve(words[2], here), value))
            else:
                raise SpefError(f"{here}: {line[:60]!r} is not known in {section} of net {net.name}")
            continue

        # HEADER, NAME MAP, PORTS
        if keyword == "*D_NET":
            if len(words) != 3:
                raise SpefError(f"{here}: garbled *D_NET")
            if "cap" not in units or "res" not in units:
                raise SpefError(f"{here}: *D_NET before *C_UNIT and *R_UNIT")
            name = resolve(words[1], here)
            if name in nets:
                raise SpefError(f"{here}: net {name} appears twice")
            net = Net(name, _number(words[2], here) * units["cap"])
            section = "net"
        elif keyword in HEADER and section == "header":
            if keyword in header:
                raise SpefError(f"{here}: {keyword} appears twice")
            header[keyword] = line[len(keyword):].strip()
            if keyword == "*C_UNIT":
                units["cap"] = _unit(words, CAP_UNITS, here)
            elif keyword == "*R_UNIT":
                units["res"] = _unit(words, RES_UNITS, here)
            elif keyword == "*T_UNIT":
                units["time"] = _unit(words, TIME_UNITS, here)
            elif keyword == "*DELIMITER":
                if len(words) != 2 or len(words[1]) != 1:
                    raise SpefError(f"{here}: garbled *DELIMITER")
                delimiter = words[1]
        elif keyword == "*NAME_MAP" and len(words) == 1 and section == "header":
            section = "*NAME_MAP"
        elif keyword == "*PORTS" and len(words) == 1 and section in ("header", "*NAME_MAP"):
            section = "*PORTS"
        elif section == "*NAME_MAP" and re.fullmatch(r"\*\d+", keyword):
            if len(words) != 2 or keyword[1:] in names:
                raise SpefError(f"{here}: garbled or repeated name map entry")
            names[keyword[1:]] = words[1]
        elif section == "*PORTS" and (not keyword.startswith("*") or re.fullmatch(r"\*\d+", keyword)):
            if len(words) < 2 or words[1] not in DIRECTIONS:
                raise SpefError(f"{here}: garbled port")
            ports[resolve(keyword, here)] = words[1]
        else:
            raise SpefError(f"{here}: {line[:60]!r} is not known in {section}")

    if net is not None:
        raise SpefError(f"{where}: net {net.name} has no *END")
    if "*SPEF" not in header:
        raise SpefError(f"{where}: no *SPEF line")
    if not nets:
        raise SpefError(f"{where}: no *D_NET")
    return Spef(header, names, ports, nets, units["cap"], units["res"], delimiter)


def read(path):
    with open(path) as handle:
        return parse(handle.read(), str(path))
