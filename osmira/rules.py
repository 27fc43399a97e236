import functools
import json
import math
import os
import re
import tomllib
from pathlib import Path

from . import PACKAGE

TABLE = PACKAGE / "rules.toml"


class RuleError(Exception):
    pass


def kit_root():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise RuleError("PDK_ROOT is not set")
    root = Path(pdk) / "ihp-sg13g2"
    if not root.is_dir():
        raise RuleError(f"no ihp-sg13g2 kit under {pdk}")
    return root


def load(path=TABLE):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as err:
        raise RuleError(f"cannot read rule table {path}: {err}") from None
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as err:
        raise RuleError(f"garbled rule table {path}: {err}") from None
    for section in ("site", "rail", "tracks", "edges", "drc", "layers"):
        if section not in table:
            raise RuleError(f"rule table {path} has no [{section}]")
    if table["rail"].get("layer") not in table["layers"]:
        raise RuleError(f"rail.layer = {table['rail'].get('layer')!r} is not a layer of [layers]")
    for section in ("rail", "tracks", "edges", "drc"):
        for key, value in table[section].items():
            if (section, key) == ("rail", "layer"):
                continue
            if not isinstance(value, (int, float)) or isinstance(value, bool) or value < 0:
                raise RuleError(f"{section}.{key} = {value!r} is not a length")
    return Rules(table)


class Rules:
    def __init__(self, table):
        self.table = table
        self.grid = table.get("grid", 0.005)
        self.site = table["site"]
        self.rail = table["rail"]
        self.tracks = table["tracks"]
        self.edges = table["edges"]
        self.drc = table["drc"]
        self.layers = {name: tuple(value) for name, value in table["layers"].items()}

    def dbu(self, value):
        """um to 1 nm database units, on the manufacturing grid"""
        steps = round(value / self.grid)
        if not math.isclose(steps * self.grid, value, abs_tol=1e-9):
            raise RuleError(f"{value} um is off the {self.grid} um grid")
        return round(steps * self.grid * 1000)

    def row_height(self):
        return self.site["CoreSite"]["height"]


# KIT CHECK
# Where each table value is read in the kit. Paths are under kit_root().
STDCELL_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
TECH_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
STDCELL_GDS = "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
TECH_JSON = "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"
LAYER_PROPERTIES = "libs.tech/klayout/tech/sg13g2.lyp"
KIT_CELL = "sg13g2_inv_1"

# [drc] key -> techParams key of TECH_JSON (the DRM rule name)
DRC_JSON = {
    "act_width": "Act_a", "act_space": "Act_b", "act_ext": "Act_c",
    "gat_width": "Gat_a", "gat_space": "Gat_b", "gat_endcap": "Gat_c",
    "gat_to_act": "Gat_d", "gat_area": "Gat_e",
    "cnt_size": "Cnt_a", "cnt_space": "Cnt_b", "cnt_act_enc": "Cnt_c",
    "cnt_gat_enc": "Cnt_d", "cnt_gat_to_act": "Cnt_e", "cnt_act_to_gat": "Cnt_f",
    "psd_cnt_space": "Cnt_g1", "psd_cnt_enc": "Cnt_g2",
    "m1_width": "M1_a", "m1_space": "M1_b", "m1_endcap": "M1_c1", "m1_area": "M1_d",
    "v1_size": "V1_a", "v1_space": "V1_b", "v1_m1_enc": "V1_c", "v1_m1_endcap": "V1_c1",
    "m2_width": "Mn_a", "m2_space": "Mn_b", "m2_v1_enc": "Mn_c",
    "m2_v1_endcap": "Mn_c1", "m2_area": "Mn_d",
    "nw_width": "NW_a", "nw_pact_enc": "NW_c", "nw_nact_space": "NW_d",
    "nw_tie_enc": "NW_e", "nw_ptie_space": "NW_f",
    "psd_pact_enc": "pSD_c", "psd_nact_space_nw": "pSD_d1",
    "psd_pgate_enc": "pSD_i", "psd_ngate_space": "pSD_j",
}

# [drc] key -> (LAYER of TECH_LEF, statement, value index); checked as well as DRC_JSON
DRC_LEF = {
    "m1_width": ("Metal1", "WIDTH", 0),
    "m1_space": ("Metal1", "SPACING", 0),
    "m1_area": ("Metal1", "AREA", 0),
    "v1_space": ("Via1", "SPACING", 0),
    "v1_m1_enc": ("Via1", "ENCLOSURE BELOW", 0),
    "v1_m1_endcap": ("Via1", "ENCLOSURE BELOW", 1),
    "m2_v1_enc": ("Via1", "ENCLOSURE ABOVE", 0),
    "m2_v1_endcap": ("Via1", "ENCLOSURE ABOVE", 1),
    "m2_width": ("Metal2", "WIDTH", 0),
    "m2_space": ("Metal2", "SPACING", 0),
    "m2_area": ("Metal2", "AREA", 0),
}

# [edges] keepouts: half of a techParams space, so two cells abut at the space
KEEPOUT_JSON = {
    "keepout_active": "Act_b",
    "keepout_poly": "Gat_b",
    "keepout_metal1": "M1_b",
    "keepout_metal2": "Mn_b",
}

# Table values with no kit source; check_against_kit reports any other value it
# cannot check.
UNSOURCED = [
    "site.osm_dh.symmetry",       # our own double-height site; the kit has none
]


def check_against_kit(rules, root=None):
    """Messages, one per table value that disagrees with the kit's own files."""
    root = Path(root) if root else kit_root()
    check = _KitCheck(rules, root)
    check.run()
    return check.messages


def _kit_file(root, name):
    path = root / name
    if not path.is_file():
        raise RuleError(f"kit file {path} is missing")
    return path


def _nm(value):
    return round(value * 1000)


def _tokens(text):
    text = re.sub(r"#[^\n]*", "", text)
    return text.replace(";", " ; ").split()


def _statements(tokens):
    statements, current = [], []
    for token in tokens:
        if token == ";":
            if current:
                statements.append(current)
            current = []
        else:
            current.append(token)
    return statements


def _lef_block(text, kind, name):
    match = re.search(rf"^{kind}\s+{re.escape(name)}\s*$(.*?)^END\s+{re.escape(name)}\s*$",
                      text, re.M | re.S)
    if not match:
        raise RuleError(f"no {kind} {name} in the kit LEF")
    return match.group(1)


def _lef_layer(text, name):
    """Statements of a tech-LEF LAYER, keyed by their first word(s)."""
    found = {}
    for words in _statements(_tokens(_lef_block(text, "LAYER", name))):
        key = words[0]
        if key == "ENCLOSURE":
            key, words = f"ENCLOSURE {words[1]}", words[1:]
        if key == "SPACING" and len(words) > 2:
            continue                      # SPACING x ADJACENTCUTS ...: not the plain space
        if key == "SPACINGTABLE":
            row = words.index("WIDTH")    # first WIDTH row: narrowest lines, shortest run
            key, words = "SPACING", words[row + 1:]
        found.setdefault(key, [float(word) for word in words[1:] if _is_number(word)])
    return found


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def _lef_via_cuts(text, layer):
    """Sizes (w, h) of the `layer` cuts of every tech-LEF VIA."""
    sizes = set()
    for body in re.findall(r"^Via\s+\S+.*?$(.*?)^\s*END\s", text, re.M | re.S | re.I):
        current = None
        tokens = _tokens(body)
        for i, token in enumerate(tokens):
            if token == "LAYER":
                current = tokens[i + 1]
            elif token == "RECT" and current == layer:
                x1, y1, x2, y2 = (float(v) for v in tokens[i + 1:i + 5])
                sizes.add((_nm(x2 - x1), _nm(y2 - y1)))
    return sizes


def _lef_pins(text, macro):
    """{pin: [(layer, (x1, y1, x2, y2)), ...]} of a stdcell-LEF MACRO, and its SIZE."""
    body = _lef_block(text, "MACRO", macro)
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", body, re.M)
    pins = {}
    for name, pin in re.findall(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", body, re.M | re.S):
        rects, layer = [], None
        tokens = _tokens(pin)
        for i, token in enumerate(tokens):
            if token == "LAYER":
                layer = tokens[i + 1]
            elif token == "RECT":
                rects.append((layer, tuple(float(v) for v in tokens[i + 1:i + 5])))
        pins[name] = rects
    return pins, (float(size.group(1)), float(size.group(2)))


def _lyp_names(path):
    """{(layer, datatype): name} of a KLayout layer-properties file."""
    import xml.etree.ElementTree as ET
    names = {}
    for props in ET.parse(path).getroot().iter("properties"):
        source = re.match(r"\s*(\d+)/(\d+)", props.findtext("source") or "")
        if source:
            names[(int(source.group(1)), int(source.group(2)))] = props.findtext("name")
    return names


class _KitCheck:
    def __init__(self, rules, root):
        self.rules = rules
        self.table = rules.table
        self.root = root
        self.messages = []
        self.checked = set()

    def value(self, name):
        node = self.table
        for part in name.split("."):
            if not isinstance(node, dict) or part not in node:
                return None
            node = node[part]
        return node

    def same(self, name, kit, source):
        """Compare table value `name` with the kit value, lengths to the nm."""
        self.checked.add(name)
        value = self.value(name)
        if value is None:
            self.messages.append(f"{name} is missing from the table; the kit has {kit!r} ({source})")
            return
        if isinstance(kit, float) and isinstance(value, (int, float)) and not isinstance(value, bool):
            agree = _nm(value) == _nm(kit)
            kit = round(kit, 4)
        else:
            agree = value == kit
        if not agree:
            self.messages.append(f"{name} = {value!r} but the kit has {kit!r} ({source})")

    def missing(self, name, what):
        self.checked.add(name)
        self.messages.append(f"{name} = {self.value(name)!r}: {what}")

    def run(self):
        tech_lef = _kit_file(self.root, TECH_LEF).read_text()
        cell_lef = _kit_file(self.root, STDCELL_LEF).read_text()
        params = json.loads(_kit_file(self.root, TECH_JSON).read_text())["techParams"]
        self.sites(cell_lef)
        self.rails(cell_lef)
        self.tracks(tech_lef)
        self.drc(tech_lef, params)
        self.layers(_lyp_names(_kit_file(self.root, LAYER_PROPERTIES)))
        self.kit_cell()
        self.unchecked()

    def sites(self, lef):
        words = _statements(_tokens(_lef_block(lef, "SITE", "CoreSite")))
        site = {w[0]: w[1:] for w in words}
        width, height = float(site["SIZE"][0]), float(site["SIZE"][2])
        source = "stdcell LEF SITE CoreSite"
        self.same("site.CoreSite.width", width, source)
        self.same("site.CoreSite.height", height, source)
        self.same("site.CoreSite.symmetry", " ".join(site["SYMMETRY"]), source)
        self.same("site.osm_dh.width", width, source + " SIZE width")
        self.same("site.osm_dh.height", 2 * height, source + " SIZE height, twice")

    def rails(self, lef):
        pins, (width, height) = _lef_pins(lef, KIT_CELL)
        self.cell_size = (width, height)
        source = f"stdcell LEF {KIT_CELL} VDD/VSS rail"
        rail = {}                         # rail centre y in nm -> pin name
        for pin in ("VDD", "VSS"):
            full = [(layer, r) for layer, r in pins.get(pin, []) if r[0] <= 0 and r[2] >= width]
            if not full:
                raise RuleError(f"{KIT_CELL} {pin} has no full-width rail in the stdcell LEF")
            layer, (x1, y1, x2, y2) = full[0]
            self.same("rail.layer", layer, source)
            self.same("rail.width", y2 - y1, f"{source} {pin} RECT {y1} .. {y2}")
            rail[_nm((y1 + y2) / 2)] = pin
        bottom, top = rail.get(0), rail.get(_nm(height))
        # the upper row of osm_dh is the kit row flipped: bottom, top, bottom
        self.same("site.osm_dh.rails", [bottom, top, bottom],
                  f"{source}s at 0 and {height}, upper row flipped")

    def tracks(self, lef):
        for n in (1, 2):
            layer = _lef_layer(lef, f"Metal{n}")
            for what in ("PITCH", "OFFSET"):
                self.same(f"tracks.metal{n}_{what.lower()}", layer[what][0],
                          f"tech LEF Metal{n} {what}")
        grid = re.search(r"^\s*MANUFACTURINGGRID\s+(\S+)\s*;", lef, re.M)
        self.same("grid", float(grid.group(1)), "tech LEF MANUFACTURINGGRID")

    def drc(self, lef, params):
        for key, json_key in DRC_JSON.items():
            if json_key in params:
                self.same(f"drc.{key}", float(params[json_key]), f"{TECH_JSON} {json_key}")
        for key, (layer, what, index) in DRC_LEF.items():
            values = _lef_layer(lef, layer).get(what, [])
            if len(values) > index:
                self.same(f"drc.{key}", values[index], f"tech LEF {layer} {what}")
        for w, h in _lef_via_cuts(lef, "Via1"):
            self.same("drc.v1_size", w / 1000, "tech LEF VIA Via1 cut width")
            self.same("drc.v1_size", h / 1000, "tech LEF VIA Via1 cut height")
        for key, json_key in KEEPOUT_JSON.items():
            if json_key in params:
                self.same(f"edges.{key}", float(params[json_key]) / 2,
                          f"half of {TECH_JSON} {json_key}")

    def layers(self, names):
        for key, number in self.rules.layers.items():
            name = f"layers.{key}"
            base, _, purpose = key.partition("_")
            found = names.get(number)
            if found is None:
                self.missing(name, f"{number[0]}/{number[1]} is not in {LAYER_PROPERTIES}")
            elif found.split(".")[0] != base:
                self.missing(name, f"{number[0]}/{number[1]} is {found} in {LAYER_PROPERTIES}, not {base}")
            elif purpose and found.split(".")[-1] != purpose:
                self.missing(name, f"{number[0]}/{number[1]} is {found} in {LAYER_PROPERTIES}, not {base}.{purpose}")
            elif not purpose and key != "prBoundary" and found != f"{base}.drawing":
                self.missing(name, f"{number[0]}/{number[1]} is {found} in {LAYER_PROPERTIES}, not {base}.drawing")
            else:
                self.checked.add(name)    # prBoundary's purpose: see kit_cell()

    def kit_cell(self):
        import klayout.db as db
        layout = _kit_layout(str(_kit_file(self.root, STDCELL_GDS)))
        cell = layout.cell(KIT_CELL)
        if cell is None:
            raise RuleError(f"no {KIT_CELL} in {STDCELL_GDS}")
        width, height = self.cell_size
        um = layout.dbu
        where = f"{KIT_CELL} in {STDCELL_GDS}"

        def boxes(key):
            number = self.rules.layers.get(key)
            index = layout.find_layer(*number) if number else None
            if index is None:
                return []
            region = db.Region(cell.begin_shapes_rec(index)).merged()
            return sorted((p.bbox().to_dtype(um) for p in region.each()), key=lambda b: b.bottom)

        outline = boxes("prBoundary")
        drawn = [tuple(map(_nm, (b.left, b.bottom, b.right, b.top))) for b in outline]
        if drawn != [(0, 0, _nm(width), _nm(height))]:
            self.missing("layers.prBoundary", f"the {where} outline 0 0 {width} {height} is not there")

        def containing(found, y):
            return [b for b in found if b.bottom < y < b.top]

        # Activ strip and Cont row under each rail
        activ, cont = boxes("Activ"), boxes("Cont")
        for y in (0, height):
            strip = [b for b in containing(activ, y) if b.left <= 0 and b.right >= width]
            if not strip:
                self.missing("rail.tie_active_width", f"no full-width Activ under the rail at {y} in {where}")
                continue
            b = strip[0]
            self.same("rail.tie_active_width", b.height(), f"{where} Activ {b.bottom} .. {b.top}")
            xs = sorted({_nm(c.center().x) for c in cont if b.bottom < c.center().y < b.top})
            steps = {q - p for p, q in zip(xs, xs[1:])}
            if len(steps) != 1:
                self.missing("rail.tie_cont_pitch", f"no even Cont row on the rail at {y} in {where}")
            else:
                self.same("rail.tie_cont_pitch", steps.pop() / 1000, f"{where} Cont along the rail at {y}")

        nwell = boxes("NWell")
        if len(nwell) != 1:
            for key in ("nwell_bottom", "nwell_top", "nwell_side"):
                self.missing(f"edges.{key}",
                             f"{where} has {len(nwell)} NWell shapes on {self.rules.layers.get('NWell')}")
        else:
            b = nwell[0]
            source = f"{where} NWell {b.left} {b.bottom} {b.right} {b.top}"
            self.same("edges.nwell_bottom", b.bottom, source)
            self.same("edges.nwell_top", b.top, source)
            self.same("edges.nwell_side", -b.left, source + ", left")
            self.same("edges.nwell_side", b.right - width, source + ", right")

        psd = boxes("pSD")
        tie, pmos = containing(psd, 0), [b for b in psd if b.bottom > 0]
        if len(tie) != 1 or len(pmos) != 1:
            for key in ("psd_pmos_bottom", "psd_pmos_top", "psd_tie_half", "psd_side"):
                self.missing(f"edges.{key}",
                             f"{where} has no tie and PMOS pSD strips on {self.rules.layers.get('pSD')}")
            return
        for b in tie + pmos:
            source = f"{where} pSD {b.left} {b.bottom} {b.right} {b.top}"
            self.same("edges.psd_side", -b.left, source + ", left")
            self.same("edges.psd_side", b.right - width, source + ", right")
        self.same("edges.psd_tie_half", -tie[0].bottom, f"{where} tie pSD bottom {tie[0].bottom}")
        self.same("edges.psd_tie_half", tie[0].top, f"{where} tie pSD top {tie[0].top}")
        self.same("edges.psd_pmos_bottom", pmos[0].bottom, f"{where} PMOS pSD")
        self.same("edges.psd_pmos_top", pmos[0].top, f"{where} PMOS pSD")

    def unchecked(self):
        for name in sorted(_leaves(self.table)):
            if name not in self.checked and name not in UNSOURCED:
                self.messages.append(f"{name} = {self.value(name)!r} has no kit source to check it against")


def _leaves(table, prefix=""):
    for key, value in table.items():
        if isinstance(value, dict):
            yield from _leaves(value, f"{prefix}{key}.")
        else:
            yield prefix + key


@functools.lru_cache(maxsize=2)
def _kit_layout(path):
    import klayout.db as db
    layout = db.Layout()
    layout.read(path)
    return layout



# LAYOUT CHECK
def layout_check(layout, cell, rules, rows):
    """Messages where a cell's rails, NWell, pSD or width differ from the table.

    rows 1 stands on CoreSite; rows 2 on osm_dh, rails VSS VDD VSS, the upper
    row flipped so its NWell and pSD mirror the lower row's about the middle rail.
    """
    import klayout.db as db
    if rows not in (1, 2):
        raise RuleError(f"a cell is 1 or 2 rows high, not {rows!r}")
    site_name = "CoreSite" if rows == 1 else "osm_dh"
    site = rules.site[site_name]

    def d(um):
        return round(um / layout.dbu)

    def um(value):
        return f"{value * layout.dbu:.3f}"

    def region(key):
        index = layout.find_layer(*rules.layers[key])
        if index is None:
            return db.Region()
        return db.Region(cell.begin_shapes_rec(index)).merged()

    outline = region("prBoundary").bbox()
    if outline.empty():
        return [f"layers.prBoundary: {cell.name} has no outline on {rules.layers['prBoundary']}"]
    messages = []
    if outline.left != 0 or outline.bottom != 0:
        messages.append(f"layers.prBoundary: {cell.name} starts at {um(outline.left)} {um(outline.bottom)}, not 0 0")
    width = outline.right
    if width <= 0 or width % d(site["width"]):
        messages.append(f"site.{site_name}.width: cell width {um(width)} is not a multiple of {site['width']}")
    if outline.top != d(site["height"]):
        messages.append(f"site.{site_name}.height: cell height {um(outline.top)} is not {site['height']}")

    row = d(site["height"]) // rows
    messages += _rails(region(rules.rail["layer"]), rules.rail, d(rules.rail["width"]), width, row, rows, um)
    edges = {key: d(value) for key, value in rules.edges.items()}
    nwell, psd = [], []
    for r in range(rows):
        nwell.append(_row_strip(r, row, edges, "nwell_bottom", "nwell_top"))
        psd.append(_row_strip(r, row, edges, "psd_pmos_bottom", "psd_pmos_top"))
        vss = (r + r % 2) * row           # even rows stand on VSS, odd (flipped) rows hang from it
        psd.append(((vss - edges["psd_tie_half"], "psd_tie_half"), (vss + edges["psd_tie_half"], "psd_tie_half")))
    messages += _strips(region("NWell"), "NWell", _joined(nwell), edges["nwell_side"], "nwell_side", width, um)
    messages += _strips(region("pSD"), "pSD", _joined(psd), edges["psd_side"], "psd_side", width, um)
    return messages


def _rails(metal, rail, rail_width, width, row, rows, um):
    """The rail on each row boundary: the band of `metal` that spans the cell."""
    import klayout.db as db
    messages = []
    for y in range(0, (rows + 1) * row, row):
        window = db.Box(0, y - row // 2, width, y + row // 2)
        low, high = window.bottom, window.top
        gaps = [gap.bbox() for gap in (db.Region(window) - metal).each()]
        if any(gap.bottom < y < gap.top for gap in gaps):
            messages.append(f"rail.layer: no {rail['layer']} rail across the cell 0 .. {um(width)} at y {um(y)}")
            continue
        low = max([low] + [gap.top for gap in gaps if gap.top <= y])
        high = min([high] + [gap.bottom for gap in gaps if gap.bottom >= y])
        if high - low != rail_width:
            messages.append(f"rail.width: the rail at y {um(y)} is {um(high - low)} wide, not {rail['width']}")
        if low + high != 2 * y:
            messages.append(f"rail: the rail at y {um(y)} is centred at {um((low + high) / 2)}, not on the row boundary")
        beyond = db.Region(db.Box(-row, low, 0, high)) + db.Region(db.Box(width, low, width + row, high))
        if not (beyond & metal).is_empty():
            messages.append(f"rail.layer: the rail at y {um(y)} runs past the cell edge 0 .. {um(width)}")
    return messages


def _row_strip(r, row, edges, low, high):
    """((bottom, name), (top, name)) of a strip in row r; odd rows are flipped."""
    if r % 2 == 0:
        return ((r * row + edges[low], low), (r * row + edges[high], high))
    top = (r + 1) * row
    return ((top - edges[high], high + " mirrored"), (top - edges[low], low + " mirrored"))


def _joined(strips):
    strips = sorted(strips)
    joined = [strips[0]]
    for bottom, top in strips[1:]:
        if bottom[0] <= joined[-1][1][0]:
            joined[-1] = (joined[-1][0], max(joined[-1][1], top))
        else:
            joined.append((bottom, top))
    return joined


def _strips(drawn, layer, strips, side, side_name, width, um):
    """Compare the drawn shapes with full-width strips overhanging each side by `side`."""
    import klayout.db as db
    messages, seen = [], db.Region()
    for (bottom, low), (top, high) in strips:
        found = drawn.interacting(db.Region(db.Box(-side, bottom, width + side, top)))
        seen += found
        if found.is_empty():
            messages.append(f"edges.{low}: no {layer} strip from {um(bottom)} to {um(top)}")
            continue
        box = found.bbox()
        for name, edge, got, want in (
            (low, "bottom", box.bottom, bottom),
            (high, "top", box.top, top),
            (side_name, "left", box.left, -side),
            (side_name, "right", box.right, width + side),
        ):
            if got != want:
                messages.append(f"edges.{name}: {layer} {edge} edge at {um(got)}, not {um(want)}")
    extra = drawn - seen
    if not extra.is_empty():
        box = extra.bbox()
        messages.append(f"edges: {layer} outside the table's strips, "
                        f"{um(box.left)} {um(box.bottom)} .. {um(box.right)} {um(box.top)}")
    return messages
