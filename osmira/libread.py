import re
from bisect import bisect_right
from dataclasses import dataclass, field

TOKEN = re.compile(r'/\*.*?\*/|"(?:[^"\\]|\\.)*"|\\\n|[{}();:,]|[^\s{}();:,"]+', re.S)


class LibertyError(Exception):
    pass


@dataclass
class Group:
    kind: str
    name: str
    attributes: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def one(self, kind, name=None):
        found = [group for group in self.all(kind) if name is None or group.name == name]
        if len(found) != 1:
            raise LibertyError(f"{self.kind} {self.name}: {len(found)} {kind} groups named {name}")
        return found[0]


def _tokens(text):
    for match in TOKEN.finditer(text):
        word = match.group(0)
        if word.startswith("/*") or word == "\\\n":
            continue
        yield word


def parse(text, where="liberty"):
    """The top group of a Liberty text. Only what osmira reads is kept: simple
    attributes as strings, complex attributes as lists of strings."""
    tokens = list(_tokens(text))
    position = 0

    def take():
        nonlocal position
        if position >= len(tokens):
            raise LibertyError(f"{where}: ends inside a group")
        position += 1
        return tokens[position - 1]

    def group_body(group):
        while True:
            word = take()
            if word == "}":
                return group
            following = take()
            if following == ":":
                value = []
                while (token := take()) != ";":
                    value.append(token)
                group.attributes[word] = " ".join(value).strip('"')
            elif following == "(":
                arguments = []
                while (token := take()) != ")":
                    if token != ",":
                        arguments.append(token.strip('"'))
                after = take()
                if after == "{":
                    group.groups.append(group_body(Group(word, " ".join(arguments))))
                elif after == ";":
                    group.attributes[word] = arguments
                else:
                    raise LibertyError(f"{where}: {word}(...) followed by {after!r}")
            else:
                raise LibertyError(f"{where}: {word} followed by {following!r}")

    kind, opening = take(), take()
    if opening != "(":
        raise LibertyError(f"{where}: does not open with a group")
    arguments = []
    while (token := take()) != ")":
        arguments.append(token.strip('"'))
    if take() != "{":
        raise LibertyError(f"{where}: {kind} has no body")
    top = group_body(Group(kind, " ".join(arguments)))
    if position != len(tokens):
        raise LibertyError(f"{where}: text after the top group")
    return top


def cell(path, name):
    """The cell group called name in the Liberty file at path."""
    try:
        text = open(path).read()
    except OSError as err:
        raise LibertyError(f"cannot read {path}: {err}") from None
    return parse(text, str(path)).one("cell", name)


def rise_capacitance(cell_group, pin):
    """A pin's rise_capacitance in farads (Liberty in pF)."""
    try:
        return float(cell_group.one("pin", pin).attributes["rise_capacitance"]) * 1e-12
    except (KeyError, ValueError):
        raise LibertyError(f"{cell_group.name}: no rise_capacitance on {pin}") from None


def numbers(text):
    try:
        return [float(word) for word in re.split(r"[,\s]+", text.strip()) if word]
    except ValueError:
        raise LibertyError(f"not a list of numbers: {text[:40]!r}") from None


@dataclass
class Table:
    index_1: list
    index_2: list
    values: list

    def at(self, x, y):
        """Bilinear within the grid, linear past its ends."""
        def place(index, value):
            k = min(max(bisect_right(index, value) - 1, 0), len(index) - 2)
            return k, (value - index[k]) / (index[k + 1] - index[k])

        i, u = place(self.index_1, x)
        j, v = place(self.index_2, y)
        rows = self.values
        return ((1 - u) * (1 - v) * rows[i][j] + u * (1 - v) * rows[i + 1][j]
                + (1 - u) * v * rows[i][j + 1] + u * v * rows[i + 1][j + 1])


def table(group):
    """A 2-D table of a timing or power group."""
    try:
        index_1 = numbers(group.attributes["index_1"][0])
        index_2 = numbers(group.attributes["index_2"][0])
        rows = [numbers(row) for row in group.attributes["values"]]
    except KeyError as missing:
        raise LibertyError(f"{group.kind}: no {missing}") from None
    for name, index in (("index_1", index_1), ("index_2", index_2)):
        if len(index) < 2 or any(later <= earlier for earlier, later in zip(index, index[1:])):
            raise LibertyError(f"{group.kind}: {name} does not rise through at least two points")
    if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
        raise LibertyError(f"{group.kind}: values are not {len(index_1)} rows of {len(index_2)}")
    return Table(index_1, index_2, rows)
