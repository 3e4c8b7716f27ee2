import json
import re

import klayout.db as db
import pytest

from guidra.blocks import fdota
from guidra.instances import INSTANCES, by_name
from guidra.primitives.device_row import DUMMY, DeviceRow, RowDevice, build

ROWS = [p for p in INSTANCES if isinstance(p, DeviceRow)]
MET3 = (70, 20)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("rows")
    return {params.name: build(params, out) for params in ROWS}


@pytest.mark.parametrize("params", ROWS, ids=lambda p: p.name)
def test_dummies_copy_the_end_devices(params):
    columns = params.columns()
    assert [dummy for _, dummy in columns] == [True] * params.dummies + [False] * len(params.devices) + \
        [True] * params.dummies
    assert columns[0][0] == params.devices[0] and columns[-1][0] == params.devices[-1]


@pytest.mark.parametrize("params", ROWS, ids=lambda p: p.name)
def test_every_port_is_reached_from_above_on_met3(built, params):
    layout = db.Layout()
    layout.read(str(built[params.name]["gds"]))
    cell = layout.cell(params.name)
    cell.flatten(True)
    metal = db.Region(cell.shapes(layout.layer(*MET3))).merged()
    top = cell.bbox().top
    ports = json.loads(built[params.name]["pins"].read_text())["ports"]
    assert [p["name"] for p in ports] == params.port_names
    for port in ports:
        if port["layer"] != "met3":
            continue
        x0, y0, x1, y1 = (round(value / layout.dbu) for value in port["box"])
        rail = metal.interacting(db.Region(db.Box(x0, y0, x1, y1)))
        above = db.Region(db.Box(x0, y1, x1, top + 1))
        assert ((metal - rail) & above).is_empty(), port["name"]
        assert (rail & above).is_empty(), port["name"]


def test_inner_nets_are_no_ports(built):
    spice = built["row_p_right"]["spice"].read_text()
    assert re.search(r"^\.SUBCKT row_p_right\n\+ enb vdd start ns en nv b\s*$", spice, re.M)
    assert len(re.findall(r"^xm_start_charge_c\d+", spice, re.M)) == 4


def test_bias_units_share_one_centroid():
    row = by_name("row_bias")
    columns = [unit.name for unit, dummy in row.columns() if not dummy]
    places = {name: [i for i, found in enumerate(columns) if found == name] for name in set(columns)}
    assert len(places["bias_wide"]) == 4 * len(places["bias_diode"])
    assert sum(places["bias_wide"]) / 4 == places["bias_diode"][0]


def test_switches_of_x1_and_x2_are_one_cell_placed_mirrored():
    from guidra.blocks import fdota_layout

    wired = fdota_layout.connections(fdota.fdota())
    assert wired["switch_x1"] == ("row_switch_x", {"x": "x1", "en": "en", "vdd": "vdd", "b": "vdd"})
    assert wired["switch_x2"] == ("row_switch_x", {"x": "x2", "en": "en", "vdd": "vdd", "b": "vdd"})
    assert "switch_x2" in fdota_layout.MIRRORED and "switch_x1" not in fdota_layout.MIRRORED


def test_fdota_ties_every_row_port_to_its_own_net():
    spice = fdota.views.spice_text(fdota.fdota())
    body = spice[spice.index(".SUBCKT fdota\n"):]
    for params in ROWS:
        if params.name == "row_switch_x":
            continue
        ring = "vss" if params.mos.polarity == "n" else "vdd"
        nets = [net if net != "b" else ring for net in params.port_names]
        assert re.search(rf"^x{params.name}\n\+ {' '.join(nets)} \n\+ {params.name}\b", body, re.M), params.name


def test_small_row_builds_three_views_without_dummies_in_its_schematic(tmp_path):
    params = DeviceRow("row_case", "nfet_01v8", devices=(RowDevice("a", 0.42, 0.15, d="x", g="g", s="s"),
                                                          RowDevice("b", 2.0, 1.0, d="y", g="x", s="s")))
    paths = build(params, tmp_path)
    pins = json.loads(paths["pins"].read_text())
    assert pins["rows"] == [[DUMMY, "a", "b", DUMMY]]
    assert [p["name"] for p in pins["ports"]] == ["x", "g", "s", "y", "b"]
    assert len(re.findall(r"sky130_fd_pr__nfet_01v8\b", paths["spice"].read_text())) == 2
