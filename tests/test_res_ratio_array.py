import dataclasses

import pytest

from guidra.instances import by_name
from guidra.pdk import ParameterError
from guidra.primitives.res_ratio_array import ResBranch, ResRatioArray


def neighbours(stack: list, net: str) -> list:
    index = stack.index(net)
    return [stack[i] if 0 <= i < len(stack) else None for i in (index - 1, index + 1)]


def stacks(params: ResRatioArray) -> list[list[str]]:
    tops, bottoms, top_straps, bottom_straps = [], [], {}, {}
    for ends in params.terminals():
        if ends is None:
            continue
        for net, found, straps in ((ends[0], tops, top_straps), (ends[1], bottoms, bottom_straps)):
            if net not in found:
                found.append(net)
            straps[net] = straps.get(net, 0) + 1
    return [params.bus_stack(tops, top_straps), params.bus_stack(bottoms, bottom_straps)]


@pytest.mark.parametrize("name", ["fdota_rnet", "res_cmdeg"])
def test_matched_nets_have_partnered_neighbours(name):
    params = by_name(name)
    partner = {}
    for a, b in params.net_pairs():
        partner[a], partner[b] = b, a
    for stack in stacks(params):
        for a, b in params.net_pairs():
            if a in stack:
                mapped = sorted(str(partner.get(net, net)) for net in neighbours(stack, a))
                assert mapped == sorted(str(net) for net in neighbours(stack, b)), (name, a, stack)


def test_feedback_network_nests_its_input_buses():
    top, bottom = stacks(by_name("fdota_rnet"))
    # from the row outward; inp and inn have one strap each on top, so they nest outermost
    assert top == ["vss", "inp", "r2p_j4", "r2p_j2", "vip", "vin", "r2n_j2", "r2n_j4", "inn", "vss"]
    assert bottom == ["vss", "outn", "r2p_j3", "r2p_j1", "inp", "inn", "r2n_j1", "r2n_j3", "outp", "vss"]


def test_branches_of_unequal_units_are_not_mirrored():
    with pytest.raises(ParameterError) as caught:
        ResRatioArray("case_res", "0p69", l=9.0, mirrored=("ra", "rb"), branches=(
            ResBranch("ra", 2, "series", "a", "b"), ResBranch("rb", 4, "series", "c", "d")))
    assert caught.value.parameter == "mirrored"
    assert "differ in units or joining" in str(caught.value)


def test_array_without_pairs_keeps_its_order():
    params = dataclasses.replace(by_name("fdota_rnet"), mirrored=())
    assert params.net_pairs() == []
    top, _ = stacks(params)
    assert top == ["inp", "inn", "vip", "vin", "r2p_j2", "r2n_j2", "r2p_j4", "r2n_j4"]
