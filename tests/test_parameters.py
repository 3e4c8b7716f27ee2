import dataclasses
import math
import typing

import klayout.db as db
import pytest

from guidra.__main__ import build, main
from guidra.instances import INSTANCES
from guidra.pdk import MAX_CELL_AREA_UM2, MOS_L_MAX, MOS_W_MAX, ParameterError, on_grid
from guidra.primitives import cascode_mirror, res_ratio_array, rows
from guidra.primitives.cap_array import CORE_MAX, CapArray
from guidra.primitives.cascode_mirror import CascodeMirror
from guidra.primitives.device_row import DEVICES_MAX, DeviceRow, RowDevice
from guidra.primitives.diff_pair import FINGERS_MAX, ROWS_MAX, DiffPair
from guidra.primitives.guard_ring import INNER_MAX, MAX_WIDTH, MIN_INNER, GuardRing, RingCell
from guidra.primitives.pnp_array import GRID_MAX, PnpArray
from guidra.primitives.res_ratio_array import BRANCHES_MAX, ResBranch, ResRatioArray

# one valid instance of each primitive, from which every bad case differs in one parameter; the
# mirror's branches are even so that it takes two rows, and its odd diode case adds an odd reference
BASES = {
    "diff_pair": DiffPair("case_pair", "nfet_01v8", w=1.0, l=0.5, fingers=16),
    "cascode_mirror": CascodeMirror("case_mirror", "nfet_01v8", w=1.0, l=1.0, ratios=(2,), cascode_w=1.0,
                                    cascode_l=0.5, ref_units=2),
    "res_ratio_array": ResRatioArray("case_res", "0p69", l=9.0, branches=(ResBranch("rb", 2, "series", "a", "b"),)),
    "res_branch": ResBranch("rb", 2, "series", "a", "b"),
    "cap_array": CapArray("case_caps", w=3.0, l=3.0, core=("AB", "BA")),
    "pnp_array": PnpArray("case_pnps", "W3p40L3p40", rows=15, columns=15),
    "guard_ring": RingCell("case_ring", "ptap"),
    "device_row": DeviceRow("case_row", "nfet_01v8", devices=(RowDevice("a", 1.0, 0.5, d="x", g="g", s="s"),)),
    "row_device": RowDevice("a", 1.0, 0.5, d="x", g="g", s="s"),
}
# parts of a primitive, checked on their own without a cell
PARTS = {"res_branch", "row_device"}
WITH_KIT = [name for name, base in BASES.items() if hasattr(base, "kit")]


def files_under(path):
    return sorted(p for p in path.rglob("*") if p.is_file())


def snapshot(path):
    return {p.relative_to(path): p.read_bytes() for p in path.rglob("*") if p.is_file()} | {
        p.relative_to(path): None for p in path.rglob("*") if p.is_dir()}


def refused(base, **changes) -> ParameterError:
    with pytest.raises(ParameterError) as caught:
        dataclasses.replace(base, **changes)
    return caught.value


def numeric_fields(kind) -> list[str]:
    hints = typing.get_type_hints(kind)
    return [field.name for field in dataclasses.fields(kind) if hints[field.name] in (int, float)]


# the cases that once got through or failed deep in the generator
@pytest.mark.parametrize(
    "base, changes, parameter",
    [
        ("diff_pair", dict(w="two"), "w"),
        ("diff_pair", dict(fingers=4.0), "fingers"),
        ("diff_pair", dict(fingers=True), "fingers"),
        ("diff_pair", dict(w=True), "w"),
        ("diff_pair", dict(w=math.nan), "w"),
        ("diff_pair", dict(l=math.nan), "l"),
        ("diff_pair", dict(w=math.inf), "w"),
        ("diff_pair", dict(w=1000.0), "w"),
        ("diff_pair", dict(l=1e6), "l"),
        ("diff_pair", dict(split_source=1), "split_source"),
        ("diff_pair", dict(shield="yes"), "shield"),
        ("diff_pair", dict(gate_exit="left"), "gate_exit"),
        ("diff_pair", dict(gate_exit=None), "gate_exit"),
        ("diff_pair", dict(device=None), "device"),
        ("diff_pair", dict(ring_width=0.40), "ring_width"),
        ("cascode_mirror", dict(ring_width=0.40), "ring_width"),
        ("cascode_mirror", dict(ratios=[2]), "ratios"),
        ("cascode_mirror", dict(ratios=(math.nan,)), "ratios"),
        ("cascode_mirror", dict(ratios=("2",)), "ratios"),
        ("cascode_mirror", dict(diode_units="4"), "diode_units"),
        ("cascode_mirror", dict(diode_units=4.0), "diode_units"),
        ("cascode_mirror", dict(diode_units=True), "diode_units"),
        ("cascode_mirror", dict(diode_units=3, ref_units=1), "diode_units"),
        ("res_ratio_array", dict(ring_width=0.40), "ring_width"),
        ("res_ratio_array", dict(l="9"), "l"),
        ("res_ratio_array", dict(branches=(("rb", 2, "series", "a", "b"),)), "branches[0]"),
        ("cap_array", dict(ring_width=0.40), "ring_width"),
        ("cap_array", dict(core=("AB", 7)), "core"),
        ("cap_array", dict(w=None), "w"),
        ("pnp_array", dict(ring_width=0.40), "ring_width"),
        ("pnp_array", dict(rows=5.0), "rows"),
        ("guard_ring", dict(width=0.40), "width"),
        ("guard_ring", dict(inner=(0, 0, 4)), "inner"),
        ("guard_ring", dict(inner=[0, 0, 4, 4]), "inner"),
        ("guard_ring", dict(inner=(0, 0, "4", 4)), "inner"),
        ("device_row", dict(ring_width=0.40), "ring_width"),
        ("device_row", dict(dummies=0), "dummies"),
        ("device_row", dict(devices="a:1:0.5:x:g:s"), "devices"),
        ("device_row", dict(devices=[RowDevice("a", 1.0, 0.5, d="x", g="g", s="s")]), "devices"),
        ("device_row", dict(devices=(("a", 1.0, 0.5, "x", "g", "s"),)), "devices[0]"),
        ("device_row", dict(inner="x"), "inner"),
    ],
)
def test_bad_value_is_refused_with_cell_parameter_value_and_range(base, changes, parameter):
    error = refused(BASES[base], **changes)
    assert error.parameter == parameter
    assert error.cell == BASES[base].name
    text = str(error)
    assert text.startswith(f"{error.cell}: ")
    assert f"{parameter} takes {error.allowed}" in text
    assert repr(error.value) in text or str(error.value) in text


@pytest.mark.parametrize("name", ["my pair", "my/pair", "..", "../pair", "", "1pair", "pair\n", "päir", "a" * 65,
                                  None, 7, "sky130_fd_pr__nfet_01v8", "nfet_01v8_w1_l0p5", "pnp_05v5_W3p40L3p40"])
@pytest.mark.parametrize("base", sorted(BASES.keys() - PARTS))
def test_bad_cell_name_is_refused(base, name):
    error = refused(BASES[base], name=name)
    assert error.parameter == "name"
    assert error.value == name
    assert repr(name) in str(error)


@pytest.mark.parametrize("name", ["a", "A1", "pair_n_small", "a" * 64, "nfet_pair"])
def test_good_cell_name_is_accepted(name):
    dataclasses.replace(BASES["diff_pair"], name=name)


@pytest.mark.parametrize("base", WITH_KIT)
def test_missing_kit_is_refused(base):
    error = refused(BASES[base], kit="nokit")
    assert (error.parameter, error.value) == ("kit", "nokit")
    assert "kit 'nokit' is not installed" in str(error)
    assert "sky130A" in error.allowed


def test_missing_pdk_root_is_refused(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nopdk"))
    error = refused(BASES["diff_pair"])
    assert error.parameter == "kit"
    assert f"not installed under {tmp_path / 'nopdk'}" in str(error)


@pytest.mark.parametrize(
    "base, changes, words",
    [
        ("diff_pair", dict(device="nfet_03v3_xyz"), "unknown device 'nfet_03v3_xyz'"),
        ("diff_pair", dict(device=["nfet_01v8"]), "is not a string"),
        ("cascode_mirror", dict(device="NFET_01V8"), "unknown device"),
        ("res_ratio_array", dict(width="0p5"), "unknown res_xhigh_po width '0p5'"),
        ("pnp_array", dict(size="W1p00L1p00"), "unknown pnp_05v5 size 'W1p00L1p00'"),
        ("guard_ring", dict(kind="nwell"), "unknown guard ring kind 'nwell'"),
        ("res_ratio_array", dict(body="ports"), "body net 'ports' is reserved"),
        ("res_ratio_array", dict(body="name"), "body net 'name' is reserved"),
        ("res_ratio_array", dict(body="rb_j1"), "generator gives its own"),
        ("res_ratio_array", dict(body="a"), "ends on the body"),
        ("res_ratio_array", dict(ports=("a", "b", "vdd")), "are not the nets"),
        ("res_ratio_array", dict(ports=("a", "b", 3)), "port 3 is not a valid name"),
        ("res_ratio_array", dict(order=("rb", "dummy")), "order holds"),
        ("res_ratio_array", dict(mirrored=("rb",)), "holds an odd number of branches"),
        ("res_ratio_array", dict(mirrored=("rb", "rc")), "'rc' is not a branch"),
        ("res_ratio_array", dict(mirrored=("rb", "rb")), "a branch is named twice"),
        ("cap_array", dict(body="topa"), "would join a plate"),
        ("cap_array", dict(body="c_d_r0_c0"), "generator gives its own"),
        ("pnp_array", dict(body="e1"), "would join a port"),
        ("pnp_array", dict(body="vss net"), "body net 'vss net' is not a valid name"),
        ("device_row", dict(device="nfet_03v3_xyz"), "unknown device 'nfet_03v3_xyz'"),
        ("device_row", dict(inner=("x",)), "inner net 'x' reaches 1 device terminals"),
        ("device_row", dict(inner=("y",)), "inner net 'y' reaches 0 device terminals"),
        ("device_row", dict(inner=("b",)), "inner net 'b' is the guard ring's port"),
        ("device_row", dict(devices=(RowDevice("a", 1.0, 0.5, d="x", g="g", s="s"),
                                     RowDevice("c", 1.0, 1.0, d="x", g="g", s="s"))), "devices a, c sit on the same nets"),
        ("device_row", dict(devices=(RowDevice("a", 1.0, 0.5, d="x", g="g", s="s"),
                                     RowDevice("a", 1.0, 0.5, d="y", g="g", s="s"))), "devices named a sit on different"),
        ("device_row", dict(devices=(RowDevice("a", 1.0, 0.5, d="x", g="x", s="m"),
                                     RowDevice("a", 1.0, 0.5, d="m", g="m", s="x")), inner=("x", "m")),
         "devices a reach no port"),
    ],
)
def test_bad_choice_or_net_is_refused(base, changes, words):
    error = refused(BASES[base], **changes)
    assert error.parameter in changes
    assert words in str(error)


@pytest.mark.parametrize(
    "changes, words",
    [
        (dict(joined="serial"), "unknown join of branch rb 'serial'"),
        (dict(units=2.0), "is not an int"),
        (dict(name="dummy"), "branch name 'dummy' is reserved"),
        (dict(a="b"), "has both ends on b"),
        (dict(b="signals"), "is reserved"),
    ],
)
def test_bad_branch_is_refused(changes, words):
    error = refused(BASES["res_branch"], **changes)
    assert error.cell is None
    assert words in str(error)


@pytest.mark.parametrize(
    "changes, words",
    [
        (dict(name="dummy"), "device name 'dummy' is reserved"),
        (dict(name="a b"), "device name 'a b' is not a valid name"),
        (dict(w="1"), "W of device a = '1' is not a number"),
        (dict(l=math.nan), "L of device a = nan is not finite"),
        (dict(d="b"), "net d of device a 'b' is the guard ring's port"),
        (dict(g="m_a_c1"), "generator gives its own"),
        (dict(s="name"), "is reserved"),
        (dict(s="x"), "device a has drain and source on x"),
    ],
)
def test_bad_row_device_is_refused(changes, words):
    error = refused(BASES["row_device"], **changes)
    assert error.cell is None
    assert words in str(error)


def test_row_names_the_device_of_a_bad_field():
    error = refused(BASES["device_row"], device="pfet_01v8_lvt",
                    devices=(RowDevice("a", 1.0, math.nextafter(0.35, 0), d="x", g="g", s="s"),))
    assert (error.parameter, error.cell) == ("devices[0].l", "case_row")
    assert ("is under the kit minimum 0.35 um; devices[0].l takes a number from 0.35 to 20.0 um on the 5 nm grid"
            in str(error))


# every numeric bound, from each primitive's own limits
def bound_cases():
    for base_name, base in BASES.items():
        hints = typing.get_type_hints(type(base))
        for parameter, (low, high) in base.limits().items():
            integer = hints[parameter] is int
            below = low - 1 if integer else math.nextafter(low, -math.inf)
            above = high + 1 if integer else math.nextafter(high, math.inf)
            for side, good, bad in (("low", low, below), ("high", high, above)):
                yield pytest.param(base_name, parameter, good, bad, id=f"{base_name}-{parameter}-{side}")


@pytest.mark.parametrize("base_name", BASES)
def test_limits_cover_every_numeric_field(base_name):
    base = BASES[base_name]
    assert sorted(base.limits()) == sorted(numeric_fields(type(base)))


@pytest.mark.parametrize("base_name, parameter, good, bad", list(bound_cases()))
def test_bound_is_accepted_and_just_past_it_refused(base_name, parameter, good, bad):
    base = BASES[base_name]
    assert getattr(dataclasses.replace(base, **{parameter: good}), parameter) == good
    error = refused(base, **{parameter: bad})
    assert (error.parameter, error.value) == (parameter, bad)


def ratios_of(count, ratio=1):
    return (ratio,) * count


def branches_of(*units):
    return tuple(ResBranch(f"r{index}", count, "series", f"a{index}", f"b{index}") for index, count in enumerate(units))


def row_devices(count, w=1.0, l=0.5):
    return tuple(RowDevice(f"m{index}", w, l, d=f"d{index}", g=f"g{index}", s=f"s{index}") for index in range(count))


def core_of(rows, columns):
    return (("AB" * columns)[:columns], ("BA" * columns)[:columns]) * (rows // 2) + (("AB" * columns)[:columns],) * (rows % 2)


# bounds of tuples and of their items, which the limits above leave out
@pytest.mark.parametrize(
    "base, good, bad, parameter",
    [
        pytest.param("cascode_mirror", dict(ratios=ratios_of(cascode_mirror.OUTPUTS_MAX), ref_units=2),
                     dict(ratios=ratios_of(cascode_mirror.OUTPUTS_MAX + 1), ref_units=2), "ratios", id="outputs"),
        pytest.param("cascode_mirror", dict(ratios=(cascode_mirror.RATIO_MAX,), ref_units=1),
                     dict(ratios=(math.nextafter(cascode_mirror.RATIO_MAX, math.inf),), ref_units=1), "ratios",
                     id="ratio-high"),
        pytest.param("cascode_mirror", dict(ratios=(0.5,), ref_units=2),
                     dict(ratios=(math.nextafter(0.5, 0),), ref_units=2), "ratios", id="ratio-low"),
        pytest.param("cascode_mirror", dict(ratios=ratios_of(15), ref_units=4),
                     dict(ratios=ratios_of(15) + (0.25,), ref_units=4), "ratios", id="mirror-units"),
        pytest.param("cascode_mirror", dict(ratios=ratios_of(15, 2), ref_units=2, diode_units=2),
                     dict(ratios=ratios_of(15, 2), ref_units=2, diode_units=4), "ratios", id="mirror-units-diode"),
        pytest.param("cascode_mirror", dict(ratios=(2,)), dict(ratios=()), "ratios", id="no-output"),
        pytest.param("res_ratio_array", dict(branches=branches_of(*[2] * BRANCHES_MAX)),
                     dict(branches=branches_of(*[2] * (BRANCHES_MAX + 1))), "branches", id="branches-high"),
        pytest.param("res_ratio_array", dict(branches=branches_of(2)), dict(branches=()), "branches",
                     id="branches-low"),
        pytest.param("res_ratio_array", dict(branches=branches_of(32, 32)), dict(branches=branches_of(32, 33)),
                     "branches", id="resistor-units"),
        pytest.param("cap_array", dict(core=core_of(CORE_MAX, 2)), dict(core=core_of(CORE_MAX + 1, 2)), "core",
                     id="core-rows-high"),
        pytest.param("cap_array", dict(core=("ABBA",)), dict(core=()), "core", id="core-rows-low"),
        pytest.param("cap_array", dict(core=core_of(2, CORE_MAX)), dict(core=core_of(2, CORE_MAX + 1)), "core",
                     id="core-columns-high"),
        pytest.param("cap_array", dict(core=("ABBA",)), dict(core=("",)), "core", id="core-columns-low"),
        pytest.param("device_row", dict(devices=row_devices(DEVICES_MAX)), dict(devices=row_devices(DEVICES_MAX + 1)),
                     "devices", id="devices-high"),
        pytest.param("device_row", dict(devices=row_devices(1)), dict(devices=()), "devices", id="devices-low"),
        pytest.param("device_row", dict(device="pfet_01v8_lvt", devices=row_devices(1, l=0.35)),
                     dict(device="pfet_01v8_lvt", devices=row_devices(1, l=math.nextafter(0.35, 0))),
                     "devices[0].l", id="row-kit-l"),
        pytest.param("guard_ring", dict(inner=(0.0, 0.0, MIN_INNER, MIN_INNER)),
                     dict(inner=(0.0, 0.0, math.nextafter(MIN_INNER, 0), MIN_INNER)), "inner", id="inner-side-low"),
        pytest.param("guard_ring", dict(inner=(0.0, 0.0, INNER_MAX, INNER_MAX)),
                     dict(inner=(-0.001, 0.0, INNER_MAX, INNER_MAX)), "inner", id="inner-side-high"),
        pytest.param("guard_ring", dict(inner=(-INNER_MAX, -INNER_MAX, 0.0, 0.0)),
                     dict(inner=(math.nextafter(-INNER_MAX, -math.inf), -INNER_MAX, 0.0, 0.0)), "inner",
                     id="inner-coordinate"),
    ],
)
def test_tuple_bound_is_accepted_and_just_past_it_refused(base, good, bad, parameter):
    dataclasses.replace(BASES[base], **good)
    assert refused(BASES[base], **bad).parameter == parameter


# every size in um on the kit's 5 nm grid: 1 nm off is refused, the grid point beside it is accepted
@pytest.mark.parametrize(
    "base, parameter, good, bad",
    [
        ("diff_pair", "w", 1.0, 1.001),
        ("diff_pair", "l", 0.15, 0.152),
        ("diff_pair", "ring_width", 0.6, 0.603),
        ("cascode_mirror", "w", 1.0, 1.004),
        ("cascode_mirror", "l", 1.0, 0.999),
        ("cascode_mirror", "cascode_w", 1.0, 1.001),
        ("cascode_mirror", "cascode_l", 0.5, 0.501),
        ("cascode_mirror", "ring_width", 0.6, 0.601),
        ("res_ratio_array", "l", 9.0, 9.001),
        ("res_ratio_array", "ring_width", 0.6, 0.599),
        ("cap_array", "w", 3.0, 3.001),
        ("cap_array", "l", 3.0, 2.999),
        ("pnp_array", "ring_width", 0.6, 0.601),
        ("guard_ring", "width", 0.605, 0.603),
        ("guard_ring", "inner", (0.0, 0.0, 4.0, 4.0), (0.0, 0.0, 4.001, 4.0)),
        ("guard_ring", "inner", (-0.15, 0.0, 4.0, 4.0), (-0.151, 0.0, 4.0, 4.0)),
        ("device_row", "ring_width", 0.6, 0.601),
        ("row_device", "w", 1.0, 1.003),
        ("row_device", "l", 0.5, 0.501),
    ],
)
def test_size_off_the_grid_is_refused(base, parameter, good, bad):
    assert getattr(dataclasses.replace(BASES[base], **{parameter: good}), parameter) == good
    error = refused(BASES[base], **{parameter: bad})
    offending = next(value for value in bad if not on_grid(value)) if isinstance(bad, tuple) else bad
    assert (error.parameter, error.value) == (parameter, offending)
    assert "off the 5 nm grid" in str(error)
    assert error.allowed.endswith("on the 5 nm grid")


def test_row_device_off_the_grid_is_named_in_the_row():
    device = dataclasses.replace(BASES["row_device"])
    object.__setattr__(device, "l", 0.152)
    error = refused(BASES["device_row"], devices=(device,))
    assert (error.parameter, error.cell) == ("devices[0].l", "case_row")
    assert "L of device a = 0.152 um is off the 5 nm grid" in str(error)


@pytest.mark.parametrize("base, parameter, value", [
    ("diff_pair", "l", 0.1 + 0.05),
    ("diff_pair", "w", 0.7 * 3),
    ("res_ratio_array", "l", 142.5),
    ("res_ratio_array", "l", 0.1 * 3 + 0.21),
    ("guard_ring", "width", 0.41 + 0.195),
])
def test_grid_point_written_as_a_float_is_accepted(base, parameter, value):
    assert getattr(dataclasses.replace(BASES[base], **{parameter: value}), parameter) == value


def test_ring_inside_a_cell_is_held_to_the_grid():
    with pytest.raises(ParameterError, match="off the 5 nm grid"):
        GuardRing("ptap", (0, 0, 1.002, 1))
    with pytest.raises(ParameterError, match="off the 5 nm grid"):
        GuardRing("ptap", (0, 0, 1, 1), 0.412)
    GuardRing("ptap", (0, 0, 1.005, 1), 0.415)


def test_array_names_the_branch_of_a_bad_field():
    branch = dataclasses.replace(BASES["res_branch"])
    object.__setattr__(branch, "units", 0)
    error = refused(BASES["res_ratio_array"], branches=(branch,))
    assert error.parameter == "branches[0].units"
    assert str(error).startswith("case_res: ")


def test_guard_ring_inside_a_cell_is_checked_too():
    with pytest.raises(ParameterError, match="guard ring width 0.4 um is under"):
        GuardRing("ptap", (0, 0, 1, 1), 0.40)
    with pytest.raises(ParameterError, match="inner box"):
        GuardRing("ntap", (0, 0, 0.4, 3))
    GuardRing("ptap", (0, 0, 1, 1), 0.41)


@pytest.mark.parametrize("params", INSTANCES, ids=lambda p: p.name)
def test_every_instance_is_accepted_unchanged(params):
    assert dataclasses.replace(params) == params


# the largest cell of each primitive, every bound that adds area at its maximum; a pair of
# many rows outgrows one of a single row, and a mirror or resistor row is limited by its units;
# a mirror in two rows has twice the dummies and outgrows the one-row mirror
def largest_cells():
    mos = dict(w=MOS_W_MAX, l=MOS_L_MAX, dummies=rows.DUMMIES_MAX, ring_width=MAX_WIDTH)
    yield DiffPair("top_pair", "pfet_01v8", fingers=FINGERS_MAX, rows=ROWS_MAX, **mos)
    yield CascodeMirror("top_mirror", "pfet_01v8", ratios=ratios_of(15), ref_units=4,
                        cascode_w=MOS_W_MAX, cascode_l=MOS_L_MAX, **mos)
    yield CascodeMirror("top_mirror_rows", "pfet_01v8", ratios=ratios_of(15), ref_units=4,
                        cascode_w=MOS_W_MAX, cascode_l=MOS_L_MAX, rows=cascode_mirror.ROWS_MAX, **mos)
    units = [res_ratio_array.UNITS_MAX // BRANCHES_MAX] * BRANCHES_MAX
    yield ResRatioArray("top_res", "5p73", l=res_ratio_array.LMAX, dummies=rows.DUMMIES_MAX, ring_width=MAX_WIDTH,
                        branches=branches_of(*units))
    yield CapArray("top_caps", w=30.0, l=30.0, core=core_of(CORE_MAX, CORE_MAX), ring_width=MAX_WIDTH)
    yield PnpArray("top_pnps", "W3p40L3p40", rows=GRID_MAX, columns=GRID_MAX, centre=GRID_MAX - 2,
                   ring_width=MAX_WIDTH)
    yield RingCell("top_ring", "ntap", (-INNER_MAX / 2, -INNER_MAX / 2, INNER_MAX / 2, INNER_MAX / 2), MAX_WIDTH)
    yield DeviceRow("top_row", "pfet_01v8", devices=row_devices(DEVICES_MAX, w=MOS_W_MAX, l=MOS_L_MAX),
                    dummies=rows.DUMMIES_MAX, ring_width=MAX_WIDTH)


@pytest.mark.parametrize("params", list(largest_cells()), ids=lambda p: p.name)
def test_largest_cell_stays_under_the_area(tmp_path, params):
    paths = build(params, tmp_path)
    layout = db.Layout()
    layout.read(str(paths["gds"]))
    box = layout.cell(params.name).dbbox()
    assert box.width() * box.height() < MAX_CELL_AREA_UM2


# refusals end to end: the command writes nothing
def own_pair(*changes: str, drop: str = "") -> list[str]:
    """The README's own pair with some parameters changed, added or dropped."""
    params = {"device": "nfet_01v8", "w": "4", "l": "1", "fingers": "2"}
    params.pop(drop, None)
    for change in changes:
        key, _, value = change.partition("=")
        params[key] = value
    words = ["--primitive", "diff_pair", "--cell", "own_pair"]
    for key, value in params.items():
        words += ["--param", f"{key}={value}"]
    return words


def own_ring(cell: str = "own_ring", *changes: str) -> list[str]:
    words = ["--primitive", "guard_ring", "--cell", cell, "--param", "kind=ptap"]
    for change in changes:
        words += ["--param", change]
    return words


REFUSED_COMMANDS = [
    own_pair("w=two"),
    own_pair("fingers=4.0"),
    own_pair("w=nan"),
    own_pair("l=nan"),
    own_pair("w=1000"),
    own_pair("l=1e6"),
    own_pair("ring_width=0.4"),
    own_pair("kit=nokit"),
    own_pair(drop="l"),
    own_pair("width=3"),
    own_ring("own ring"),
    own_ring("own/ring"),
    own_ring(".."),
    own_ring("own_ring", "width=0.4"),
    own_ring("own_ring", "inner=0,0,4"),
    ["--primitive", "no_primitive", "--cell", "own_ring"],
    ["nocell"],
]


def test_refusals_leave_the_output_folder_unchanged(tmp_path, capsys):
    out = tmp_path / "out"
    assert main(["build", "--primitive", "guard_ring", "--cell", "kept", "--param", "kind=ntap",
                 "--out", str(out)]) == 0
    before = snapshot(tmp_path)
    assert len(files_under(out)) == 3
    capsys.readouterr()
    for command in REFUSED_COMMANDS:
        assert main(["build", *command, "--out", str(out)]) == 2, command
        assert capsys.readouterr().err.startswith("guidra: "), command
        assert snapshot(tmp_path) == before, command


def test_cli_refuses_an_unknown_cell(tmp_path, capsys):
    assert main(["build", "--out", str(tmp_path), "nocell"]) == 2
    assert "no instance named nocell" in capsys.readouterr().err
    assert files_under(tmp_path) == []
