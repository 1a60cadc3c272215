"""What a layout script needs: our PCells placed on a row, wiring, pins and a flat GDS."""

import os
import sys

import klayout.db as db

from .. import tech
from . import geometry
from .library import place
from .mos import draw_poly_contact

PLAN = tech.PLAN
R = tech.RULES


class RowCell:
    """A flat row cell under construction, in um."""

    def __init__(self, name, sites, rows=1):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = tech.DBU
        self.top = self.layout.create_cell(name)
        self.sites = sites
        self.rows = rows
        self.width = sites * tech.SITE_WIDTH
        self.height = rows * tech.ROW_HEIGHT
        self.insert("Row", 0, 0, sites=sites, rows=rows)

    def level(self, y, row=0):
        """Where a height of the lower row's plan lies in the given row; row 1 is mirrored about y = 2.72."""
        self._check_row(row)
        return tech.snap(2 * tech.ROW_HEIGHT - y) if row == 1 else y

    def span(self, y1, y2, row=0):
        """A y span of the lower row's plan, as (bottom, top) in the given row."""
        a, b = self.level(y1, row), self.level(y2, row)
        return min(a, b), max(a, b)

    def _check_row(self, row):
        if row not in range(self.rows):
            raise geometry.LayoutError(f"{self.name} has {self.rows} row(s); there is no row {row!r}")

    def insert(self, pcell, x, y, mirror=False, **params):
        variant = place(self.layout, pcell, **params)
        trans = db.DTrans(db.DTrans.M0 if mirror else db.DTrans.R0, db.DVector(x, y))
        self.top.insert(db.DCellInstArray(variant.cell_index(), trans))
        return variant

    def nmos(self, x, fingers, contacts="", extra="", l=tech.LENGTHS[0], row=0):
        """NMOS fingers of the plan's width with the diffusion's left end at x, next to the row's VGND rail."""
        y = PLAN["ndiff.bottom"]
        w = tech.DEVICES[tech.NFET]["w_min"]
        self._mos(x, y, row, device=tech.NFET, w=w, fingers=fingers, contacts=contacts, extra=extra, l=l)
        return self.span(y, tech.snap(y + w), row)

    def pmos(self, x, fingers, contacts="", extra="", w=None, l=tech.LENGTHS[0], row=0):
        """PMOS fingers hanging from the plan's upper diffusion edge, next to the row's VPWR rail."""
        w = PLAN["pfet.w_max"] if w is None else w
        if w > PLAN["pfet.w_max"] + 1e-9:
            raise geometry.LayoutError(f"PMOS W = {w} um does not fit under the upper contact row "
                                       f"(at most {PLAN['pfet.w_max']} um)")
        y = tech.snap(PLAN["pdiff.top"] - w)
        self._mos(x, y, row, device=tech.PFET, w=w, fingers=fingers, contacts=contacts, extra=extra, l=l)
        return self.span(y, PLAN["pdiff.top"], row)

    def _mos(self, x, y, row, **params):
        self._check_row(row)
        if row == 1:
            self.insert("Mos", x, self.level(y, row), mirror=True, **params)
        else:
            self.insert("Mos", x, y, **params)

    @staticmethod
    def contact_li(bottom, top):
        """y span of the li1 over a one-licon source or drain between bottom and top."""
        middle = (bottom + top) / 2
        reach = R["licon.size"] / 2 + R["li.enclose_licon_pair"]
        return tech.snap(middle - reach), tech.snap(middle + reach)

    def rect(self, name, x1, y1, x2, y2):
        geometry.draw(self.top, name, x1, y1, x2, y2)

    def vertical(self, name, x, y1, y2, width=None):
        """A wire of the layer's least width centred on x."""
        half = (width or R[f"{_rule(name)}.width"]) / 2
        self.rect(name, x - half, min(y1, y2), x + half, max(y1, y2))

    def horizontal(self, name, y, x1, x2, width=None):
        half = (width or R[f"{_rule(name)}.width"]) / 2
        self.rect(name, min(x1, x2), y - half, max(x1, x2), y + half)

    def poly_contact(self, x, y, pad="horizontal", poly_pad="vertical"):
        draw_poly_contact(self.top, x, y, pad, poly_pad)

    def mcon(self, x, y):
        half = R["mcon.size"] / 2
        self.rect("mcon", x - half, y - half, x + half, y + half)

    def pin(self, net, x1, y1, x2, y2, layer="li1"):
        geometry.pin(self.top, net, x1, y1, x2, y2, layer)

    def finish(self):
        """Flatten into one cell and drop the PCell variants, so that no sub-cell name reaches the GDS."""
        self.top.flatten(-1, True)
        for index in [c.cell_index() for c in self.layout.each_cell() if c.cell_index() != self.top.cell_index()]:
            self.layout.delete_cell(index)
        for index in self.layout.layer_indexes():
            shapes = self.top.shapes(index)
            region = db.Region(shapes)
            texts = [s.dtext for s in shapes.each() if s.is_text()]
            shapes.clear()
            shapes.insert(region.merged())
            for text in texts:
                shapes.insert(text)
        return self.top

    def write(self, path):
        self.finish()
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        self.layout.write(path, options)
        return path


def _rule(name):
    return {"li1": "li", "met1": "met1", "poly": "poly", "diff": "diff"}[name]


def main(build, argv=None):
    """Entry point of a layout script: build(cell) draws, then the GDS goes to the given path."""
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        raise SystemExit("usage: CELL.py OUTPUT.gds")
    cell = build()
    cell.write(argv[0])
