from pathlib import Path

import klayout.db as db

from .. import draw, views
from ..route import RouteError, WIRE
from .fdota_layout import Placed, connections, load_cell

# rows of the channel between fdota_rnet and fdota, above the resistor array's outline
INPUT_ROW = 4.0
OUTPUT_ROW = 8.0
# fdota's lowest wire ends this far above the output row
AMP_GAP = 3.0

# the inputs leave each side rail of the array at this height above its lower edge, and climb
# outside its ring; the array's rails reach from 6.2 to 157 um
RAIL_TAP = 150.0
SIDE_CLEARANCE = 1.6

# the array's ring is tied to a met5 strap over its upper side at these distances from the axis
RING_TIES = (20.0,)
STRAP_WIDTH = 3.0
VIA4 = 0.8
VIA4_PAD = 1.2
VIA3 = 0.2
# met3 under via3 at 0.5 um square meets the 0.24 um2 minimum area
VIA3_PAD = 0.5
EDGE_BAR = 3.0

# fdota's port wires at its lower edge that fdota_g10 joins to its own nets
AMP_NETS = {"inp": "inp", "inn": "inn", "outp": "outp", "outn": "outn", "cmsp": "outp", "cmsn": "outn",
            "vocm": "vocm", "en": "en"}
# pairs of nets drawn as mirror images, first net left of the axis
PAIRS = (("vip", "vin"), ("inp", "inn"), ("outp", "outn"))
# the ports led to the lower edge
LOWER_PORTS = ("vip", "vin", "vocm", "en")


class Wiring:
    """Top-level wires of one cell, each segment drawn once and its length kept for the pin list."""

    def __init__(self, cell: db.Cell):
        self.cell = cell
        self.lengths = {}

    def segment(self, net: str, layer: str, start: tuple, stop: tuple) -> None:
        (xa, ya), (xb, yb) = start, stop
        if xa != xb and ya != yb:
            raise RouteError(f"{net}: segment from {start} to {stop} is not straight")
        half = WIRE / 2
        draw.rect(self.cell, layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)
        record = self.lengths.setdefault(net, {"met2": 0.0, "met3": 0.0, "met4": 0.0, "vias": 0})
        record[layer] = round(record[layer] + abs(xb - xa) + abs(yb - ya), 3)

    def path(self, net: str, points: list) -> None:
        """Points as (x, y, layer); a change of layer between two points at one place is a via2."""
        for (xa, ya, la), (xb, yb, lb) in zip(points, points[1:]):
            if (xa, ya) == (xb, yb):
                if {la, lb} != {"met2", "met3"}:
                    raise RouteError(f"{net}: no via from {la} to {lb}")
                draw.via2(self.cell, xa, ya)
                self.lengths[net]["vias"] += 1
            elif la != lb:
                raise RouteError(f"{net}: a segment from {la} to {lb}")
            else:
                self.segment(net, la, (xa, ya), (xb, yb))

    def mirrored(self, net: str, twin: str, points: list) -> None:
        self.path(net, points)
        self.path(twin, [(-x, y, layer) for x, y, layer in points])


def port_box(placed: Placed, name: str, key: str = "ports") -> db.DBox:
    for port in placed.pins[key]:
        if port["name"] == name:
            return placed.trans * db.DBox(*port["box"])
    raise RouteError(f"{placed.cell} has no {name} in its pin list ({key})")


def centre(box: db.DBox) -> tuple[float, float]:
    return draw.snap(box.center().x), draw.snap(box.center().y)


def build(out: Path, module) -> tuple[db.Layout, dict]:
    out = Path(out)
    wired = connections(module)
    by_cell = {cell: name for name, (cell, _) in wired.items()}
    if set(by_cell) != {"fdota", "fdota_rnet"}:
        raise RouteError(f"fdota_g10 places fdota and fdota_rnet, not {', '.join(sorted(by_cell))}")
    amp_layout, amp_pins = load_cell(out, "fdota")
    net_layout, net_pins = load_cell(out, "fdota_rnet")

    # the array turned upside down, so its R2 ends face fdota's outputs and R1's ends lie at the
    # lower edge; both cells share the axis x = 0
    net_box = net_layout.top_cell().dbbox()
    unplaced = Placed("", "fdota_rnet", db.DTrans(), net_box, net_pins)
    axis = (port_box(unplaced, "vip").center().x + port_box(unplaced, "vin").center().x) / 2
    net_trans = db.DTrans(db.DTrans.M0, -draw.snap(axis), draw.snap(net_box.top))
    rnet = Placed(by_cell["fdota_rnet"], "fdota_rnet", net_trans, net_trans * net_box, net_pins)

    amp_box = amp_layout.top_cell().dbbox()
    lowest = min(db.DBox(*edge["box"]).center().y for edge in amp_pins["edges"])
    output_row = draw.snap(rnet.box.top + OUTPUT_ROW)
    amp_trans = db.DTrans(0.0, draw.snap(output_row + AMP_GAP - lowest))
    amp = Placed(by_cell["fdota"], "fdota", amp_trans, amp_trans * amp_box, amp_pins)
    conns = {amp.name: wired[amp.name][1], rnet.name: wired[rnet.name][1]}
    for port, net in AMP_NETS.items():
        if conns[amp.name][port] != net:
            raise RouteError(f"fdota.{port} is on {conns[amp.name][port]} in the schematic, not {net}")

    layout = draw.new_layout()
    top = layout.create_cell("fdota_g10")
    for placed, source in ((amp, amp_layout), (rnet, net_layout)):
        target = layout.create_cell(placed.cell)
        target.copy_tree(source.top_cell())
        top.insert(db.DCellInstArray(target.cell_index(), placed.trans))
    wiring = Wiring(top)

    input_row = draw.snap(rnet.box.top + INPUT_ROW)
    edge_y = draw.snap(rnet.box.bottom - 1.0)

    def amp_end(port: str) -> tuple[float, float]:
        return centre(port_box(amp, port, "edges"))

    # outputs: R2's ends up to the output row, along it to fdota's outp and cmsp wires, and on to the side
    x_pin, y_pin = centre(port_box(rnet, "outp"))
    x_amp, y_amp = amp_end("outp")
    x_sense, _ = amp_end("cmsp")
    side = draw.snap(max(amp.box.left, -amp.box.right) + 1.0)
    wiring.mirrored("outp", "outn", [(x_pin, y_pin, "met3"), (x_pin, output_row, "met3"),
                                     (x_pin, output_row, "met2"), (x_amp, output_row, "met2"),
                                     (x_amp, output_row, "met3"), (x_amp, y_amp, "met3")])
    wiring.mirrored("outp", "outn", [(x_amp, output_row, "met2"), (x_sense, output_row, "met2"),
                                     (x_sense, output_row, "met3"), (x_sense, y_amp, "met3")])
    wiring.mirrored("outp", "outn", [(x_sense, output_row, "met2"), (side, output_row, "met2")])

    # inputs: off each side rail, up outside the ring and along the input row to fdota's inputs
    rail = port_box(rnet, "inp")
    x_rail = draw.snap(rail.center().x)
    y_rail = draw.snap(rnet.box.bottom + RAIL_TAP)
    x_out = draw.snap(rnet.box.left - SIDE_CLEARANCE)
    x_in, y_in = amp_end("inp")
    wiring.mirrored("inp", "inn", [(x_rail, y_rail, "met3"), (x_out, y_rail, "met3"), (x_out, input_row, "met3"),
                                   (x_out, input_row, "met2"), (x_in, input_row, "met2"), (x_in, input_row, "met3"),
                                   (x_in, y_in, "met3")])

    # R1's ends straight down to the lower edge
    x_vip, y_vip = centre(port_box(rnet, "vip"))
    wiring.mirrored("vip", "vin", [(x_vip, y_vip, "met3"), (x_vip, edge_y, "met3")])

    # vocm and en straight down beside the array
    for name in ("vocm", "en"):
        x, y = amp_end(name)
        if rnet.box.left - SIDE_CLEARANCE - 2.0 < x < rnet.box.right + SIDE_CLEARANCE + 2.0:
            raise RouteError(f"fdota's {name} wire at x = {x} would cross fdota_rnet")
        wiring.path(name, [(x, y, "met3"), (x, edge_y, "met3")])

    # vss: a met5 strap over the array's upper ring side, tied to the ring and joined at both
    # edges to fdota's lowest vss strap
    ring = port_box(rnet, "vss")
    y_ring = draw.snap(ring.center().y)
    strap = draw.rect(top, "met5", amp.box.left, y_ring - STRAP_WIDTH / 2, amp.box.right, y_ring + STRAP_WIDTH / 2)
    amp_vss = port_box(amp, "vss")
    for x in (amp.box.left, amp.box.right - EDGE_BAR):
        draw.rect(top, "met5", x, strap.bottom, x + EDGE_BAR, amp_vss.top)
    for offset in RING_TIES:
        for x in (-offset, offset):
            draw.via1(top, x, y_ring)
            draw.via2(top, x, y_ring)
            draw.square(top, "via3", x, y_ring, VIA3)
            draw.square(top, "met3", x, y_ring, VIA3_PAD)
            draw.square(top, "met4", x, y_ring, VIA4_PAD)
            draw.square(top, "via4", x, y_ring, VIA4)

    # labels on metal in the top cell
    ports = []

    def port(name: str, layer: str, box: db.DBox) -> None:
        draw.label(top, layer, name, box)
        ports.append({"name": name, "layer": layer, "box": views.box_list(box)})

    half = WIRE / 2
    for name in LOWER_PORTS:
        x = draw.snap(-x_vip) if name == "vin" else x_vip if name == "vip" else amp_end(name)[0]
        port(name, "met3", db.DBox(x - half, edge_y - half, x + half, edge_y + half))
    for name, x in (("outp", side), ("outn", -side)):
        port(name, "met2", db.DBox(x - half, output_row - half, x + half, output_row + half))
    vdd = port_box(amp, "vdd")
    draw.rect(top, "met5", vdd.left, vdd.bottom, vdd.right, vdd.top)
    port("vdd", "met5", vdd)
    pin = db.DBox(-1.0, strap.bottom, 1.0, strap.top)
    port("vss", "met5", pin)
    order = {name: index for index, name in enumerate(module.ports)}
    ports.sort(key=lambda item: order[item["name"]])

    extent = top.dbbox()
    pins = {"cell": "fdota_g10", "primitive": "block", "instances": [
        {"name": placed.name, "cell": placed.cell, "x": round(placed.trans.disp.x, 3),
         "y": round(placed.trans.disp.y, 3), "mirror": placed.trans.is_mirror(), "nets": conns[placed.name]}
        for placed in (amp, rnet)], "ports": ports,
        "size_um": [round(extent.width(), 3), round(extent.height(), 3)], "wiring": wiring.lengths}
    return layout, pins
