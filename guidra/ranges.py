from .primitives.cap_array import CapArray
from .primitives.cascode_mirror import CascodeMirror
from .primitives.device_row import DeviceRow, RowDevice
from .primitives.diff_pair import DiffPair
from .primitives.guard_ring import RingCell
from .primitives.pnp_array import PnpArray
from .primitives.res_ratio_array import ResBranch, ResRatioArray


def series_legs(legs: int, stack: int, w: float, l: float) -> tuple[RowDevice, ...]:
    """Legs of stacked devices from s to out<k>, each leg one branch through its inner nets."""
    devices = []
    for leg in range(legs):
        nodes = ["s", *(f"leg{leg}_n{step}" for step in range(1, stack)), f"out{leg}"]
        for step in range(stack):
            devices.append(RowDevice(f"leg{leg}", w, l, d=nodes[step + 1], g="g", s=nodes[step]))
    return tuple(devices)


def leg_nets(legs: int, stack: int) -> tuple[str, ...]:
    return tuple(f"leg{leg}_n{step}" for leg in range(legs) for step in range(1, stack))


def checkered(rows: int, columns: int) -> tuple[str, ...]:
    return tuple(("AB" * columns)[row % 2:row % 2 + columns] for row in range(rows))


# cells at the edges of every primitive's range, built apart from the library into build/ranges
RANGES = [
    # pairs: every kit device, both ends of W, L, fingers, rows, dummies and ring width
    DiffPair("edge_pair_n_min", "nfet_01v8", w=0.42, l=0.15, fingers=2, dummies=1, ring_width=0.41),
    DiffPair("edge_pair_n_max", "nfet_01v8", w=50.0, l=20.0, fingers=2),
    DiffPair("edge_pair_nlvt_wide", "nfet_01v8_lvt", w=30.0, l=1.0, fingers=8, split_source=True),
    DiffPair("edge_pair_p_fingers", "pfet_01v8", w=0.42, l=0.15, fingers=32, rows=8, dummies=4, ring_width=2.0,
             split_source=True, shield=True, gate_exit="bottom"),
    DiffPair("edge_pair_plvt_rows", "pfet_01v8_lvt", w=1.0, l=0.35, fingers=6, rows=3, dummies=3),

    # mirrors: unit counts odd and even, the ratio's two ends, the most outputs and units
    CascodeMirror("edge_mirror_n_min", "nfet_01v8", w=0.42, l=0.15, ratios=(16,), cascode_w=0.42,
                  cascode_l=0.15, ref_units=1, dummies=1, ring_width=0.41),
    CascodeMirror("edge_mirror_nlvt_counts", "nfet_01v8_lvt", w=0.42, l=0.15, ratios=(0.125,) * 16,
                  cascode_w=0.42, cascode_l=0.15, ref_units=16, diode_units=16, rows=2, dummies=4, ring_width=2.0,
                  mirrored=tuple(f"out{index}" for index in range(1, 17))),
    CascodeMirror("edge_mirror_p_max", "pfet_01v8", w=50.0, l=20.0, ratios=(1,), cascode_w=50.0, cascode_l=20.0),
    CascodeMirror("edge_mirror_plvt_ratio", "pfet_01v8_lvt", w=0.42, l=0.35, ratios=(0.5, 16), cascode_w=0.42,
                  cascode_l=0.35, ref_units=2, dummies=2),
    CascodeMirror("edge_mirror_n_diode", "nfet_01v8", w=2.0, l=1.0, ratios=(1, 1.5, 1), cascode_w=1.0,
                  cascode_l=0.5, ref_units=4, diode_units=3, dummies=3, mirrored=("out1", "out3")),

    # resistor arrays: every width, both ends of l, units, branches and dummies
    ResRatioArray("edge_res_0p35_min", "0p35", l=0.51, dummies=1, ring_width=0.41, branches=(
        ResBranch("r", 1, "series", "a", "b"),
    )),
    ResRatioArray("edge_res_5p73_long", "5p73", l=200.0, dummies=4, ring_width=2.0, branches=(
        ResBranch("ra", 2, "parallel", "a", "m"),
        ResBranch("rb", 2, "parallel", "m", "b"),
    )),
    ResRatioArray("edge_res_1p41_units", "1p41", l=1.0, branches=(
        ResBranch("chain", 64, "series", "a", "b"),
    )),
    ResRatioArray("edge_res_2p85_branches", "2p85", l=3.0, dummies=2,
                  mirrored=("r0", "r1", "r2", "r3", "r4", "r5", "r6", "r7"), branches=tuple(
        ResBranch(f"r{index}", 2, "series" if index < 4 else "parallel", f"a{index}", f"b{index}")
        for index in range(8)
    )),
    ResRatioArray("edge_res_0p69_order", "0p69", l=5.0, order=("p", "p", "q", "p"), dummies=3, body="gnd",
                  ports=("b", "m", "a", "gnd"), branches=(
        ResBranch("p", 3, "series", "a", "m"),
        ResBranch("q", 1, "parallel", "m", "b"),
    )),

    # cap arrays: both ends of the plate, one row, one column and the full core
    CapArray("edge_cap_min", w=2.0, l=2.0, core=("ABBA",), ring_width=0.41),
    CapArray("edge_cap_max", w=30.0, l=30.0, core=("A", "B", "B", "A"), ring_width=2.0),
    CapArray("edge_cap_core", w=3.0, l=2.0, core=checkered(8, 8)),
    CapArray("edge_cap_odd", w=2.5, l=4.5, core=checkered(3, 3)),

    # pnp arrays: both sizes, the smallest and largest grid and centre block
    PnpArray("edge_pnp_min", "W3p40L3p40", rows=5, columns=5, centre=3, ring_width=0.41),
    PnpArray("edge_pnp_max", "W0p68L0p68", rows=15, columns=15, centre=13, ring_width=2.0),
    PnpArray("edge_pnp_wide", "W0p68L0p68", rows=5, columns=15, centre=3),

    # lone rings: both kinds, the smallest box and width, the farthest coordinates and the longest side
    RingCell("edge_ring_ptap_min", "ptap", inner=(0.0, 0.0, 0.5, 0.5), width=0.41),
    RingCell("edge_ring_ntap_min", "ntap", inner=(0.0, 0.0, 0.5, 0.5), width=0.41),
    RingCell("edge_ring_ptap_long", "ptap", inner=(-400.0, -1.0, 0.0, 1.0), width=2.0),
    RingCell("edge_ring_ntap_long", "ntap", inner=(398.0, 0.0, 400.0, 400.0), width=1.0),

    # device rows: every kit device, one device and the most, both ends of W and L
    DeviceRow("edge_row_n_min", "nfet_01v8", dummies=1, ring_width=0.41, devices=(
        RowDevice("m", 0.42, 0.15, d="d", g="g", s="s"),
    )),
    DeviceRow("edge_row_p_max", "pfet_01v8", dummies=4, ring_width=2.0, devices=(
        RowDevice("m", 50.0, 20.0, d="d", g="g", s="s"),
    )),
    DeviceRow("edge_row_nlvt_many", "nfet_01v8_lvt", dummies=2, inner=leg_nets(8, 4),
              devices=series_legs(8, 4, 0.42, 0.15)),
    DeviceRow("edge_row_plvt_mixed", "pfet_01v8_lvt", dummies=3, devices=(
        RowDevice("short", 0.42, 0.35, d="x", g="g", s="vdd"),
        RowDevice("long", 0.42, 20.0, d="y", g="g", s="vdd"),
        RowDevice("wide", 50.0, 0.35, d="z", g="g", s="vdd"),
    )),
]


def by_name(name: str):
    for params in RANGES:
        if params.name == name:
            return params
    raise KeyError(name)
