from .primitives.cap_array import CapArray
from .primitives.cascode_mirror import CascodeMirror
from .primitives.diff_pair import DiffPair
from .primitives.guard_ring import RingCell
from .primitives.pnp_array import PnpArray
from .primitives.res_ratio_array import ResBranch, ResRatioArray

# feedback network of fdota_g10: per side R1 is two units in parallel and R2 five in
# series; the order gives each side's R1 and R2 one centroid and alternates the sides
RNET_ORDER = ("r2p", "r2n", "r1p", "r1n", "r2p", "r2n", "r2p", "r2n", "r2p", "r2n", "r1p", "r1n", "r2p", "r2n")

INSTANCES = [
    DiffPair("pair_nlvt_in", "nfet_01v8_lvt", w=8.0, l=2.0, fingers=4, rows=2),
    DiffPair("pair_nlvt_cm", "nfet_01v8_lvt", w=8.0, l=2.0, fingers=2, split_source=True),
    DiffPair("pair_plvt_cs", "pfet_01v8_lvt", w=8.0, l=1.0, fingers=2),
    DiffPair("pair_n_small", "nfet_01v8", w=1.0, l=0.5, fingers=2),
    DiffPair("pair_plvt", "pfet_01v8_lvt", w=5.0, l=2.0, fingers=2),
    CascodeMirror("mirror_n_tail", "nfet_01v8", w=2.0, l=2.0, ratios=(4, 1, 1, 1, 1, 8, 8, 2),
                  cascode_w=2.0, cascode_l=0.5, ref_units=2),
    CascodeMirror("mirror_p_load", "pfet_01v8_lvt", w=4.0, l=8.0, ratios=(1, 1, 1, 1, 1),
                  cascode_w=4.0, cascode_l=1.0, ref_units=2),
    CascodeMirror("mirror_p_cmfb", "pfet_01v8_lvt", w=4.0, l=4.0, ratios=(0.5, 0.5),
                  cascode_w=4.0, cascode_l=1.0, ref_units=4, diode_units=4),
    CascodeMirror("mirror_n_1to1", "nfet_01v8", w=1.0, l=1.0, ratios=(1,),
                  cascode_w=1.0, cascode_l=0.5, ref_units=2),
    CascodeMirror("mirror_p_1to1", "pfet_01v8_lvt", w=1.0, l=1.0, ratios=(1,),
                  cascode_w=1.0, cascode_l=0.5, ref_units=2),
    ResRatioArray("fdota_rnet", "2p85", l=142.5, order=RNET_ORDER,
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
    ResRatioArray("res_cmdeg", "0p35", l=34.0, order=("p", "n"), branches=(
        ResBranch("p", 1, "series", "pa", "pb"),
        ResBranch("n", 1, "series", "na", "nb"),
    )),
    ResRatioArray("res_bias", "0p69", l=9.0, branches=(
        ResBranch("rb", 2, "series", "a", "b"),
    )),
    ResRatioArray("res_rz", "0p69", l=6.5, branches=(
        ResBranch("rza", 2, "parallel", "xa", "za"),
        ResBranch("rzb", 2, "parallel", "xb", "zb"),
    )),
    CapArray("cap_cc", w=11.0, l=11.0, core=("ABBA", "BAAB", "ABBA", "BAAB")),
    CapArray("cap_4x4", w=5.0, l=5.0, core=("AB", "BA")),
    PnpArray("pnp_1to8", "W3p40L3p40", rows=5, columns=5, centre=3),
    RingCell("ring_ptap", "ptap"),
    RingCell("ring_ntap", "ntap"),
]


def by_name(name: str):
    for params in INSTANCES:
        if params.name == name:
            return params
    raise KeyError(name)
