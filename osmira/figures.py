import argparse
import math
import re
import sys
import xml.etree.ElementTree as ET
from pathlib import Path
from xml.sax.saxutils import escape

from . import ROOT
from .datasheet import KIT_CORNERS, RESOLUTION_REPORT, DatasheetError, resolution_report
from .files import write_all
from .rules import LAYER_PROPERTIES, TABLE, RuleError, kit_root, load


class FigureError(Exception):
    pass


# LAYER PROPERTIES
COLOUR = re.compile(r"#[0-9a-fA-F]{6}")


def layer_properties(path):
    """{(layer, datatype): (name, fill colour, frame colour)} of a KLayout .lyp file."""
    try:
        root = ET.parse(path).getroot()
    except OSError as err:
        raise FigureError(f"cannot read layer properties {path}: {err.strerror}") from None
    except ET.ParseError as err:
        raise FigureError(f"garbled layer properties {path}: {err}") from None
    if root.tag != "layer-properties":
        raise FigureError(f"{path} is not a KLayout layer-properties file (root <{root.tag}>)")
    found = {}
    for entry in root.iter("properties"):
        source = re.fullmatch(r"\s*(\d+)/(\d+)(@\d+)?\s*", entry.findtext("source") or "")
        if source:
            number = (int(source.group(1)), int(source.group(2)))
            found.setdefault(number, ((entry.findtext("name") or "").strip(),
                                      (entry.findtext("fill-color") or "").strip(),
                                      (entry.findtext("frame-color") or "").strip()))
    if not found:
        raise FigureError(f"garbled layer properties {path}: no entry has a layer/datatype source")
    return found


def colours(properties, number, name, path):
    """(fill, frame) of one layer, both #rrggbb in lower case."""
    if number not in properties:
        raise FigureError(f"{name} ({number[0]}/{number[1]}) is not in {path}")
    _, fill, frame = properties[number]
    for colour in (fill, frame):
        if not COLOUR.fullmatch(colour):
            raise FigureError(f"garbled layer properties {path}: {name} ({number[0]}/{number[1]}) "
                              f"has colour {colour!r}")
    return fill.lower(), frame.lower()


# LAYOUT
# Drawn from the substrate up, each layer over the ones before it. The kit's
# .lyp lists NWell and pSD after GatPoly; they are drawn first here so that
# the well and the implant tint the devices rather than cover them.
STACK = ("NWell", "pSD", "Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4")
OUTLINE = "prBoundary"
WELL_OPACITY = {"NWell": "0.2", "pSD": "0.35"}
FILL_OPACITY = "0.45"

MOST_PIXELS = 960                 # widest layout figure
PIXELS_PER_UM = 50                # small cells
FONT_PIXELS = 12


def read_cell(gds, name):
    import klayout.db as db
    path = Path(gds)
    if not path.is_file():
        raise FigureError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as err:
        raise FigureError(f"cannot read {path}: {err}") from None
    cell = layout.cell(name)
    if cell is None:
        raise FigureError(f"{path} has no cell {name}")
    scale = layout.dbu * 1000
    if abs(scale - round(scale)) > 1e-9 or round(scale) < 1:
        raise FigureError(f"{path} has a database unit of {layout.dbu} um, not a whole number of nm")
    return layout, cell, round(scale)


def layer_polygons(layout, cell, number, scale, flat=True):
    """Merged polygons of one layer in nm, each as its hull and holes, in a fixed order; the cell's own
    shapes only unless flat."""
    import klayout.db as db
    index = layout.find_layer(*number)
    if index is None:
        return []
    region = db.Region(cell.begin_shapes_rec(index) if flat else cell.shapes(index))
    if scale != 1:
        region.transform(db.ICplxTrans(scale))
    polygons = []
    for polygon in region.merged().each():
        contours = [[(p.x, p.y) for p in polygon.each_point_hull()]]
        contours += [[(p.x, p.y) for p in polygon.each_point_hole(n)] for n in range(polygon.holes())]
        polygons.append(contours)
    return sorted(polygons, key=lambda contours: (min(y for _, y in contours[0]), min(x for x, _ in contours[0]),
                                                  contours))


def path_data(polygons):
    """SVG path data with relative steps: h and v for Manhattan edges, l otherwise; z closes each contour."""
    words, at = [], None
    for contours in polygons:
        for points in contours:
            x, y = points[0]
            words.append(f"M{x} {y}" if at is None else f"m{x - at[0]} {y - at[1]}")
            for (x1, y1), (x2, y2) in zip(points, points[1:]):
                if y1 == y2:
                    words.append(f"h{x2 - x1}")
                elif x1 == x2:
                    words.append(f"v{y2 - y1}")
                else:
                    words.append(f"l{x2 - x1} {y2 - y1}")
            words.append("z")
            at = (x, y)
    return "".join(words)


def bounds(polygons):
    xs = [x for contours in polygons for x, _ in contours[0]]
    ys = [y for contours in polygons for _, y in contours[0]]
    return min(xs), min(ys), max(xs), max(ys)


def bar_length(width_nm):
    """Largest 1, 2 or 5 times a power of ten, in nm, that is at most a quarter of the width."""
    best = 1
    for power in range(0, 9):
        for step in (1, 2, 5):
            if step * 10 ** power <= width_nm / 4:
                best = step * 10 ** power
    return best


def um_label(nm):
    return f"{nm / 1000:g} &#181;m"


def layout_svg(name, gds, lyp=None, rules_path=TABLE):
    lyp = Path(lyp) if lyp else kit_root() / LAYER_PROPERTIES
    properties = layer_properties(lyp)
    numbers = load(rules_path).layers
    missing = [layer for layer in (*STACK, OUTLINE) if layer not in numbers]
    if missing:
        raise FigureError(f"{rules_path} [layers] lacks {', '.join(missing)}")
    styles = {layer: colours(properties, numbers[layer], layer, lyp) for layer in (*STACK, OUTLINE)}

    layout, cell, scale = read_cell(gds, name)
    outline = layer_polygons(layout, cell, numbers[OUTLINE], scale, flat=False)
    if not outline:
        raise FigureError(f"{name} in {gds} has no outline of its own on {OUTLINE} "
                          f"({numbers[OUTLINE][0]}/{numbers[OUTLINE][1]})")
    drawn = [(layer, polygons) for layer in STACK if (polygons := layer_polygons(layout, cell, numbers[layer], scale))]

    # figure size: whole pixels per um, a pixel a whole number of nm
    left, bottom, right, top = bounds(outline + [p for _, polygons in drawn for p in polygons])
    width, height = right - left, top - bottom
    pixels_per_um = max(1, min(PIXELS_PER_UM, MOST_PIXELS * 1000 // (width + 2000)))
    pixel = math.ceil(1000 / pixels_per_um)
    font = FONT_PIXELS * pixel
    margin = font
    swatch = font
    line = round(1.6 * font)

    # legend: a column to the right of a tall cell, rows below a wide one
    entry_width = 7 * font
    band_top = -bottom + margin
    legend = []
    if height > width:
        x0, y0 = right + 2 * margin, -top
        for k, (layer, _) in enumerate(drawn):
            legend.append((layer, x0, y0 + k * line))
        legend_right = x0 + entry_width
    else:
        per_row = max(1, width // entry_width)
        x0, y0 = left, band_top + 2 * line
        for k, (layer, _) in enumerate(drawn):
            legend.append((layer, x0 + (k % per_row) * entry_width, y0 + (k // per_row) * line))
        legend_right = right
    bar = bar_length(width)
    lowest = max([band_top + 2 * line] + [y + line for _, _, y in legend])

    view_left, view_top = left - margin, -top - margin
    view_width = max(right, legend_right) + margin - view_left
    view_height = lowest + margin - view_top
    pixels = (math.ceil(view_width / pixel), math.ceil(view_height / pixel))

    out = [
        f"<!-- generated by python -m osmira.figures layout {name}, do not edit -->",
        f'<svg xmlns="http://www.w3.org/2000/svg" width="{pixels[0]}" height="{pixels[1]}" '
        f'viewBox="{view_left} {view_top} {pixels[0] * pixel} {pixels[1] * pixel}" '
        f'font-family="sans-serif" font-size="{font}">',
        f"<title>{escape(name)} layout</title>",
        f'<rect x="{view_left}" y="{view_top}" width="{pixels[0] * pixel}" height="{pixels[1] * pixel}" fill="#ffffff"/>',
        f'<g transform="scale(1 -1)" stroke-width="{pixel}" stroke-linejoin="miter">',
    ]
    for layer, polygons in drawn:
        fill, frame = styles[layer]
        out.append(f'<path id="{layer}" fill="{fill}" fill-opacity="{WELL_OPACITY.get(layer, FILL_OPACITY)}" '
                   f'fill-rule="evenodd" stroke="{frame}" d="{path_data(polygons)}"/>')
    out.append(f'<path id="{OUTLINE}" fill="none" stroke="{styles[OUTLINE][1]}" stroke-width="{2 * pixel}" '
               f'd="{path_data(outline)}"/>')
    out.append("</g>")

    # scale bar under the cell's left edge
    y = band_top + line
    out += [
        '<g id="scale">',
        f'<path d="M{left} {y - swatch // 2}v{swatch // 2}h{bar}v{-(swatch // 2)}" fill="none" stroke="#000000" '
        f'stroke-width="{2 * pixel}"/>',
        f'<text x="{left + bar + margin // 2}" y="{y}">{um_label(bar)}</text>',
        "</g>",
    ]
    out.append('<g id="legend">')
    for layer, x, y in legend:
        fill, frame = styles[layer]
        out += [f'<rect x="{x}" y="{y}" width="{swatch}" height="{swatch}" fill="{fill}" '
                f'fill-opacity="{WELL_OPACITY.get(layer, FILL_OPACITY)}" stroke="{frame}" stroke-width="{pixel}"/>',
                f'<text x="{x + swatch + margin // 2}" y="{y + swatch}">{layer}</text>']
    out += ["</g>", "</svg>"]
    return "\n".join(out) + "\n"


# RESOLUTION PLOT
CORNER_COLOURS = {"typ": "#1f5fa8", "slow": "#c0392b"}
PLOT = (640, 400)                 # pixels
FRAME = (72, 40, 600, 344)        # left, top, right, bottom of the axes' frame
Y_TICKS_MOST = 8


def skew_decades(skews):
    """(low, high) decades of the log axis; at least 0.1 to 10 ps."""
    if any(skew <= 0 for skew in skews):
        raise FigureError(f"skews must be positive on a log axis, not {min(skews):g} ps")
    low = min(-1, math.floor(math.log10(min(skews)) + 1e-9))
    high = max(1, math.ceil(math.log10(max(skews)) - 1e-9))
    return low, high


def time_axis(most):
    """(top, step) of a linear axis from 0, with 1, 2 or 5 times a power of ten per step."""
    power = 10 ** math.floor(math.log10(most)) if most > 0 else 1
    for step in (power / 10, power / 5, power / 2, power, 2 * power, 5 * power, 10 * power):
        if math.ceil(most / step) <= Y_TICKS_MOST:
            top = math.ceil(most / step) * step
            return (top + step if math.isclose(top, most) else top), step
    raise FigureError(f"no axis for {most} ps")


def resolution_svg(report=RESOLUTION_REPORT):
    try:
        resolution, _, generated = resolution_report(report)
    except DatasheetError as err:
        raise FigureError(str(err)) from None
    series = {(corner, first): sorted((skew, value) for (c, skew, f), value in resolution.items()
                                      if (c, f) == (corner, first))
              for corner in KIT_CORNERS for first in "AB"}
    points = [point for values in series.values() for point in values]
    low, high = skew_decades([skew for skew, _ in points])
    top, step = time_axis(max(value for _, value in points))
    left, upper, right, lower = FRAME

    def x_of(skew):
        return left + (right - left) * (math.log10(skew) - low) / (high - low)

    def y_of(value):
        return lower - (lower - upper) * value / top

    bench = generated.removeprefix("generated by ").split(",")[0]
    out = [
        f"<!-- generated by python -m osmira.figures resolution from the report of {bench}, do not edit -->",
        f'<svg xmlns="http://www.w3.org/2000/svg" width="{PLOT[0]}" height="{PLOT[1]}" '
        f'viewBox="0 0 {PLOT[0]} {PLOT[1]}" font-family="sans-serif" font-size="12">',
        "<title>osm_arb_2 resolution time against skew</title>",
        f'<rect width="{PLOT[0]}" height="{PLOT[1]}" fill="#ffffff"/>',
        f'<text x="{(left + right) / 2:.1f}" y="24" text-anchor="middle" font-size="14">'
        "osm_arb_2 resolution time against skew</text>",
    ]

    # grid and ticks
    out.append('<g id="x-axis" stroke="#000000">')
    for decade in range(low, high + 1):
        for step_x in range(1, 10):
            skew = step_x * 10.0 ** decade
            if decade == high and step_x > 1:
                break
            x = x_of(skew)
            if step_x == 1:
                out.append(f'<path d="M{x:.1f} {upper}V{lower}" stroke="#d0d0d0"/>')
                out.append(f'<path d="M{x:.1f} {lower}v6"/>')
                out.append(f'<text x="{x:.1f}" y="{lower + 20}" text-anchor="middle" stroke="none">{skew:g}</text>')
            else:
                out.append(f'<path d="M{x:.1f} {lower}v3"/>')
    out.append(f'<text x="{(left + right) / 2:.1f}" y="{lower + 44}" text-anchor="middle" stroke="none">'
               "skew between the launch edges (ps)</text>")
    out.append("</g>")
    out.append('<g id="y-axis" stroke="#000000">')
    for k in range(round(top / step) + 1):
        value = k * step
        y = y_of(value)
        if 0 < k:
            out.append(f'<path d="M{left} {y:.1f}H{right}" stroke="#d0d0d0"/>')
        out.append(f'<path d="M{left} {y:.1f}h-6"/>')
        out.append(f'<text x="{left - 10}" y="{y + 4:.1f}" text-anchor="end" stroke="none">{value:g}</text>')
    out.append(f'<text transform="translate(20 {(upper + lower) / 2:.1f}) rotate(-90)" text-anchor="middle" '
               'stroke="none">resolution time (ps)</text>')
    out.append("</g>")
    out.append(f'<rect id="frame" x="{left}" y="{upper}" width="{right - left}" height="{lower - upper}" fill="none" '
               'stroke="#000000"/>')

    # series: colour by corner, a filled circle for A first and an open square for B first
    for (corner, first), values in series.items():
        colour = CORNER_COLOURS.get(corner, "#000000")
        dash = "" if first == "A" else ' stroke-dasharray="5 3"'
        out.append(f'<g id="{corner}-{first}" stroke="{colour}" stroke-width="1.5">')
        out.append(f'<polyline fill="none"{dash} points="'
                   + " ".join(f"{x_of(skew):.1f},{y_of(value):.1f}" for skew, value in values) + '"/>')
        for skew, value in values:
            title = f"<title>{corner}, {first} first, {skew:g} ps: {value:g} ps</title>"
            x, y = x_of(skew), y_of(value)
            if first == "A":
                out.append(f'<circle cx="{x:.1f}" cy="{y:.1f}" r="3.5" fill="{colour}">{title}</circle>')
            else:
                out.append(f'<rect x="{x - 3.5:.1f}" y="{y - 3.5:.1f}" width="7" height="7" fill="none">'
                           f"{title}</rect>")
        out.append("</g>")

    # legend in the empty upper right of the frame
    out.append('<g id="legend">')
    for k, (corner, first) in enumerate(series):
        colour = CORNER_COLOURS.get(corner, "#000000")
        x, y = right - 150, upper + 18 + 18 * k
        dash = "" if first == "A" else ' stroke-dasharray="5 3"'
        out.append(f'<path d="M{x} {y}h28" stroke="{colour}" stroke-width="1.5"{dash}/>')
        if first == "A":
            out.append(f'<circle cx="{x + 14}" cy="{y}" r="3.5" fill="{colour}" stroke="{colour}"/>')
        else:
            out.append(f'<rect x="{x + 10.5}" y="{y - 3.5}" width="7" height="7" fill="none" stroke="{colour}" '
                       'stroke-width="1.5"/>')
        out.append(f'<text x="{x + 36}" y="{y + 4}">{corner}, {first} first</text>')
    out += ["</g>", "</svg>"]
    return "\n".join(out) + "\n"


# COMMAND
def write(out, name, text):
    out = Path(out)
    try:
        write_all(out, {name: text})
    except OSError as err:
        raise FigureError(f"cannot write {out / name}: {err.strerror or err}") from None
    return out / name


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m osmira.figures", allow_abbrev=False)
    commands = parser.add_subparsers(dest="figure", required=True)
    layout = commands.add_parser("layout", help="a cell's layout from its GDS")
    layout.add_argument("cell")
    layout.add_argument("--gds", help="default build/gds/CELL.gds")
    layout.add_argument("--lyp", help="KLayout layer properties, default the kit's")
    layout.add_argument("--rules", default=str(TABLE))
    layout.add_argument("--out", required=True)
    plot = commands.add_parser("resolution", help="the arbiter's resolution time against skew")
    plot.add_argument("--report", default=str(RESOLUTION_REPORT))
    plot.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    try:
        if args.figure == "layout":
            gds = args.gds or ROOT / "build" / "gds" / f"{args.cell}.gds"
            path = write(args.out, f"{args.cell}.svg", layout_svg(args.cell, gds, args.lyp, args.rules))
        else:
            path = write(args.out, "osm_arb_2_resolution.svg", resolution_svg(args.report))
    except (FigureError, RuleError) as err:
        print(f"osmira.figures: {err}", file=sys.stderr)
        return 1
    print(f"wrote {path} ({path.stat().st_size} bytes)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
