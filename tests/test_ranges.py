import json
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from guidra.__main__ import main, primitive_name
from guidra.instances import INSTANCES
from guidra.pdk import MAX_CELL_AREA_UM2, MOS
from guidra.primitives import cap_array, cascode_mirror, device_row, pnp_array, res_ratio_array
from guidra.primitives.guard_ring import INNER_MAX, KINDS, MIN_INNER
from guidra.ranges import RANGES, by_name

ROOT = Path(__file__).resolve().parent.parent


def of(primitive: str) -> list:
    return [params for params in RANGES if primitive_name(params) == primitive]


def parts(params) -> list:
    """The branches of an array and the devices of a row, each with the bounds that the cell gives it."""
    if primitive_name(params) == "res_ratio_array":
        return [(branch, branch.limits()) for branch in params.branches]
    if primitive_name(params) == "device_row":
        mos = MOS[params.device]
        return [(unit, {"w": (mos.wmin, unit.limits()["w"][1]), "l": (mos.lmin, unit.limits()["l"][1])})
                for unit in params.devices]
    return []


def reached(items) -> set:
    """(kind, parameter, side) of every bound that the items reach."""
    found = set()
    for item, limits in items:
        for parameter, (low, high) in limits.items():
            value = getattr(item, parameter)
            for side, bound in (("low", low), ("high", high)):
                if value == bound:
                    found.add((type(item).__name__, parameter, side))
    return found


def expected(items) -> set:
    return {(type(item).__name__, parameter, side) for item, limits in items for parameter in limits
            for side in ("low", "high")}


def test_names_are_distinct_and_apart_from_the_instances():
    names = [params.name for params in RANGES]
    assert len(set(names)) == len(names)
    assert not set(names) & {params.name for params in INSTANCES}
    assert by_name(names[0]) is RANGES[0]


def test_every_primitive_has_range_cells():
    assert {primitive_name(params) for params in RANGES} == {
        "diff_pair", "cascode_mirror", "res_ratio_array", "cap_array", "pnp_array", "guard_ring", "device_row"}


def test_every_numeric_parameter_is_held_at_both_bounds():
    cells = [(params, params.limits()) for params in RANGES]
    inside = [part for params in RANGES for part in parts(params)]
    assert expected(cells) - reached(cells) == set()
    assert expected(inside) - reached(inside) == set()


@pytest.mark.parametrize("primitive", ["diff_pair", "cascode_mirror", "device_row"])
def test_every_mos_device_is_drawn_and_every_kit_minimum_l_reached(primitive):
    cells = of(primitive)
    assert {params.device for params in cells} == set(MOS)
    lengths = {(MOS[params.device].lmin, unit.l) for params in cells for unit in getattr(params, "devices", [params])}
    assert {lmin for lmin, l in lengths if l == lmin} == {mos.lmin for mos in MOS.values()}


def test_every_resistor_width_pnp_size_and_ring_kind_is_drawn():
    assert {params.width for params in of("res_ratio_array")} == set(res_ratio_array.WIDTHS)
    assert {params.size for params in of("pnp_array")} == set(pnp_array.SIZES)
    assert {params.kind for params in of("guard_ring")} == set(KINDS)


def test_counts_reach_both_ends():
    mirrors = of("cascode_mirror")
    assert {len(params.ratios) for params in mirrors} >= {1, cascode_mirror.OUTPUTS_MAX}
    assert {sum(params.units().values()) for params in mirrors} >= {cascode_mirror.UNITS_MAX}
    ratios = {(ratio, params.ref_units) for params in mirrors for ratio in params.ratios}
    assert any(ratio == 1 / units for ratio, units in ratios)
    assert any(ratio == cascode_mirror.RATIO_MAX for ratio, _ in ratios)

    arrays = of("res_ratio_array")
    assert {len(params.branches) for params in arrays} >= {1, res_ratio_array.BRANCHES_MAX}
    assert {sum(branch.units for branch in params.branches) for params in arrays} >= {1, res_ratio_array.UNITS_MAX}

    cores = [params.core for params in of("cap_array")]
    assert {len(core) for core in cores} >= {1, cap_array.CORE_MAX}
    assert {len(core[0]) for core in cores} >= {1, cap_array.CORE_MAX}

    assert {len(params.devices) for params in of("device_row")} >= {1, device_row.DEVICES_MAX}

    rings = of("guard_ring")
    sides = {round(side, 6) for params in rings for side in (params.inner[2] - params.inner[0],
                                                             params.inner[3] - params.inner[1])}
    assert {MIN_INNER, INNER_MAX} <= sides
    coordinates = {value for params in rings for value in params.inner}
    assert {-INNER_MAX, INNER_MAX} <= coordinates


def counts(params) -> dict:
    """Every count of a cell that may be odd or even."""
    kind = primitive_name(params)
    found = {}
    if kind != "guard_ring" and hasattr(params, "dummies"):
        found["dummies"] = params.dummies
    if kind == "diff_pair":
        found["rows"] = params.rows
    if kind == "cascode_mirror":
        found.update(ref_units=params.ref_units, outputs=len(params.ratios))
        if params.diode_units:
            found["diode_units"] = params.diode_units
    if kind == "res_ratio_array":
        found["branches"] = len(params.branches)
        found["branch units"] = [branch.units for branch in params.branches]
    if kind == "cap_array":
        found.update({"core rows": len(params.core), "core columns": len(params.core[0])})
    if kind == "device_row":
        found["devices"] = len(params.devices)
    return found


def test_counts_are_both_odd_and_even():
    parities = {}
    for params in RANGES:
        for name, value in counts(params).items():
            for count in value if isinstance(value, list) else [value]:
                parities.setdefault(name, set()).add(count % 2)
    assert len(parities) == 10
    assert {name for name, found in parities.items() if found != {0, 1}} == set()


def test_mirror_branches_hold_odd_and_even_unit_counts():
    units = [count for params in of("cascode_mirror") for count in params.units().values()]
    assert {count % 2 for count in units} == {0, 1}


def test_configuration_judges_every_range_cell():
    config = tomllib.loads((ROOT / "signoff/ranges.toml").read_text())
    assert config["include"] == "signoff/primitives.limits.toml"
    assert config["library"]["layout"] == "build/ranges/gds/{cell}.gds"
    assert [cell["name"] for cell in config["cell"]] == [params.name for params in RANGES]
    assert "bench" not in config
    pending = (ROOT / "signoff/pending").read_text().splitlines()
    for params in of("guard_ring"):
        assert any(line.split()[:2] == [f"ranges:lvs:{params.name}", "tool:"] for line in pending), params.name


# a few cells at the extremes; make views builds them all
EXTREMES = ["edge_pair_p_fingers", "edge_mirror_nlvt_counts", "edge_res_0p35_min", "edge_res_1p41_units",
            "edge_cap_min", "edge_pnp_wide", "edge_ring_ntap_long", "edge_row_nlvt_many"]


def test_extremes_build_exactly_their_three_views(tmp_path, capsys):
    out = tmp_path / "ranges"
    assert main(["build", "--ranges", *EXTREMES, "--out", str(out)]) == 0
    for folder, suffix in (("gds", "gds"), ("spice", "spice"), ("pins", "json")):
        assert sorted(path.name for path in (out / folder).iterdir()) == sorted(f"{name}.{suffix}"
                                                                               for name in EXTREMES)
    for name in EXTREMES:
        pins = json.loads((out / "pins" / f"{name}.json").read_text())
        assert pins["cell"] == name
        layout = db.Layout()
        layout.read(str(out / "gds" / f"{name}.gds"))
        box = layout.cell(name).dbbox()
        assert box.width() * box.height() < MAX_CELL_AREA_UM2
        assert f".SUBCKT {name}\n" in (out / "spice" / f"{name}.spice").read_text()


def test_ranges_are_listed_and_an_unknown_one_is_refused(tmp_path, capsys):
    assert main(["list", "--ranges"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split()[0] for line in lines[1:]] == [params.name for params in RANGES]
    assert main(["build", "--ranges", "pair_n_small", "--out", str(tmp_path)]) == 2
    assert "no range cell named pair_n_small" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []
