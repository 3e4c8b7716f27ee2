from .primitives.cap_array import CapArray
from .primitives.cascode_mirror import CascodeMirror
from .primitives.device_row import DeviceRow, RowDevice
from .primitives.diff_pair import DiffPair
from .primitives.guard_ring import RingCell
from .primitives.pnp_array import PnpArray
from .primitives.res_ratio_array import ResBranch, ResRatioArray

# feedback network of fdota_g10: per side R1 is two units in parallel and R2 five in
# series; the order gives each side's R1 and R2 one centroid and alternates the sides
RNET_ORDER = ("r2p", "r2n", "r1p", "r1n", "r2p", "r2n", "r2p", "r2n", "r2p", "r2n", "r1p", "r1n", "r2p", "r2n")

INSTANCES = [
    DiffPair("pair_nlvt_in", "nfet_01v8_lvt", w=8.0, l=2.0, fingers=4, rows=2, shield=True, gate_exit="bottom"),
    DiffPair("pair_nlvt_cm", "nfet_01v8_lvt", w=8.0, l=2.0, fingers=2, split_source=True),
    DiffPair("pair_plvt_cs", "pfet_01v8_lvt", w=8.0, l=1.0, fingers=2),
    DiffPair("pair_n_small", "nfet_01v8", w=1.0, l=0.5, fingers=2),
    DiffPair("pair_plvt", "pfet_01v8_lvt", w=5.0, l=2.0, fingers=2),
    CascodeMirror("mirror_n_tail", "nfet_01v8", w=2.0, l=2.0, ratios=(4, 1, 1, 1, 1, 8, 8, 2),
                  cascode_w=2.0, cascode_l=0.5, ref_units=2, rows=2,
                  mirrored=("out2", "out4", "out3", "out5", "out6", "out7")),
    CascodeMirror("mirror_p_load", "pfet_01v8_lvt", w=4.0, l=8.0, ratios=(1, 1, 1, 1, 1),
                  cascode_w=4.0, cascode_l=1.0, ref_units=2, mirrored=("out4", "out5")),
    CascodeMirror("mirror_p_cmfb", "pfet_01v8_lvt", w=4.0, l=4.0, ratios=(0.5, 0.5),
                  cascode_w=4.0, cascode_l=1.0, ref_units=4, diode_units=4, mirrored=("out1", "out2")),
    CascodeMirror("mirror_n_1to1", "nfet_01v8", w=1.0, l=1.0, ratios=(1,),
                  cascode_w=1.0, cascode_l=0.5, ref_units=2),
    CascodeMirror("mirror_p_1to1", "pfet_01v8_lvt", w=1.0, l=1.0, ratios=(1,),
                  cascode_w=1.0, cascode_l=0.5, ref_units=2),
    ResRatioArray("fdota_rnet", "2p85", l=142.5, order=RNET_ORDER, mirrored=("r1p", "r1n", "r2p", "r2n"),
                  ports=("vip", "vin", "inp", "inn", "outp", "outn", "vss"), branches=(
        ResBranch("r1p", 2, "parallel", "vip", "inp"),
        ResBranch("r2p", 5, "series", "inp", "outn"),
        ResBranch("r1n", 2, "parallel", "vin", "inn"),
        ResBranch("r2n", 5, "series", "inn", "outp"),
    )),
    ResRatioArray("res_vocm", "0p35", l=34.0, branches=(
        ResBranch("upper", 4, "series", "top", "mid"),
        ResBranch("lower", 4, "series", "mid", "bot"),
    )),
    # two half-length units a side keep the cell short, and p, n, p, n keeps the sides mirror images
    ResRatioArray("res_cmdeg", "0p35", l=17.0, order=("p", "n", "p", "n"), ports=("pb", "pa", "na", "nb", "vss"),
                  mirrored=("p", "n"), branches=(
        ResBranch("p", 2, "series", "pa", "pb"),
        ResBranch("n", 2, "series", "na", "nb"),
    )),
    ResRatioArray("res_bias", "0p69", l=9.0, branches=(
        ResBranch("rb", 2, "series", "a", "b"),
    )),
    # one side's nulling resistor; fdota places it twice, mirrored, beside the cmfb load
    ResRatioArray("res_rz", "0p69", l=6.5, branches=(
        ResBranch("rz", 2, "parallel", "x", "z"),
    )),
    CapArray("cap_cc", w=11.0, l=11.0, core=("ABBAABBA", "BAABBAAB")),
    CapArray("cap_4x4", w=5.0, l=5.0, core=("AB", "BA")),
    PnpArray("pnp_1to8", "W3p40L3p40", rows=5, columns=5, centre=3),
    RingCell("ring_ptap", "ptap"),
    RingCell("ring_ntap", "ntap"),

    # device rows of fdota, whose nets carry the names of fdota's own nets
    DeviceRow("row_bias", "nfet_01v8_lvt", devices=(
        RowDevice("bias_wide", 4.0, 2.0, d="pbias", g="nb", s="rb"),
        RowDevice("bias_wide", 4.0, 2.0, d="pbias", g="nb", s="rb"),
        RowDevice("bias_diode", 4.0, 2.0, d="nb", g="nb", s="vss"),
        RowDevice("bias_wide", 4.0, 2.0, d="pbias", g="nb", s="rb"),
        RowDevice("bias_wide", 4.0, 2.0, d="pbias", g="nb", s="rb"),
    )),
    DeviceRow("row_sense", "nfet_01v8_lvt", devices=(
        RowDevice("start_sense", 16.0, 1.0, d="start", g="nb", s="vss"),
    )),
    DeviceRow("row_n_left", "nfet_01v8", devices=(
        RowDevice("invert_n", 0.42, 0.15, d="enb", g="en", s="vss"),
        RowDevice("cascode_bias_n", 1.0, 4.0, d="vcn", g="vcn", s="vss"),
        RowDevice("switch_vcn", 0.42, 0.15, d="vcn", g="enb", s="vss"),
    )),
    DeviceRow("row_n_right", "nfet_01v8", devices=(
        RowDevice("switch_nb", 0.42, 0.15, d="nb", g="enb", s="vss"),
        RowDevice("start_pull", 1.0, 1.0, d="pbias", g="start", s="vss"),
        RowDevice("start_pull_cascode", 1.0, 1.0, d="vcp", g="start", s="vss"),
        RowDevice("start_reset", 0.42, 0.5, d="start", g="enb", s="vss"),
        RowDevice("switch_nref", 0.42, 0.15, d="nref", g="enb", s="vss"),
    )),
    DeviceRow("row_p_left", "pfet_01v8", devices=(
        RowDevice("switch_pbias", 1.0, 0.15, d="pbias", g="en", s="vdd"),
        RowDevice("switch_vcp", 1.0, 0.15, d="vcp", g="en", s="vdd"),
        RowDevice("invert_p", 1.0, 0.15, d="enb", g="en", s="vdd"),
        RowDevice("vocm_switch", 1.0, 0.15, d="vtop", g="enb", s="vdd"),
    )),
    # four long devices in series: one of 20 um hits a kit model bin that fails at ss
    DeviceRow("row_p_right", "pfet_01v8", inner=("charge_1", "charge_2", "charge_3"), devices=(
        RowDevice("start_charge", 0.42, 8.0, d="charge_1", g="enb", s="vdd"),
        RowDevice("start_charge", 0.42, 8.0, d="charge_2", g="enb", s="charge_1"),
        RowDevice("start_charge", 0.42, 8.0, d="charge_3", g="enb", s="charge_2"),
        RowDevice("start_charge", 0.42, 8.0, d="start", g="enb", s="charge_3"),
        RowDevice("switch_ns", 1.0, 0.15, d="ns", g="en", s="vdd"),
        RowDevice("switch_nv", 1.0, 0.15, d="nv", g="en", s="vdd"),
    )),
    # the power-down switch of one first-stage output; fdota places it twice, mirrored, for x1 and x2
    DeviceRow("row_switch_x", "pfet_01v8", devices=(
        RowDevice("switch_x", 1.0, 0.15, d="x", g="en", s="vdd"),
    )),
    DeviceRow("row_cascode_p", "pfet_01v8_lvt", devices=(
        RowDevice("cascode_bias_p", 2.0, 8.0, d="vcp", g="vcp", s="vdd"),
    )),
]


def by_name(name: str):
    for params in INSTANCES:
        if params.name == name:
            return params
    raise KeyError(name)
