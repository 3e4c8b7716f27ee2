def module_for(params):
    """The generator module that draws and netlists an instance of these parameters."""
    from . import cap_array, cascode_mirror, device_row, diff_pair, guard_ring, pnp_array, res_ratio_array

    modules = {
        diff_pair.DiffPair: diff_pair,
        cascode_mirror.CascodeMirror: cascode_mirror,
        guard_ring.RingCell: guard_ring,
        cap_array.CapArray: cap_array,
        pnp_array.PnpArray: pnp_array,
        res_ratio_array.ResRatioArray: res_ratio_array,
        device_row.DeviceRow: device_row,
    }
    return modules[type(params)]
