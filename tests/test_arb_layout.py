import klayout.db as db
import pytest

from osmira.pcells import arb, pufsw
from osmira.pcells.primitives import new_layout, nm
from osmira.rules import load

RULES = load()
HEIGHT = 2 * RULES.row_height()
TURN = db.Trans(db.Trans.R180, nm(arb.TURN_X), nm(HEIGHT))
STRIP = nm(0.48)                  # left of it only rails, wells and the outline
WINDOW = db.Region(db.Box(STRIP, nm(-1.0), nm(arb.WIDTH), nm(HEIGHT + 1.0)))
DRAWN = ["Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "pSD", "NWell", "prBoundary", "Metal1_pin"]
GRID = nm(RULES.grid)


def drawn(module=arb):
    layout, rules = new_layout()
    cell = layout.create_cell("top")
    module.draw(layout, cell, rules)
    return layout, cell


def shapes(layout, cell, name):
    return cell.shapes(layout.layer(*RULES.layers[name]))


def region(layout, cell, name):
    return db.Region(shapes(layout, cell, name))


def labels(layout, cell):
    found = {}
    for shape in shapes(layout, cell, "Metal1_text").each(db.Shapes.STexts):
        found.setdefault(shape.text.string, []).append(db.Point(shape.text.x, shape.text.y))
    return found


def asymmetric(layout, cell):
    """Layers that are empty in the window or differ there from their image under the turn."""
    found = []
    for name in DRAWN:
        own = region(layout, cell, name) & WINDOW
        image = own.transformed(TURN) & WINDOW
        if own.is_empty() or not (own ^ image).is_empty():
            found.append(name)
    return found


def strap(layout, cell, point):
    """Box of the Metal2 column through a pin, or None where it is not one straight strap."""
    spot = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
    piece = region(layout, cell, "Metal2").interacting(spot)
    side = nm(RULES.drc["m2_width"] / 2)
    column = piece & db.Region(db.Box(point.x - side, nm(-1.0), point.x + side, nm(HEIGHT + 1.0)))
    box = column.bbox()
    if column.is_empty() or column.area() != box.area() or box.width() != 2 * side:
        return None
    return box


def shape_at(layout, cell, name, x, y):
    found = [s for s in shapes(layout, cell, name).each() if s.polygon.inside(db.Point(nm(x), nm(y)))]
    assert len(found) == 1, (name, x, y)
    return found[0]


@pytest.fixture(scope="module")
def cell():
    return drawn()


@pytest.fixture(scope="module")
def stage():
    return drawn(pufsw)


# OUTLINE
def test_outline(cell):
    outline = region(*cell, "prBoundary").bbox()
    assert outline == db.Box(0, 0, nm(3.84), nm(7.56))


# INPUT STRAPS
@pytest.mark.parametrize("name, x, upper", [("A", 1.23, False), ("B", 3.09, True)])
def test_input_on_switch_strap(cell, stage, name, x, upper):
    [point] = labels(*cell)[name]
    [reference] = labels(*stage)[name]
    assert point.x == reference.x == nm(x)
    assert (point.y > nm(HEIGHT / 2)) == upper
    assert not (region(*cell, "Via1") & db.Region(db.Box(point, point).enlarged(1))).is_empty()
    assert strap(*cell, point) is not None
    assert strap(*cell, point) == strap(*stage, reference)


def test_strap_moved_one_grid_step_found():
    layout, cell = drawn()
    [point] = labels(layout, cell)["A"]
    piece = shape_at(layout, cell, "Metal2", 1.23, 3.0)
    piece.polygon = piece.polygon.moved(GRID, 0)
    assert strap(layout, cell, point) is None


def test_strap_short_by_one_grid_step_found(stage):
    layout, cell = drawn()
    [point] = labels(layout, cell)["A"]
    [reference] = labels(*stage)["A"]
    piece = shape_at(layout, cell, "Metal2", 1.23, 3.0)
    top = strap(layout, cell, point).top
    cut = db.Region(piece.polygon) - db.Region(db.Box(nm(1.0), top - GRID, nm(1.5), top))
    shapes(layout, cell, "Metal2").erase(piece)
    shapes(layout, cell, "Metal2").insert(cut)
    assert strap(layout, cell, point).top == strap(*stage, reference).top - GRID
    assert "Metal2" in asymmetric(layout, cell)


# POINT SYMMETRY
def test_halves_are_turned_images(cell):
    assert asymmetric(*cell) == []


def test_strip_holds_rails_only(cell):
    strip = db.Region(db.Box(nm(-1.0), nm(-1.0), STRIP, nm(HEIGHT + 1.0)))
    rails = db.Region()
    for level in (0.0, HEIGHT / 2, HEIGHT):
        rails.insert(db.Box(nm(-1.0), nm(level - 0.22), STRIP, nm(level + 0.22)))
    for name in ("GatPoly", "Via1", "Metal2"):
        assert (region(*cell, name) & strip).is_empty(), name
    for name in ("Activ", "Cont", "Metal1"):
        assert ((region(*cell, name) & strip) - rails).is_empty(), name


def test_missing_via_found():
    layout, cell = drawn()
    shapes(layout, cell, "Via1").erase(shape_at(layout, cell, "Via1", arb.X_STACK_L, arb.Y_BRIDGE))
    assert asymmetric(layout, cell) == ["Via1"]


def test_gate_moved_one_grid_step_found():
    layout, cell = drawn()
    gate = shape_at(layout, cell, "GatPoly", arb.G_FILTER + 0.05, 0.6)
    gate.polygon = gate.polygon.moved(GRID, 0)
    assert asymmetric(layout, cell) == ["GatPoly"]


def test_layer_missing_in_both_halves_found():
    layout, cell = drawn()
    shapes(layout, cell, "Via1").clear()
    assert asymmetric(layout, cell) == ["Via1"]
