import re

import klayout.db as db

from ..rules import load
from . import arb, puf8, pufsw

PIN_NAME = re.compile(r"^[A-Z][A-Z0-9]*$")
TAKEN = {"A", "B", "Y_A", "Y_B", "VDD", "VSS", "N_A", "N_B"}


class ParameterError(ValueError):
    pass


def challenge_pin(value):
    if not isinstance(value, str) or not PIN_NAME.match(value) or value in TAKEN or value + "_N" in TAKEN:
        raise ParameterError(f"challenge_pin {value!r} is not a free pin name (capitals and digits)")
    return value


class PufSwitch2(db.PCellDeclarationHelper):
    """Double-height dual-rail SRCMOS PUF switch stage."""

    def __init__(self):
        super().__init__()
        self.param("challenge_pin", self.TypeString, "Challenge pin (its complement adds _N)", default="C")

    def display_text_impl(self):
        return f"osm_pufsw_2({self.challenge_pin})"

    def produce_impl(self):
        pufsw.draw(self.layout, self.cell, load(), challenge=challenge_pin(self.challenge_pin))


class Arbiter2(db.PCellDeclarationHelper):
    """Double-height arbiter: cross-coupled NAND latch with a symmetric output filter."""

    def display_text_impl(self):
        return "osm_arb_2"

    def produce_impl(self):
        arb.draw(self.layout, self.cell, load())


class Puf8(db.PCellDeclarationHelper):
    """PUF slice: eight osm_pufsw_2 stages and osm_arb_2, abutted and wired."""

    def display_text_impl(self):
        return "osm_puf8"

    def produce_impl(self):
        # the stages are variants of their own PCells in this layout, so the
        # slice places the same cells that are built on their own
        cells = {name: self.layout.create_cell(name, {}).cell_index() for name in ("osm_pufsw_2", "osm_arb_2")}
        puf8.draw(self.layout, self.cell, load(), cells)


class Library(db.Library):
    def __init__(self, declarations):
        super().__init__()
        self.description = "osmira security cells for IHP SG13G2"
        for name, declaration in declarations.items():
            self.layout().register_pcell(name, declaration())
        self.register("osmira")


_library = None


def library(declarations):
    """The osmira KLayout library, registered once with every PCell of `declarations` {name: class}."""
    global _library
    if _library is None:
        _library = Library(declarations)
    return _library


def check_parameters(name, declaration, checks, parameters):
    """Validate string parameters of a cell; return them with defaults filled in."""
    known = {p.name: p.default for p in declaration().get_parameters()}
    values = dict(known)
    for key, value in parameters.items():
        if not known:
            raise ParameterError(f"{name} takes no parameters, but {key!r} was given")
        if key not in known:
            raise ParameterError(f"{name} has no parameter {key!r}; parameters: {', '.join(known)}")
        values[key] = checks[key](value)
    return values


def instantiate(name, declarations, checks, parameters):
    """A flat layout holding one top cell `name` drawn by its PCell of `declarations`."""
    values = check_parameters(name, declarations[name], checks, parameters)
    lib = library(declarations)
    variant = lib.layout().create_cell(name, values)
    # KLayout prints a failing produce_impl and goes on, so look for the outline
    outline = lib.layout().find_layer(*load().layers["prBoundary"])
    if variant is None or outline is None or variant.bbox_per_layer(outline).empty():
        raise ParameterError(f"the PCell {name} drew no outline; its error is printed above")
    layout = db.Layout()
    layout.dbu = lib.layout().dbu
    top = layout.create_cell(name)
    top.copy_tree(variant)

    # a variant made earlier in the session may hold a PCell's plain name, so
    # the cells placed below the top take their PCell's name back
    renamed = {}
    for index in variant.called_cells():
        source = lib.layout().cell(index)
        if source.is_pcell_variant() and source.name != source.basic_name():
            if source.basic_name() in renamed.values():
                raise ParameterError(f"{name} places two variants of {source.basic_name()}")
            renamed[source.name] = source.basic_name()
    for old, new in renamed.items():
        layout.cell(old).name = new
    return layout, top, values
