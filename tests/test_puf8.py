import re

import klayout.db as db
import pytest

from osmira import ROOT, cell, lef, verilog
from osmira.circuits import arb as arb_circuit
from osmira.circuits import puf8 as puf8_circuit
from osmira.circuits import pufsw as pufsw_circuit
from osmira.pcells import puf8
from osmira.pcells.primitives import new_layout, nm
from osmira.rules import load

RULES = load()
HEIGHT = 2 * RULES.row_height()
RAIL = RULES.row_height()
GRID = nm(RULES.grid)
WIRE = nm(RULES.drc["m2_width"])
MIRROR = db.Trans(db.Trans.M0, nm(puf8.B_SHIFT), nm(HEIGHT))
CASES = ROOT / "tests" / "cases" / "puf8_balance"


def drawn():
    layout, rules = new_layout()
    top = layout.create_cell("osm_puf8")
    puf8.draw(layout, top, rules)
    return layout, top


def own(layout, top, name):
    """Shapes drawn in the top cell itself, not in the stages."""
    return top.shapes(layout.layer(*RULES.layers[name]))


def point(x, y):
    return db.Region(db.Box(nm(x) - 1, nm(y) - 1, nm(x) + 1, nm(y) + 1))


def turn(x):
    """The turn of the cell whose centre is at x."""
    return db.Trans(db.Trans.R180, nm(2 * x), nm(HEIGHT))


def replace(shapes, region):
    """Swap the top cell's shapes on one layer for a region."""
    shapes.clear()
    shapes.insert(region)


# RACE WIRES
# Wire k of a rail runs from the output strap of stage k to the data strap of
# cell k + 1, where cell 8 is the arbiter.
def ends(rail, k):
    """(start, end) stack centres of wire k in um."""
    start, end = k * puf8.STAGE, (k + 1) * puf8.STAGE
    if rail == "A":
        return (start + puf8.X_STRAP, puf8.Y_OUT), (end + puf8.X_STRAP, puf8.Y_IN)
    x = puf8.STAGE - puf8.X_STRAP
    return (start + x, HEIGHT - puf8.Y_OUT), (end + x, HEIGHT - puf8.Y_IN)


def stub_region(rail, k):
    """The table's stub of wire k: its step at X_JOG run on below the run, rail A's frame mirrored for B."""
    found, length = puf8.STUBS.get(k, (None, 0.0))
    if found != rail or not length:
        return db.Region()
    jog = (k + 1) * puf8.STAGE + puf8.X_JOG
    low = puf8.Y_RUN - RULES.drc["m2_width"] / 2
    box = db.Region(db.Box(nm(jog) - WIRE // 2, nm(low - length), nm(jog) + WIRE // 2, nm(low)))
    return box.transformed(MIRROR) if rail == "B" else box


def wires(layout, top):
    """{(rail, k): {layer: Region}}: the Metal4 of each stage-to-stage wire and its stacks, or None."""
    metal4 = db.Region(own(layout, top, "Metal4")).merged()
    metal3 = db.Region(own(layout, top, "Metal3")).merged()
    found = {}
    for rail in ("A", "B"):
        for k in range(puf8.STAGES):
            _, end = ends(rail, k)
            run = metal4.interacting(point(*end))
            if run.count() != 1:
                found[rail, k] = None
                continue
            via3 = db.Region(own(layout, top, "Via3")).interacting(run)
            pads = metal3.interacting(via3)
            via2 = db.Region(own(layout, top, "Via2")).interacting(pads)
            found[rail, k] = {"Metal4": run, "Via3": via3, "Metal3": pads, "Via2": via2}
    return found


def pads(wire, rail, k):
    """A wire's Metal3 pads as A0's would stand: moved back, and for B turned back in its cells."""
    back = db.Trans(-nm(k * puf8.STAGE), 0)
    if rail == "A":
        return wire["Metal3"].transformed(back)
    start, end = db.Region(), db.Region()
    for polygon in wire["Metal3"].each():
        centre = polygon.bbox().center().x
        if centre < nm((k + 1) * puf8.STAGE):
            start.insert(polygon.transformed(turn((k + 0.5) * puf8.STAGE)))
        else:
            end.insert(polygon.transformed(turn((k + 1.5) * puf8.STAGE)))
    return (start + end).transformed(back)


def wire_faults(layout, top):
    """What differs from one wire per stage, each A0 without its stub moved, B its mirror image, plus its stub."""
    found = wires(layout, top)
    faults = []
    for (rail, k), wire in found.items():
        if wire is None:
            faults.append(f"{rail}{k}: no single Metal4 run at the data strap")
            continue
        want = sorted(db.Point(nm(x), nm(y)) for x, y in ends(rail, k))
        for cut in ("Via3", "Via2"):
            cuts = sorted(polygon.bbox().center() for polygon in wire[cut].each())
            if cuts != want:
                faults.append(f"{rail}{k}: {cut} at {cuts}, not {want}")
    if faults:
        return faults
    bare = found["A", 0]["Metal4"] - stub_region("A", 0)
    first_pads = found["A", 0]["Metal3"]
    for (rail, k), wire in found.items():
        move = db.Trans(nm(k * puf8.STAGE), 0) * (MIRROR if rail == "B" else db.Trans())
        stub = stub_region(rail, k)
        if not ((wire["Metal4"] - bare.transformed(move)) ^ stub).is_empty():
            faults.append(f"{rail}{k}: Metal4 differs from A0 moved to stage {k} with its stub")
        if not (pads(wire, rail, k) ^ first_pads).is_empty():
            faults.append(f"{rail}{k}: Metal3 pads differ from A0's")
    return faults


@pytest.fixture(scope="module")
def slice_cell():
    return drawn()


@pytest.fixture(scope="module")
def found(slice_cell):
    return wires(*slice_cell)


# OUTLINE AND PLACEMENT
def test_outline(slice_cell):
    layout, top = slice_cell
    outline = db.Region(top.begin_shapes_rec(layout.layer(*RULES.layers["prBoundary"]))).bbox()
    assert outline == db.Box(0, 0, nm(38.40), nm(7.56))
    assert outline.width() == 80 * nm(RULES.site["osm_dh"]["width"])


def test_stages_abut(slice_cell):
    layout, top = slice_cell
    placed = sorted((i.trans.disp.x, layout.cell(i.cell_index).name) for i in top.each_inst())
    assert placed == [(nm(k * 4.32), "osm_pufsw_2") for k in range(8)] + [(nm(34.56), "osm_arb_2")]
    assert all(i.trans.rot == 0 and not i.trans.is_mirror() for i in top.each_inst())


# WIRES
def test_wires_found(found):
    assert sorted(key for key, wire in found.items() if wire is not None) == [
        (rail, k) for rail in ("A", "B") for k in range(8)]


def test_every_wire_alike(slice_cell):
    assert wire_faults(*slice_cell) == []


def test_wires_differ_only_by_their_stubs(found):
    lengths = {key: (wire["Metal4"].area() - stub_region(*key).area()) / WIRE / 1000 for key, wire in found.items()}
    assert len(set(lengths.values())) == 1
    assert lengths["A", 0] == pytest.approx(5.455)
    stubs = {key: stub_region(*key).area() / WIRE / 1000 for key in found}
    assert stubs == pytest.approx({(rail, k): puf8.STUBS[k][1] if puf8.STUBS[k][0] == rail else 0.0
                                   for rail, k in found})


def test_one_stub_a_position():
    assert sorted(puf8.STUBS) == list(range(8))
    assert all(rail in ("A", "B") and length > 0 for rail, length in puf8.STUBS.values())


def test_wire_spans_one_stage(found):
    for key, wire in found.items():
        xs = sorted(polygon.bbox().center().x for polygon in wire["Via3"].each())
        assert xs[-1] - xs[0] == nm(4.32), key


def test_metal4_stays_inside_the_outline(slice_cell):
    """Half of Mn.b inside every edge, but for L's pad at the top edge."""
    layout, top = slice_cell
    margin = nm(RULES.edges["keepout_metal2"])
    inner = db.Region(db.Box(margin, margin, nm(puf8.WIDTH) - margin, nm(HEIGHT) - margin))
    pad = db.Region(db.Box(nm(puf8.X_STEM - puf8.PAD_WIDTH / 2), nm(HEIGHT) - margin,
                           nm(puf8.X_STEM + puf8.PAD_WIDTH / 2), nm(HEIGHT)))
    assert (db.Region(own(layout, top, "Metal4")) - inner - pad).is_empty()


def test_stage_pieces_equal_in_metal(slice_cell, found):
    """The stage metal at both ends of A and B of each position is the same on every layer up to Metal3."""
    groups = lef.nets(*slice_cell)
    for k in range(8):
        areas = []
        for rail in ("A", "B"):
            pieces = [g for g in groups.values()
                      if not (g.get("Via2", db.Region()) & found[rail, k]["Via2"]).is_empty()]
            areas.append({name: sum(g.get(name, db.Region()).area() for g in {id(g): g for g in pieces}.values())
                          for name in ("Metal1", "Metal2", "Metal3", "Via1", "Via2")})
        assert areas[0] == areas[1], k


def test_moved_wire_found():
    layout, top = drawn()
    shapes = own(layout, top, "Metal4")
    piece = db.Region(db.Box(nm(3 * puf8.STAGE + 2.5), nm(puf8.Y_RUN) - WIRE // 2,
                             nm(3 * puf8.STAGE + 3.5), nm(puf8.Y_RUN) + WIRE // 2))
    replace(shapes, db.Region(shapes) - piece + piece.moved(0, GRID))
    assert wire_faults(layout, top) == ["A3: Metal4 differs from A0 moved to stage 3 with its stub"]


def test_moved_stub_found():
    layout, top = drawn()
    shapes = own(layout, top, "Metal4")
    stub = stub_region("A", 2)
    replace(shapes, db.Region(shapes) - stub + stub.moved(-GRID, 0))
    assert wire_faults(layout, top) == ["A2: Metal4 differs from A0 moved to stage 2 with its stub"]


def test_short_stub_found():
    layout, top = drawn()
    shapes = own(layout, top, "Metal4")
    stub = stub_region("B", 7)
    box = stub.bbox()
    replace(shapes, db.Region(shapes) - db.Region(db.Box(box.left, box.top - GRID, box.right, box.top)))
    assert wire_faults(layout, top) == ["B7: Metal4 differs from A0 moved to stage 7 with its stub"]


def test_moved_pad_found():
    layout, top = drawn()
    shapes = own(layout, top, "Metal3")
    (x, y), _ = ends("B", 4)
    pad = db.Region(shapes).merged().interacting(point(x, y))
    replace(shapes, db.Region(shapes) - pad + pad.transformed(db.Trans(db.Trans.M90, nm(2 * x), 0)))
    assert wire_faults(layout, top) == ["B4: Metal3 pads differ from A0's"]


def test_dropped_via_found():
    layout, top = drawn()
    (x, y), _ = ends("A", 2)
    shapes = own(layout, top, "Via3")
    replace(shapes, db.Region(shapes) - point(x, y).sized(nm(0.2)))
    assert any(fault.startswith("A2: Via3") for fault in wire_faults(layout, top))


def neighbours(layout, top, wire, move, halo=0.5):
    """Other nets' metal up to Metal3 near a wire's Metal4, moved into the first A wire's frame: {layer: Region}."""
    groups = lef.nets(layout, top)
    near = wire["Metal4"].sized(nm(halo))
    found = {}
    for name in ("Metal1", "Metal2", "Metal3"):
        others = db.Region()
        for shapes in groups.values():
            if not (shapes.get("Metal3", db.Region()) & wire["Metal3"]).is_empty():
                continue
            others += shapes.get(name, db.Region())
        found[name] = (others & near).transformed(move.inverted())
    return found


@pytest.mark.xfail(strict=True, reason=(
    "each stage is turned while both rails run right, so a B wire passes the receiving stage's output strap where "
    "the A wire passes the driving stage's own; on Metal4 that leaves B 0.036 fF heavier a position, which the stubs "
    "make up in the extracted totals rather than in the drawn surroundings"))
def test_a_and_b_wires_have_the_same_neighbours(slice_cell, found):
    k = 3
    a = neighbours(*slice_cell, found["A", k], db.Trans(nm(k * puf8.STAGE), 0))
    b = neighbours(*slice_cell, found["B", k], db.Trans(nm(k * puf8.STAGE), 0) * MIRROR)
    for name in a:
        assert (a[name] ^ b[name]).is_empty(), name


# LAUNCH FORK
CENTRE = (puf8.STAGE / 2, RAIL)
STACKS = [(puf8.X_STRAP, RAIL - puf8.FORK_DROP), (puf8.STAGE - puf8.X_STRAP, RAIL + puf8.FORK_DROP)]


def launch(layout, top):
    """(fork, stem): L's Metal4, split where the stem leaves the top of the fork's rail run."""
    net = db.Region(own(layout, top, "Metal4")).merged().interacting(point(*CENTRE))
    half = WIRE // 2
    above = db.Region(db.Box(0, nm(RAIL) + half, nm(CENTRE[0]) + half, nm(HEIGHT)))
    return net - above, net & above


def fork_faults(layout, top):
    fork, stem = launch(layout, top)
    faults = []
    if not (fork ^ fork.transformed(turn(CENTRE[0]))).is_empty():
        faults.append("the fork is not point-symmetric about stage0's centre")
    want = sorted(db.Point(nm(x), nm(y)) for x, y in STACKS)
    for cut in ("Via3", "Via2"):
        cuts = sorted(p.bbox().center() for p in db.Region(own(layout, top, cut)).interacting(fork.sized(GRID)).each())
        if cuts != want:
            faults.append(f"{cut} under the fork at {cuts}, not {want}")
    foot = stem & db.Region(db.Box(0, nm(RAIL) + WIRE // 2, nm(puf8.STAGE), nm(RAIL) + WIRE // 2 + GRID))
    if foot.is_empty() or foot.bbox().center().x != nm(CENTRE[0]):
        faults.append(f"the stem leaves the fork at {foot.bbox()}, not at its centre")
    if stem.bbox().top != nm(HEIGHT):
        faults.append("the stem does not reach the top edge")
    return faults


def test_fork(slice_cell):
    assert fork_faults(*slice_cell) == []


def test_fork_branches_reach_the_straps(slice_cell):
    fork, _ = launch(*slice_cell)
    for x, y in STACKS:
        assert not (fork & point(x, y)).is_empty()
    assert (fork & point(*CENTRE)).count() == 1


def test_shortened_branch_found():
    layout, top = drawn()
    shapes = own(layout, top, "Metal4")
    x, y = STACKS[0]
    replace(shapes, db.Region(shapes) - db.Region(db.Box(nm(x - 0.1), nm(y - 0.2), nm(x + 0.1), nm(y - 0.1))))
    assert fork_faults(layout, top) == ["the fork is not point-symmetric about stage0's centre"]


def test_stem_off_the_centre_found():
    layout, top = drawn()
    shapes = own(layout, top, "Metal4")
    _, stem = launch(layout, top)
    replace(shapes, db.Region(shapes) - stem + stem.moved(-nm(0.1), 0))
    assert any(fault.startswith("the stem leaves the fork") for fault in fork_faults(layout, top))


# EXTRACTED BALANCE
@pytest.fixture(scope="module")
def extracted(extract):
    return extract("osm_puf8").read_text()


def test_extracted_wiring_is_balanced(extracted):
    figures = puf8_circuit.balance(extracted)
    assert len(figures) == 9
    assert puf8_circuit.balance_faults(extracted) == []


def case(name):
    return (CASES / name).read_text()


def with_value(text, first, second, value):
    """The netlist with the value of the capacitor from first to second replaced."""
    changed, count = re.subn(rf"^(Cw\d+ {first} {second}) \S+$", rf"\g<1> {value}", text, flags=re.M)
    assert count == 1, (first, second)
    return changed


def test_balanced_case():
    labels = [f"Y_A{k}/Y_B{k}" for k in range(8)] + ["L to Y_A0/Y_B0"]
    assert puf8_circuit.balance(case("balanced.spice")) == pytest.approx(dict.fromkeys(labels, 0.0), abs=1e-12)
    assert puf8_circuit.balance_faults(case("balanced.spice")) == []


def changed(*values):
    text = case("balanced.spice")
    for first, second, value in values:
        text = with_value(text, first, second, value)
    return text


# L's coupling moves with the rail's own ground share, so that only the launch figure changes
@pytest.mark.parametrize("values, fault", [
    ([("y_a3", "VSS", "3.5001e-15")], "Y_A3/Y_B3: A less B is +0.0101 fF"),
    ([("y_b3", "VSS", "3.5001e-15")], "Y_A3/Y_B3: A less B is -0.0101 fF"),
    ([("y_a7", "VSS", "3.5001f")], "Y_A7/Y_B7: A less B is +0.0101 fF"),
    ([("L", "y_a0", "1.801e-16"), ("y_a0", "VSS", "3.4799e-15")], "L to Y_A0/Y_B0: A less B is +0.0101 fF"),
    ([("L", "y_b0", "1.801e-16"), ("y_b0", "VSS", "3.4799e-15")], "L to Y_A0/Y_B0: A less B is -0.0101 fF"),
])
def test_just_past_the_limit_found(values, fault):
    faults = puf8_circuit.balance_faults(changed(*values))
    assert len(faults) == 1 and faults[0].startswith(fault)


@pytest.mark.parametrize("values", [
    [("y_a3", "VSS", "3.4999e-15")],
    [("y_b3", "VSS", "3.4999e-15")],
    [("L", "y_a0", "1.799e-16"), ("y_a0", "VSS", "3.4801e-15")],
    [("L", "y_b0", "1.799e-16"), ("y_b0", "VSS", "3.4801e-15")],
])
def test_just_inside_the_limit_passes(values):
    assert puf8_circuit.balance_faults(changed(*values)) == []


@pytest.mark.parametrize("damage, words", [
    (lambda text: re.sub(r"^Cw\d+ .*\by_b5\b.*\n", "", text, flags=re.M), "no capacitance on y_b5"),
    (lambda text: with_value(text, "y_a1", "y_a2", "1.1e-16x"), "is not a SPICE number"),
    (lambda text: re.sub(r"^(Cw\d+ y_b1 y_b2) \S+$", r"\g<1>", text, flags=re.M), "has no value"),
    (lambda text: text.replace(".ends osm_puf8", ""), "no .ends"),
    (lambda text: "", "0 .subckt definitions"),
])
def test_damaged_netlist_refused(damage, words):
    with pytest.raises(puf8_circuit.BalanceError, match=re.escape(words)):
        puf8_circuit.balance_faults(damage(case("balanced.spice")))


# PINS
EDGES = {"Q": {"top"}, "QB": {"bottom"}, "VDD": {"left", "right"}, "VSS": {"left", "right"}}
EDGES |= {f"C{k}{n}": {"bottom", "top"} for k in range(8) for n in ("", "_N")}


def pin_rectangles(text):
    """{pin: [(layer, x1, y1, x2, y2)]} from LEF text, in um."""
    found = {}
    for block in re.finditer(r"^  PIN (\S+)\n(.*?)^  END \1$", text, re.S | re.M):
        layer = None
        for line in block.group(2).splitlines():
            if match := re.match(r"\s*LAYER (\S+) ;", line):
                layer = match.group(1)
            elif match := re.match(r"\s*RECT (\S+) (\S+) (\S+) (\S+) ;", line):
                found.setdefault(block.group(1), []).append((layer, *map(float, match.groups())))
    return found


def reached(rectangles, width=38.40, height=7.56):
    """Edges of the outline that a pin's metal touches."""
    edges = set()
    for layer, x1, y1, x2, y2 in rectangles:
        if not layer.startswith("Metal"):
            continue
        edges |= {name for name, hit in (("left", x1 == 0), ("right", x2 == width),
                                         ("bottom", y1 == 0), ("top", y2 == height)) if hit}
    return edges


@pytest.fixture(scope="module")
def slice_lef(slice_cell):
    layout, top = slice_cell
    return lef.macro(layout, top, None, cell.puf8_directions({}))


def test_pins_on_outline_edge(slice_lef):
    pins = pin_rectangles(slice_lef)
    assert sorted(pins) == sorted(list(EDGES) + ["L"])
    for name, edges in EDGES.items():
        assert reached(pins[name]) == edges, name


def narrow_edges(text, edges):
    """Signal pins whose metal at an edge is narrower than a track pitch across the tracks of its layer."""
    pitch = RULES.tracks["metal2_pitch"]
    found = []
    for name, rectangles in pin_rectangles(text).items():
        if name not in edges or name in ("VDD", "VSS"):
            continue
        for edge in sorted(edges[name]):
            at_edge = [r for r in rectangles if reached([r]) == {edge}]
            spans = [r[3] - r[1] if r[0] in ("Metal2", "Metal4") else r[4] - r[2]
                     for r in at_edge if r[0] in ("Metal2", "Metal3", "Metal4")]
            if max(spans, default=0) < pitch - 1e-9:
                found.append(f"{name} {edge}")
    return found


def test_edge_metal_meets_a_track(slice_lef):
    assert narrow_edges(slice_lef, EDGES) == []


def test_narrow_edge_found(monkeypatch):
    monkeypatch.setattr(puf8, "PAD_WIDTH", 0.2)
    layout, top = drawn()
    found = narrow_edges(lef.macro(layout, top, None, cell.puf8_directions({})), EDGES)
    assert len(found) == 2 * 16 + 2 and "QB bottom" in found


def test_launch_pin_and_metal4_in_the_lef(slice_lef):
    pins = pin_rectangles(slice_lef)
    assert reached(pins["L"]) == {"top"}
    assert narrow_edges(slice_lef, {"L": {"top"}}) == []
    assert "    LAYER Metal4 ;" in slice_lef.split("  OBS")[1]


def covered_ends(layout, top, names):
    """Signal pins whose metal at the top or bottom edge lies under, or within spacing of, another net's."""
    groups = lef.nets(layout, top)
    space = nm(RULES.drc["m2_space"])
    bands = db.Region(db.Box(0, 0, nm(38.40), nm(0.3))) + db.Region(db.Box(0, nm(HEIGHT - 0.3), nm(38.40), nm(HEIGHT)))
    found = []
    for name in names:
        if name in ("VDD", "VSS"):
            continue
        for layer, above in (("Metal2", "Metal3"), ("Metal3", "Metal4"), ("Metal4", None)):
            ends = groups[name].get(layer, db.Region()) & bands
            others = db.Region()
            for other, shapes in groups.items():
                if other != name:
                    others += shapes.get(layer, db.Region()).sized(space - 1)
                    others += shapes.get(above, db.Region()) if above else db.Region()
            if not (ends & others).is_empty():
                found.append(name)
    return found


def test_pin_ends_are_clear(slice_cell):
    assert covered_ends(*slice_cell, list(EDGES) + ["L"]) == []


def test_covered_pin_end_found():
    layout, top = drawn()
    own(layout, top, "Metal3").insert(db.Box(nm(6 * puf8.STAGE - 0.5), nm(0.1), nm(6 * puf8.STAGE + 0.5), nm(0.3)))
    assert sorted(covered_ends(layout, top, EDGES)) == ["C5_N", "C6"]


def test_pin_pulled_off_the_edge_found(slice_cell):
    layout, top = slice_cell
    copy = db.Layout()
    copy.dbu = layout.dbu
    moved = copy.create_cell(top.name)
    moved.copy_tree(top)
    line = [s for s in own(copy, moved, "Metal2").each()
            if s.polygon.inside(db.Point(nm(2 * puf8.STAGE + puf8.X_LINE), nm(0.3)))]
    assert len(line) == 1
    box = line[0].polygon.bbox()
    line[0].polygon = db.Polygon(db.Box(box.left, box.bottom + GRID, box.right, box.top))
    pins = pin_rectangles(lef.macro(copy, moved, None, cell.puf8_directions({})))
    assert reached(pins["C2"]) == {"top"}


def test_supply_rails_span_the_slice(slice_lef):
    pins = pin_rectangles(slice_lef)
    for name, levels in (("VDD", [3.78]), ("VSS", [0.0, 7.56])):
        rails = [r for r in pins[name] if r[0] == "Metal1" and r[1] == 0 and r[3] == 38.40]
        assert sorted((r[2] + r[4]) / 2 for r in rails) == pytest.approx(levels)


# SCHEMATIC
def test_schematic_ports():
    block = puf8_circuit.osm_puf8()
    challenge = [f"C{k}{n}" for k in range(8) for n in ("", "_N")]
    assert block.ports == ["L"] + challenge + ["Q", "QB", "VDD", "VSS"]


def test_schematic_instances():
    block = puf8_circuit.osm_puf8()
    assert [i.cell for i in block.instances] == ["osm_pufsw_2"] * 8 + ["osm_arb_2"]
    ports = pufsw_circuit.ports()
    for k, stage in enumerate(block.instances[:8]):
        named = dict(zip(ports, stage.nets))
        assert (named["C"], named["C_N"]) == (f"C{k}", f"C{k}_N")
        assert (named["VDD"], named["VSS"]) == ("VDD", "VSS")
        if k:
            before = dict(zip(ports, block.instances[k - 1].nets))
            assert (named["A"], named["B"]) == (before["Y_A"], before["Y_B"])
        else:
            assert (named["A"], named["B"]) == ("L", "L")
    last = dict(zip(ports, block.instances[7].nets))
    arbiter = dict(zip(arb_circuit.PORTS, block.instances[8].nets))
    assert (arbiter["A"], arbiter["B"], arbiter["Q"], arbiter["QB"]) == (last["Y_A"], last["Y_B"], "Q", "QB")


def test_schematic_text():
    text = puf8_circuit.osm_puf8().spice("cmd")
    lines = text.splitlines()
    assert lines[0] == "* generated by cmd, do not edit"
    assert lines[1].split()[:2] == [".SUBCKT", "osm_puf8"]
    assert len(lines[1].split()) == 2 + 21
    assert [line.split()[-1] for line in lines if line.startswith("X")] == ["osm_pufsw_2"] * 8 + ["osm_arb_2"]
    assert lines[-1] == ".ENDS"
    assert not any(line.startswith("M") for line in lines)


def test_instance_with_a_missing_port_refused():
    block = puf8_circuit.Block("x", ["A"])
    with pytest.raises(ValueError, match="must connect exactly"):
        block.add("one", "osm_arb_2", arb_circuit.PORTS, {"A": "A"})


def test_launch_is_an_input():
    assert cell.puf8_directions({})["L"] == "INPUT"
    assert not {"A", "B"} & set(cell.puf8_directions({}))


# VIEWS
@pytest.fixture(scope="module")
def views():
    _, texts = cell.views("osm_puf8", {}, "python -m osmira.cell osm_puf8")
    return texts


def test_pcell_places_the_cells_as_built():
    layout, top, _ = cell.draw("osm_puf8")
    names = sorted(layout.cell(i.cell_index).name for i in top.each_inst())
    assert names == ["osm_arb_2"] + ["osm_pufsw_2"] * 8
    for name in ("osm_pufsw_2", "osm_arb_2"):
        alone, alone_top, _ = cell.draw(name)
        placed = layout.cell(name)
        for layer in ("Activ", "GatPoly", "Metal1", "Metal2", "Metal3"):
            number = RULES.layers[layer]
            mine = db.Region(placed.begin_shapes_rec(layout.layer(*number)))
            theirs = db.Region(alone_top.begin_shapes_rec(alone.layer(*number)))
            assert (mine ^ theirs).is_empty(), (name, layer)


def test_lef_is_a_block(views):
    text = views["lef/osm_puf8.lef"]
    assert "  CLASS BLOCK ;" in text
    assert "SITE" not in text
    assert "  SIZE 38.4 BY 7.56 ;" in text
    assert text.splitlines()[0] == "# Generated by python -m osmira.cell osm_puf8; do not edit."


def test_row_cells_stay_core():
    _, texts = cell.views("osm_arb_2", {}, "cmd")
    assert "  CLASS CORE ;" in texts["lef/osm_arb_2.lef"] and "  SITE osm_dh ;" in texts["lef/osm_arb_2.lef"]


def test_verilog_is_structural(views):
    text = views["verilog/osm_puf8.v"]
    assert text.splitlines()[0] == "// Generated by python -m osmira.cell osm_puf8; do not edit."
    assert len(re.findall(r"^\s*osm_pufsw_2 stage\d ", text, re.M)) == 8
    assert len(re.findall(r"^\s*osm_arb_2 arbiter ", text, re.M)) == 1
    assert "specify" not in text
    assert text == verilog.slice_model("osm_puf8", 8, "python -m osmira.cell osm_puf8")


def test_verilog_chain():
    text = verilog.slice_model("osm_puf8", 8, "cmd")
    assert "module osm_puf8 (L, C0, C0_N," in text
    assert "osm_pufsw_2 stage0 (.A(L), .B(L), .C(C0), .C_N(C0_N), .Y_A(Y_A0), .Y_B(Y_B0));" in text
    assert ".A(Y_A6), .B(Y_B6), .C(C7), .C_N(C7_N), .Y_A(Y_A7), .Y_B(Y_B7)" in text
    assert "osm_arb_2 arbiter (.A(Y_A7), .B(Y_B7), .Q(Q), .QB(QB));" in text
