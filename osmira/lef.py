import re

import klayout.db as db

from .rules import load

METALS = ["Metal1", "Metal2", "Metal3", "Metal4"]
LAYERS = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4"]   # as LEF lists them
SHIELDS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]     # layers a block may keep routing off
CUTS = [("Metal1", "Via1", "Metal2"), ("Metal2", "Via2", "Metal3"), ("Metal3", "Via3", "Metal4")]
POWER = {"VDD": "POWER", "VSS": "GROUND"}


class LefError(Exception):
    pass


def um(value):
    return f"{value / 1000:.3f}".rstrip("0").rstrip(".")


def _region(layout, cell, rules, name):
    number, datatype = rules.layers[name]
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def nets(layout, cell, rules=None):
    """Metal and cut shapes of each labelled net: {name: {layer: Region}}, plus unnamed pieces."""
    rules = rules or load()
    regions = {name: _region(layout, cell, rules, name) for name in METALS}
    cuts = {cut: _region(layout, cell, rules, cut) for _, cut, _ in CUTS}

    # PIECES: every merged metal polygon, joined through the cuts
    pieces = []
    for layer in METALS:
        for polygon in regions[layer].each():
            pieces.append((layer, polygon))
    parent = list(range(len(pieces)))

    def find(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    vias = []
    for lower, cut, upper in CUTS:
        for via in cuts[cut].each():
            ends = [i for i, (layer, p) in enumerate(pieces)
                    if layer in (lower, upper) and (db.Region(p) & db.Region(via)).area() > 0]
            layers = {pieces[i][0] for i in ends}
            if layers != {lower, upper}:
                raise LefError(f"{cut} at {via.bbox()} does not join {lower} to {upper}")
            for i in ends[1:]:
                parent[find(i)] = find(ends[0])
            vias.append((cut, via, ends[0]))

    # LABELS on Metal1 text name their piece
    number, datatype = rules.layers["Metal1_text"]
    index = layout.find_layer(number, datatype)
    named = {}
    if index is not None:
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            text = shape.text
            point = db.Point(text.x, text.y)
            hits = [i for i, (layer, p) in enumerate(pieces) if layer == "Metal1" and p.inside(point)]
            if not hits:
                raise LefError(f"label {text.string} at {um(text.x)} {um(text.y)} is on no Metal1")
            root = find(hits[0])
            if root in named and named[root] != text.string:
                raise LefError(f"labels {named[root]} and {text.string} are on one net")
            named[root] = text.string

    groups = {}
    for i, (layer, polygon) in enumerate(pieces):
        root = find(i)
        key = named.get(root, f"_net{root}")
        groups.setdefault(key, {}).setdefault(layer, db.Region()).insert(polygon)
    for cut, via, piece in vias:
        root = find(piece)
        groups[named.get(root, f"_net{root}")].setdefault(cut, db.Region()).insert(via)
    return groups


def rectangles(region):
    for polygon in region.merged().decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
        box = polygon.bbox()
        if polygon.area() != box.area():
            raise LefError(f"shape at {box} is not Manhattan")
        yield box


def shield(outline, layer, groups, pins, space):
    """Obstruction over the whole outline on one layer, cut back by space around each pin shape of that layer
    that reaches the outline's edge, so that the router can still enter the pin there."""
    covered = db.Region(outline)
    inside = db.Region(outline.enlarged(-1, -1))
    for pin in pins:
        for polygon in groups.get(pin, {}).get(layer, db.Region()).each():
            if not inside.covering(db.Region(polygon)).is_empty():
                continue
            covered -= db.Region(polygon).sized(space)
    return covered


def macro(layout, cell, site, directions, rules=None, symmetry="X Y", shields=()):
    """LEF MACRO text of a drawn cell; directions maps each pin to INPUT or OUTPUT.

    A cell with no site is written as a block (CLASS BLOCK). Each layer of
    shields is obstructed over the whole outline but at its pins' edge
    access, so that no route of the block passes over the cell on it.
    """
    rules = rules or load()
    outline = _region(layout, cell, rules, "prBoundary").bbox()
    if outline.empty() or outline.left != 0 or outline.bottom != 0:
        raise LefError(f"{cell.name}: prBoundary must start at the origin, found {outline}")
    groups = nets(layout, cell, rules)
    missing = [pin for pin in list(directions) + list(POWER) if pin not in groups]
    if missing:
        raise LefError(f"{cell.name}: no metal labelled {', '.join(missing)}")

    lines = [
        f"MACRO {cell.name}",
        f"  CLASS {'CORE' if site else 'BLOCK'} ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell.name} 0 0 ;",
        f"  SIZE {um(outline.width())} BY {um(outline.height())} ;",
        f"  SYMMETRY {symmetry} ;",
    ] + [f"  SITE {site} ;"] * bool(site)
    for pin in list(directions) + list(POWER):
        lines += [f"  PIN {pin}"]
        if pin in POWER:
            lines += ["    DIRECTION INOUT ;", f"    USE {POWER[pin]} ;", "    SHAPE ABUTMENT ;"]
        else:
            lines += [f"    DIRECTION {directions[pin]} ;", "    USE SIGNAL ;"]
        lines += ["    PORT"]
        for layer in LAYERS:
            if layer in groups[pin]:
                lines.append(f"      LAYER {layer} ;")
                for box in rectangles(groups[pin][layer]):
                    lines.append(f"        RECT {um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)} ;")
        lines += ["    END", f"  END {pin}"]

    unknown = [layer for layer in shields if layer not in SHIELDS]
    if unknown:
        raise LefError(f"{cell.name}: cannot shield {', '.join(unknown)}; layers: {', '.join(SHIELDS)}")
    order = LAYERS + ["Metal5"]
    obstruction = {layer: db.Region() for layer in order}
    for name, shapes in groups.items():
        if name in directions or name in POWER:
            continue
        for layer, region in shapes.items():
            obstruction[layer] += region
    for layer in shields:
        obstruction[layer] = shield(outline, layer, groups, list(directions), rules.dbu(rules.drc["m2_space"]))
    if any(not r.is_empty() for r in obstruction.values()):
        lines.append("  OBS")
        for layer in order:
            if obstruction[layer].is_empty():
                continue
            lines.append(f"    LAYER {layer} ;")
            for box in rectangles(obstruction[layer]):
                lines.append(f"      RECT {um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)} ;")
        lines.append("  END")
    lines.append(f"END {cell.name}")
    return "\n".join(lines) + "\n"


def header(command):
    return "\n".join([
        f"# Generated by {command}; do not edit.",
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
    ])


def site_definitions(rules):
    """{name: SITE text} of our own sites."""
    texts = {}
    for name, site in rules.site.items():
        if name == "CoreSite":
            continue                  # the kit's own LEF defines it
        texts[name] = "\n".join([
            f"SITE {name}",
            "  CLASS CORE ;",
            f"  SYMMETRY {site['symmetry']} ;",
            f"  SIZE {site['width']:.2f} BY {site['height']:.2f} ;",
            f"END {name}",
            "",
        ])
    return texts


def sites(command, rules=None):
    return header(command) + "".join(site_definitions(rules or load()).values()) + "END LIBRARY\n"


def cell_lef(layout, cell, site, directions, command, rules=None, shields=()):
    return header(command) + "\n" + macro(layout, cell, site, directions, rules, shields=shields) + "\nEND LIBRARY\n"


# LIBRARY LEF
def macro_of(text, name, source):
    """The MACRO section of one cell's LEF, from its MACRO line to its END line."""
    found = re.findall(r"^MACRO (\S+)$", text, re.M)
    if found != [name]:
        raise LefError(f"{source}: expected the one macro {name}, found {', '.join(found) or 'none'}")
    match = re.search(rf"^MACRO {name}\n.*?^END {name}\n", text, re.S | re.M)
    if not match:
        raise LefError(f"{source}: macro {name} has no END {name}")
    return match.group(0)


def library(command, macros, rules=None):
    """One LEF with our sites and then every macro of `macros`, so that a single read_lef suffices.

    The sites come first because OpenROAD resolves a macro's SITE as it
    reads it (ODB-0186 leaves the macro without one otherwise).
    """
    definitions = site_definitions(rules or load())
    for text in macros:
        for site in re.findall(r"^  SITE (\S+) ;$", text, re.M):
            if site not in definitions and site != "CoreSite":
                raise LefError(f"{text.split()[1]} sits on {site}, which is neither ours nor the kit's")
    return header(command) + "".join(definitions.values()) + "".join("\n" + text for text in macros) \
        + "\nEND LIBRARY\n"
