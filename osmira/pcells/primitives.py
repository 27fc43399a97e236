from dataclasses import dataclass

import klayout.db as db

from ..rules import Rules, load

UM = 1000  # database units per um


def nm(value):
    return int(round(value * UM))


class Canvas:
    """Draws on one cell in um, through a transformation (a half of a double-height cell)."""

    def __init__(self, layout, cell, rules: Rules, trans=None):
        self.layout = layout
        self.cell = cell
        self.rules = rules
        self.drc = rules.drc
        self.trans = trans or db.Trans()
        self.index = {}

    def layer(self, name):
        if name not in self.index:
            number, datatype = self.rules.layers[name]
            self.index[name] = self.layout.layer(number, datatype)
        return self.index[name]

    def moved(self, trans):
        canvas = Canvas(self.layout, self.cell, self.rules, trans)
        canvas.index = self.index
        return canvas

    def rect(self, layer, x1, y1, x2, y2):
        if x2 <= x1 or y2 <= y1:
            raise ValueError(f"empty {layer} rectangle {x1} {y1} {x2} {y2}")
        box = db.Box(nm(x1), nm(y1), nm(x2), nm(y2)).transformed(self.trans)
        self.cell.shapes(self.layer(layer)).insert(box)

    def label(self, layer, text, x, y):
        point = self.trans * db.Point(nm(x), nm(y))
        self.cell.shapes(self.layer(layer)).insert(db.Text(text, db.Trans(point.x, point.y)))

    # CUTS
    def cont(self, x, y):
        """Contact centred on (x, y)."""
        half = self.drc["cnt_size"] / 2
        self.rect("Cont", x - half, y - half, x + half, y + half)

    def via1(self, x, y):
        """Via1 centred on (x, y) with a Metal2 pad; the caller draws the Metal1."""
        half = self.drc["v1_size"] / 2
        self.rect("Via1", x - half, y - half, x + half, y + half)
        cap = self.drc["m2_v1_endcap"]
        side = self.drc["m2_width"] / 2
        self.rect("Metal2", x - side, y - half - cap, x + side, y + half + cap)

    def via2(self, x, y):
        """Via2 centred on (x, y) with vertical Metal2 and Metal3 pads as via1 draws them."""
        # Via2 and Metal3 take the same Vn and Mn values as Via1 and Metal2
        half = self.drc["v1_size"] / 2
        cap = self.drc["m2_v1_endcap"]
        side = self.drc["m2_width"] / 2
        self.rect("Via2", x - half, y - half, x + half, y + half)
        for layer in ("Metal2", "Metal3"):
            self.rect(layer, x - side, y - half - cap, x + side, y + half + cap)

    def via3(self, x, y):
        """Via3 centred on (x, y) with vertical Metal3 and Metal4 pads as via2 draws them."""
        # Via3 and Metal4 take the Vn and Mn values that Via2 and Metal3 take
        half = self.drc["v1_size"] / 2
        cap = self.drc["m2_v1_endcap"]
        side = self.drc["m2_width"] / 2
        self.rect("Via3", x - half, y - half, x + half, y + half)
        for layer in ("Metal3", "Metal4"):
            self.rect(layer, x - side, y - half - cap, x + side, y + half + cap)

    def poly_contact(self, x, y):
        """Contact on GatPoly with its poly pad; the caller draws the Metal1."""
        half = self.drc["cnt_size"] / 2 + self.drc["cnt_gat_enc"]
        self.rect("GatPoly", x - half, y - half, x + half, y + half)
        self.cont(x, y)


@dataclass
class Gate:
    left: float
    width: float                  # channel width (device W)
    length: float = 0.13
    net: str = ""

    @property
    def right(self):
        return self.left + self.length


def device_row(canvas, edge, up, gates, ends, contacts, steps=None):
    """Draw one row of devices on shared diffusion.

    edge is the y of the aligned diffusion edge and up tells which way the
    devices grow from it. gates run left to right; ends = (left, right) are the
    outer diffusion edges. Diffusion between two gates of unequal width steps
    to the wider width act_step away from the narrower gate, so its poly keeps
    Gat.d, unless steps gives the x of the step for the diffusion after gate i.
    contacts are (x, y) centres of diffusion contacts.
    """
    steps = steps or {}
    drc = canvas.drc
    step = drc["gat_to_act"]

    def band(width):
        return (edge, edge + width) if up else (edge - width, edge)

    def rect(x1, x2, width):
        y1, y2 = band(width)
        canvas.rect("Activ", x1, y1, x2, y2)

    for gate in gates:
        rect(gate.left, gate.right, gate.width)
        y1, y2 = band(gate.width)
        canvas.rect("GatPoly", gate.left, y1 - drc["gat_endcap"], gate.right, y2 + drc["gat_endcap"])

    rect(ends[0], gates[0].left, gates[0].width)
    rect(gates[-1].right, ends[1], gates[-1].width)
    for index, (left, right) in enumerate(zip(gates, gates[1:])):
        narrow = min(left.width, right.width)
        rect(left.right, right.left, narrow)
        if right.width > left.width:
            rect(steps.get(index, left.right + step), right.left, right.width)
        elif left.width > right.width:
            rect(left.right, steps.get(index, right.left - step), left.width)

    for x, y in contacts:
        canvas.cont(x, y)


def tie_gate(canvas, gate, rail_x, y):
    """Tie a dummy gate to the rail stub at rail_x through a poly pad at height y.

    The pad runs sideways from the gate to a contact on the stub, so the
    caller extends that stub up (NMOS) or down (PMOS) to y.
    """
    pad = canvas.drc["cnt_size"] / 2 + canvas.drc["cnt_gat_enc"]
    left = min(gate.left, rail_x - pad)
    right = max(gate.right, rail_x + pad)
    canvas.rect("GatPoly", left, y - pad, right, y + pad)
    canvas.cont(rail_x, y)


def pin(canvas, name, x, y, layer="Metal1"):
    """Label a port on the metal under (x, y) in the top cell."""
    half = canvas.drc["cnt_size"] / 2
    canvas.rect(f"{layer}_pin", x - half, y - half, x + half, y + half)
    canvas.label(f"{layer}_text", name, x, y)


def rails_and_ties(canvas, width, rows):
    """Metal1 rails on every row boundary with substrate and well ties under them.

    Rows alternate VSS, VDD from the bottom, so a two-row cell has VSS, VDD, VSS.
    """
    rules = canvas.rules
    height = rules.row_height()
    rail = rules.rail["width"] / 2
    tie = rules.rail["tie_active_width"] / 2
    pitch = rules.rail["tie_cont_pitch"]
    edges = rules.edges
    for row in range(rows + 1):
        y = row * height
        canvas.rect("Metal1", 0, y - rail, width, y + rail)
        canvas.rect("Activ", 0, y - tie, width, y + tie)
        # one contact centred in every site, so flipped neighbours share them
        for site in range(round(width / pitch)):
            canvas.cont((site + 0.5) * pitch, y)
        if row % 2 == 0:
            half = edges["psd_tie_half"]
            canvas.rect("pSD", -edges["psd_side"], y - half, width + edges["psd_side"], y + half)


def wells(canvas, width, rows):
    """NWell and PMOS pSD of every row, mirrored in odd rows."""
    edges = canvas.rules.edges
    height = canvas.rules.row_height()
    for row in range(rows):
        base = row * height

        def span(bottom, top):
            if row % 2 == 0:
                return base + bottom, base + top
            return base + height - top, base + height - bottom

        y1, y2 = span(edges["nwell_bottom"], edges["nwell_top"])
        canvas.rect("NWell", -edges["nwell_side"], y1, width + edges["nwell_side"], y2)
        y1, y2 = span(edges["psd_pmos_bottom"], edges["psd_pmos_top"])
        canvas.rect("pSD", -edges["psd_side"], y1, width + edges["psd_side"], y2)


def boundary(canvas, width, rows):
    canvas.rect("prBoundary", 0, 0, width, rows * canvas.rules.row_height())


def merge(layout, cell):
    for index in layout.layer_indices():
        shapes = cell.shapes(index)
        texts = [s.text for s in shapes.each(db.Shapes.STexts)]
        region = db.Region(shapes).merged()
        shapes.clear()
        shapes.insert(region)
        for text in texts:
            shapes.insert(text)


def new_layout(rules=None):
    rules = rules or load()
    layout = db.Layout()
    layout.dbu = 1 / UM
    return layout, rules
