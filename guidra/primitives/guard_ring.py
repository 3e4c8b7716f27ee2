from dataclasses import dataclass

import klayout.db as db

from .. import draw
from ..pdk import ParameterError, check_cell_name, check_choice, check_length, check_tuple

IMPLANT_ENCLOSURE = 0.125
NWELL_ENCLOSURE = 0.18
MIN_WIDTH = 0.41
MAX_WIDTH = 2.0
MIN_INNER = 0.5
# the kit's spacing of two pieces of one implant (nsdm.1, psdm.1)
IMPLANT_SPACE = 0.38
# a tap across the ring stops this short of the ring's tap, so the ring stays one closed band
TIE_GAP = 0.3
# sides and coordinates of a lone ring's inner box, which keep it under MAX_CELL_AREA_UM2
INNER_MAX = 400.0
KINDS = ("ptap", "ntap")


def check_ring_width(cell, value, parameter: str = "ring_width") -> float:
    return check_length(cell, parameter, value, MIN_WIDTH, MAX_WIDTH, label="guard ring width")


def check_inner(cell, inner, bound: float | None = None) -> tuple:
    """Inner box (x0, y0, x1, y1); a bound limits both its sides and its coordinates."""
    check_tuple(cell, "inner", inner, 4, 4, "coordinate")
    for value in inner:
        if bound is None:
            check_length(cell, "inner", value, label="inner coordinate")
        else:
            check_length(cell, "inner", value, -bound, bound, label="inner coordinate")
    x0, y0, x1, y1 = inner
    high = bound if bound is not None else float("inf")
    allowed = f"(x0, y0, x1, y1) in um, each side from {MIN_INNER} to {high} um"
    if bound is not None:
        allowed += f" and every coordinate from {-bound} to {bound} um"
    for side in (x1 - x0, y1 - y0):
        if not MIN_INNER <= side <= high:
            raise ParameterError(cell, "inner", inner, allowed, f"inner box {inner} has a side of {round(side, 6)} um")
    return inner


@dataclass(frozen=True)
class GuardRing:
    kind: str
    inner: tuple[float, float, float, float]
    width: float = 0.6

    def __post_init__(self):
        check_choice(None, "kind", self.kind, KINDS, "guard ring kind")
        check_inner(None, self.inner)
        check_ring_width(None, self.width, "width")

    @property
    def outer(self) -> db.DBox:
        x0, y0, x1, y1 = self.inner
        return db.DBox(x0 - self.width, y0 - self.width, x1 + self.width, y1 + self.width)

    @property
    def extent(self) -> db.DBox:
        """Everything the ring draws, well and implant included."""
        grow = NWELL_ENCLOSURE if self.kind == "ntap" else IMPLANT_ENCLOSURE
        return self.outer.enlarged(grow, grow)

    def sides(self, grow: float = 0.0) -> list[tuple[float, float, float, float]]:
        x0, y0, x1, y1 = self.inner
        w = self.width
        g = grow
        return [
            (x0 - w - g, y0 - w - g, x1 + w + g, y0 + g),
            (x0 - w - g, y1 - g, x1 + w + g, y1 + w + g),
            (x0 - w - g, y0 - w - g, x0 + g, y1 + w + g),
            (x1 - g, y0 - w - g, x1 + w + g, y1 + w + g),
        ]

    def contact_centres(self, size: float, space: float) -> list[tuple[float, float]]:
        x0, y0, x1, y1 = self.inner
        half = self.width / 2
        pitch = size + space
        centres = []
        for y in (y0 - half, y1 + half):
            centres += [(x, y) for x in draw.spread(x0 - half, x1 + half, size, space)]
        for x in (x0 - half, x1 + half):
            centres += [(x, y) for y in draw.spread(y0 - half + pitch, y1 + half - pitch, size, space)]
        return centres

    @property
    def implant(self) -> str:
        return "psdm" if self.kind == "ptap" else "nsdm"

    def draw_tie(self, cell: db.Cell, middle: float, upright: bool, width: float, crossings: tuple = ()) -> None:
        """A tap of the ring's kind across its inner box, centred on middle, joined to the ring in li, met1
        and implant. Where another tie crosses it (crossings, along its length) its contacts are left to the
        other."""
        x0, y0, x1, y1 = self.inner
        half = width / 2
        band = self.width / 2
        if upright:
            tap = db.DBox(middle - half, y0 + TIE_GAP, middle + half, y1 - TIE_GAP)
            joint = (middle - half, y0 - band, middle + half, y1 + band)
            cover = (middle - half - IMPLANT_ENCLOSURE, y0, middle + half + IMPLANT_ENCLOSURE, y1)
        else:
            tap = db.DBox(x0 + TIE_GAP, middle - half, x1 - TIE_GAP, middle + half)
            joint = (x0 - band, middle - half, x1 + band, middle + half)
            cover = (x0, middle - half - IMPLANT_ENCLOSURE, x1, middle + half + IMPLANT_ENCLOSURE)
        draw_strip(cell, self.kind, tap, upright, tuple(crossings))
        for name in ("li", "met1"):
            draw.rect(cell, name, *joint)
        draw.rect(cell, self.implant, *cover)

    def draw(self, cell: db.Cell, port: str | None = "b") -> db.DBox | None:
        """Draw the ring and return the box of its port label."""
        for side in self.sides():
            for name in ("tap", "li", "met1"):
                draw.rect(cell, name, *side)
        for side in self.sides(IMPLANT_ENCLOSURE):
            draw.rect(cell, self.implant, *side)

        # an implant hole narrower than the implant spacing is filled
        x0, y0, x1, y1 = self.inner
        if round(min(x1 - x0, y1 - y0) - 2 * IMPLANT_ENCLOSURE, 6) < IMPLANT_SPACE:
            draw.rect(cell, self.implant, x0, y0, x1, y1)

        for x, y in self.contact_centres(draw.LICON, draw.LICON_SPACE):
            draw.square(cell, "licon", x, y, draw.LICON)
        for x, y in self.contact_centres(draw.MCON, draw.MCON_SPACE):
            draw.square(cell, "mcon", x, y, draw.MCON)
        if self.kind == "ntap":
            well = self.outer.enlarged(NWELL_ENCLOSURE, NWELL_ENCLOSURE)
            draw.rect(cell, "nwell", well.left, well.bottom, well.right, well.top)
        if not port:
            return None
        x0, y0, x1, y1 = self.sides()[0]
        pin = db.DBox(draw.snap((x0 + x1) / 2 - 0.2), y0, draw.snap((x0 + x1) / 2 + 0.2), y1)
        draw.label(cell, "met1", port, pin)
        return pin


def draw_strip(cell: db.Cell, kind: str, box: db.DBox, upright: bool, crossings: tuple = ()) -> db.DBox:
    """A straight tap of a ring's build over box, its contacts along its length, and return the box
    of its met1. Where another tap crosses it (crossings, along its length), the contacts are left to
    the other."""
    implant = "psdm" if kind == "ptap" else "nsdm"
    for name in ("tap", "li", "met1"):
        drawn = draw.rect(cell, name, box.left, box.bottom, box.right, box.top)
    draw.rect(cell, implant, box.left - IMPLANT_ENCLOSURE, box.bottom - IMPLANT_ENCLOSURE,
              box.right + IMPLANT_ENCLOSURE, box.top + IMPLANT_ENCLOSURE)
    width = box.width() if upright else box.height()
    start, stop = (box.bottom, box.top) if upright else (box.left, box.right)
    middle = box.center().x if upright else box.center().y
    for layer, size, space in (("licon", draw.LICON, draw.LICON_SPACE), ("mcon", draw.MCON, draw.MCON_SPACE)):
        for along in draw.spread(start + width / 2, stop - width / 2, size, space):
            if all(abs(along - other) > width for other in crossings):
                draw.square(cell, layer, middle if upright else along, along if upright else middle, size)
    if kind == "ntap":
        draw.rect(cell, "nwell", box.left - NWELL_ENCLOSURE, box.bottom - NWELL_ENCLOSURE,
                  box.right + NWELL_ENCLOSURE, box.top + NWELL_ENCLOSURE)
    return drawn


def draw_fence(cell: db.Cell, kind: str, x: float, y0: float, y1: float, width: float = 0.6,
               crossings: tuple = ()) -> db.DBox:
    """An upright strip centred on x."""
    return draw_strip(cell, kind, db.DBox(x - width / 2, y0, x + width / 2, y1), True, crossings)


def draw_band(cell: db.Cell, kind: str, x0: float, x1: float, y: float, width: float = 0.6) -> db.DBox:
    """A level strip centred on y."""
    return draw_strip(cell, kind, db.DBox(x0, y - width / 2, x1, y + width / 2), False)


@dataclass(frozen=True)
class RingCell:
    name: str
    kind: str
    inner: tuple[float, float, float, float] = (0.0, 0.0, 4.0, 4.0)
    width: float = 0.6

    def __post_init__(self):
        check_cell_name(self.name)
        check_choice(self.name, "kind", self.kind, KINDS, "guard ring kind")
        check_inner(self.name, self.inner, INNER_MAX)
        check_ring_width(self.name, self.width, "width")

    def limits(self) -> dict:
        return {"width": (MIN_WIDTH, MAX_WIDTH)}


def build(params: RingCell, out):
    import hdl21 as h

    from .. import views

    ring = GuardRing(params.kind, params.inner, params.width)
    layout = draw.new_layout()
    top = layout.create_cell(params.name)
    pin = ring.draw(top, "b")
    module = h.Module(name=params.name)
    module.b = h.Port()
    bbox = top.dbbox()
    pins = {
        "cell": params.name,
        "primitive": "guard_ring",
        "params": {"kind": params.kind, "inner": list(params.inner), "width": params.width},
        "ring": params.kind,
        "ports": [{"name": "b", "layer": "met1", "box": views.box_list(pin)}],
        "size_um": [round(bbox.width(), 3), round(bbox.height(), 3)],
    }
    return views.write_cell(out, params.name, layout, module, pins)
