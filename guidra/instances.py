from .primitives.cascode_mirror import CascodeMirror
from .primitives.diff_pair import DiffPair
from .primitives.guard_ring import RingCell

INSTANCES = [
    DiffPair("pair_nlvt_in", "nfet_01v8_lvt", w=8.0, l=2.0, fingers=4, rows=2),
    DiffPair("pair_n_small", "nfet_01v8", w=1.0, l=0.5, fingers=2),
    DiffPair("pair_plvt", "pfet_01v8_lvt", w=5.0, l=2.0, fingers=2),
    CascodeMirror("mirror_n_tail", "nfet_01v8", w=2.0, l=2.0, ratios=(4, 2, 2, 8, 8),
                  cascode_w=2.0, cascode_l=0.5),
    CascodeMirror("mirror_p_load", "pfet_01v8_lvt", w=2.5, l=4.0, ratios=(1, 1),
                  cascode_w=2.5, cascode_l=0.5, ref_units=2),
    CascodeMirror("mirror_n_1to1", "nfet_01v8", w=1.0, l=1.0, ratios=(1,),
                  cascode_w=1.0, cascode_l=0.5, ref_units=2),
    CascodeMirror("mirror_p_1to1", "pfet_01v8_lvt", w=1.0, l=1.0, ratios=(1,),
                  cascode_w=1.0, cascode_l=0.5, ref_units=2),
    RingCell("ring_ptap", "ptap"),
    RingCell("ring_ntap", "ntap"),
]


def by_name(name: str):
    for params in INSTANCES:
        if params.name == name:
            return params
    raise KeyError(name)
