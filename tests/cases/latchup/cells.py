from guidra.primitives.cascode_mirror import CascodeMirror
from guidra.primitives.device_row import DeviceRow, RowDevice
from guidra.primitives.diff_pair import DiffPair
from guidra.primitives.guard_ring import RingCell
from guidra.primitives.res_ratio_array import ResBranch, ResRatioArray

OUT = "build/latchup"

# the own cells that failed signoff drc in the fourth design review, and those at each new bound
CELLS = [
    DiffPair("own_pair_tall", "nfet_01v8", 50.0, 20.0, 2),
    DiffPair("own_pair_wide", "nfet_01v8", 30.0, 1.0, 8),
    DiffPair("own_pair_edge", "nfet_01v8", 22.0, 1.0, 8),
    DiffPair("own_pair_fenced", "nfet_01v8", 22.5, 1.0, 8),
    DiffPair("own_pair_narrow", "nfet_01v8", 40.0, 1.0, 2),
    DiffPair("own_pair_p", "pfet_01v8_lvt", 50.0, 20.0, 4, rows=2, dummies=2, shield=True),
    DeviceRow("own_row_tall", "pfet_01v8_lvt", (RowDevice("m1", 50.0, 20.0, "d", "g", "s"),), dummies=4),
    DeviceRow("own_row_mixed", "nfet_01v8_lvt", (RowDevice("a", 50.0, 0.15, "x", "g", "s"),
                                                 RowDevice("b", 2.0, 1.0, "y", "g", "s"),
                                                 RowDevice("c", 30.0, 20.0, "z", "h", "s")), dummies=2),
    CascodeMirror("own_mirror_tall", "nfet_01v8", 50.0, 20.0, (1,), 50.0, 1.0),
    CascodeMirror("own_mirror_wide", "nfet_01v8", 20.0, 1.0, (2, 2, 2, 2), 20.0, 0.5),
    ResRatioArray("own_res_short", "5p73", 0.51, (ResBranch("r", 2, "parallel", "a", "b"),)),
    ResRatioArray("own_res_narrow", "0p35", 0.51, (ResBranch("r", 2, "parallel", "a", "b"),)),
]

# lvs refuses a cell without devices, so the lone rings have a configuration of their own
RINGS = [
    RingCell("own_ring_ptap", "ptap", (0.0, 0.0, 0.5, 0.5), 0.41),
    RingCell("own_ring_ntap", "ntap", (0.0, 0.0, 0.5, 0.5), 0.41),
    RingCell("own_ring_filled", "ptap", (0.0, 0.0, 0.625, 0.625), 0.41),
    RingCell("own_ring_open", "ptap", (0.0, 0.0, 0.63, 0.63), 0.41),
    RingCell("own_ring_strip", "ntap", (0.0, 0.0, 0.5, 20.0), 0.41),
]
