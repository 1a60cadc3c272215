"""The `mosaic_warden` KLayout library and the PCells it registers."""

import klayout.db as db

from .. import tech
from .geometry import LayoutError
from .mos import draw_mos, draw_poly_contact
from .row import draw_contact_array, draw_row, draw_tap

LIBRARY_NAME = "mosaic_warden"


class Mos(db.PCellDeclarationHelper):
    def __init__(self):
        super().__init__()
        self.param("device", self.TypeString, "Device", default=tech.NFET, choices=[(d, d) for d in tech.DEVICES])
        self.param("w", self.TypeDouble, "Finger width (um)", default=0.42)
        self.param("l", self.TypeDouble, "Gate length (um)", default=0.15)
        self.param("fingers", self.TypeInt, "Fingers", default=1)
        self.param("contacts", self.TypeString, "Regions, c or u from left", default="")
        self.param("extra", self.TypeString, "Extra length of each region (um)", default="")
        self.param("poly_below", self.TypeDouble, "Poly below diffusion (um)", default=0.13)
        self.param("poly_above", self.TypeDouble, "Poly above diffusion (um)", default=0.13)

    def display_text_impl(self):
        return f"{self.device} {self.fingers}x{self.w}/{self.l}"

    def produce_impl(self):
        draw_mos(self.cell, self.device, self.w, self.l, self.fingers, self.contacts,
                 self.poly_below, self.poly_above, self.extra)


class PolyContact(db.PCellDeclarationHelper):
    def __init__(self):
        super().__init__()
        directions = [("horizontal", "horizontal"), ("vertical", "vertical")]
        self.param("pad", self.TypeString, "li1 pad direction", default="horizontal", choices=directions)
        self.param("poly_pad", self.TypeString, "Poly pad direction", default="vertical", choices=directions)

    def produce_impl(self):
        draw_poly_contact(self.cell, 0, 0, self.pad, self.poly_pad)


class ContactArray(db.PCellDeclarationHelper):
    def __init__(self):
        super().__init__()
        self.param("cut", self.TypeString, "Cut", default="mcon",
                   choices=[("licon", "licon"), ("mcon", "mcon"), ("via", "via")])
        self.param("width", self.TypeDouble, "Width (um)", default=0.29)
        self.param("height", self.TypeDouble, "Height (um)", default=0.29)
        self.param("below", self.TypeString, "Layer below", default="li1")
        self.param("above", self.TypeString, "Layer above", default="met1")

    def produce_impl(self):
        draw_contact_array(self.cell, self.cut, 0, 0, self.width, self.height, self.below or None, self.above or None)


class Row(db.PCellDeclarationHelper):
    def __init__(self):
        super().__init__()
        self.param("sites", self.TypeInt, "Width in unithd sites", default=1)
        self.param("rows", self.TypeInt, "Rows", default=1)

    def produce_impl(self):
        draw_row(self.cell, self.sites, self.rows)


class Tap(db.PCellDeclarationHelper):
    def __init__(self):
        super().__init__()
        self.param("kind", self.TypeString, "Kind", default="ptap", choices=[("ptap", "ptap"), ("ntap", "ntap")])
        self.param("width", self.TypeDouble, "Width (um)", default=0.29)
        self.param("height", self.TypeDouble, "Height (um)", default=0.41)

    def produce_impl(self):
        draw_tap(self.cell, self.kind, 0, 0, self.width, self.height)


# parameters a request must state; the others have safe defaults
REQUIRED = {"Mos": ("device", "w", "fingers"), "Row": ("sites",), "Tap": ("kind",),
            "ContactArray": ("cut", "width", "height"), "PolyContact": ()}

DRAW = {
    "Mos": lambda cell, v: draw_mos(cell, v["device"], v["w"], v["l"], v["fingers"], v["contacts"],
                                    v["poly_below"], v["poly_above"], v["extra"]),
    "PolyContact": lambda cell, v: draw_poly_contact(cell, 0, 0, v["pad"], v["poly_pad"]),
    "ContactArray": lambda cell, v: draw_contact_array(cell, v["cut"], 0, 0, v["width"], v["height"],
                                                       v["below"] or None, v["above"] or None),
    "Row": lambda cell, v: draw_row(cell, v["sites"], v["rows"]),
    "Tap": lambda cell, v: draw_tap(cell, v["kind"], 0, 0, v["width"], v["height"]),
}

PCELLS = {"Mos": Mos, "PolyContact": PolyContact, "ContactArray": ContactArray, "Row": Row, "Tap": Tap}


class MosaicWardenLibrary(db.Library):
    def __init__(self):
        super().__init__()
        self.description = "mosaic-warden PCells for SKY130"
        for name, declaration in PCELLS.items():
            self.layout().register_pcell(name, declaration())
        self.register(LIBRARY_NAME)


_library = None


def library():
    global _library
    if _library is None:
        _library = db.Library.library_by_name(LIBRARY_NAME) or MosaicWardenLibrary()
    return _library


def _validate(name, params):
    """Refuse a request before KLayout sees it, because KLayout turns a failed PCell into an error cell."""
    if name not in PCELLS:
        raise LayoutError(f"no PCell named {name!r} in {LIBRARY_NAME}")
    declaration = library().layout().pcell_declaration(name)
    known = {p.name: p for p in declaration.get_parameters()}
    unknown = set(params) - set(known)
    if unknown:
        raise LayoutError(f"{name}: unknown parameters {sorted(unknown)}")
    missing = [key for key in REQUIRED[name] if key not in params]
    if missing:
        raise LayoutError(f"{name}: missing parameters {missing}")
    values = {}
    for key, spec in known.items():
        value = params.get(key, spec.default)
        if spec.type == db.PCellParameterDeclaration.TypeDouble:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or value != value:
                raise LayoutError(f"{name}: {key} must be a number, not {value!r}")
            value = float(value)
        elif spec.type == db.PCellParameterDeclaration.TypeInt:
            if isinstance(value, bool) or not isinstance(value, int):
                raise LayoutError(f"{name}: {key} must be a whole number, not {value!r}")
        elif spec.type == db.PCellParameterDeclaration.TypeString and not isinstance(value, str):
            raise LayoutError(f"{name}: {key} must be a string, not {value!r}")
        values[key] = value
    # draw once into a scratch layout, so every rule the drawing checks is checked here
    scratch = db.Layout()
    scratch.dbu = tech.DBU
    DRAW[name](scratch.create_cell("scratch"), values)
    return values


def place(layout, name, **params):
    """A variant of one of our PCells in `layout`, refusing parameters that break our rules."""
    values = _validate(name, params)
    cell = layout.create_cell(name, LIBRARY_NAME, values)
    if cell is None:
        raise LayoutError(f"KLayout could not make {name} with {values}")
    return cell
