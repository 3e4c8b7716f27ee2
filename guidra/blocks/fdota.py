from functools import cache
from pathlib import Path

import hdl21 as h
import sky130_hdl21 as sky130

from .. import draw, instances, views
from ..primitives import module_for

PORTS = ("inp", "inn", "outp", "outn", "cmsp", "cmsn", "vocm", "en", "vdd", "vss")
G10_PORTS = ("vip", "vin", "outp", "outn", "vocm", "en", "vdd", "vss")

NMOS = sky130.primitives.NMOS_1p8V_STD
NMOS_LVT = sky130.primitives.NMOS_1p8V_LOW
PMOS = sky130.primitives.PMOS_1p8V_STD
PMOS_LVT = sky130.primitives.PMOS_1p8V_LOW

# devices outside the primitives: (kind, w, l, copies)
DEVICES = {
    "bias_diode": (NMOS_LVT, 4.0, 2.0, 1),
    "bias_wide": (NMOS_LVT, 4.0, 2.0, 4),
    "cascode_bias_n": (NMOS, 1.0, 4.0, 1),
    "cascode_bias_p": (PMOS_LVT, 2.0, 8.0, 1),
    "start_pull": (NMOS, 1.0, 1.0, 1),
    "start_pull_cascode": (NMOS, 1.0, 1.0, 1),
    "start_charge": (PMOS, 0.42, 8.0, 4),
    "start_sense": (NMOS_LVT, 16.0, 1.0, 1),
    "start_reset": (NMOS, 0.42, 0.5, 1),
    "switch_p": (PMOS, 1.0, 0.15, 1),
    "switch_n": (NMOS, 0.42, 0.15, 1),
    "invert_p": (PMOS, 1.0, 0.15, 1),
    "invert_n": (NMOS, 0.42, 0.15, 1),
    "vocm_switch": (PMOS, 1.0, 0.15, 1),
}


@cache
def primitive(name: str) -> h.Module:
    params = instances.by_name(name)
    return module_for(params).schematic(params)


def device(module: h.Module, name: str, index: int, d, g, s, b) -> None:
    kind, w, l, _ = DEVICES[name]
    setattr(module, f"m_{name}_{index}", kind(sky130.Sky130MosParams(w=w, l=l, nf=1))(d=d, g=g, s=s, b=b))


def devices(module: h.Module, name: str, d, g, s, b) -> None:
    for index in range(DEVICES[name][3]):
        device(module, name, index, d, g, s, b)


def stack(module: h.Module, name: str, top, g, bottom, b) -> None:
    """Copies of one device in series, drain of the first on top."""
    count = DEVICES[name][3]
    nodes = [top] + [h.Signal(name=f"{name}_{index}") for index in range(1, count)] + [bottom]
    for node in nodes[1:-1]:
        setattr(module, node.name, node)
    for index in range(count):
        device(module, name, index, d=nodes[index], g=g, s=nodes[index + 1], b=b)


def fdota() -> h.Module:
    m = h.Module(name="fdota")
    for port in PORTS:
        setattr(m, port, h.Port())
    for net in ("enb", "nb", "rb", "pbias", "nref", "vcn", "vcp", "tail", "t1a", "t1b", "t2a", "t2b", "ns", "nv",
                "x1", "x2", "za", "zb", "vtop", "start"):
        setattr(m, net, h.Signal())
    vdd, vss = m.vdd, m.vss

    # enable
    device(m, "invert_p", 0, d=m.enb, g=m.en, s=vdd, b=vdd)
    device(m, "invert_n", 0, d=m.enb, g=m.en, s=vss, b=vss)

    # beta multiplier: one lvt unit as diode, four with R_B in their source
    devices(m, "bias_diode", d=m.nb, g=m.nb, s=vss, b=vss)
    devices(m, "bias_wide", d=m.pbias, g=m.nb, s=m.rb, b=vss)
    m.r_bias = primitive("res_bias")(a=m.rb, b=vss, vss=vss)

    # pmos bias mirror: feeds the diode, the nmos cascode bias, the nmos mirror and both fixed loads
    m.mirror_p = primitive("mirror_p_load")(
        ref=m.pbias, vc=m.vcp, out1=m.nb, out2=m.vcn, out3=m.nref, out4=m.x1, out5=m.x2, s=vdd, b=vdd)
    devices(m, "cascode_bias_n", d=m.vcn, g=m.vcn, s=vss, b=vss)

    # nmos mirror: first-stage tail, cmfb tails, second-stage sinks, pmos cascode bias
    m.mirror_n = primitive("mirror_n_tail")(
        ref=m.nref, vc=m.vcn, out1=m.tail, out2=m.t1a, out3=m.t1b, out4=m.t2a, out5=m.t2b,
        out6=m.outp, out7=m.outn, out8=m.vcp, s=vss, b=vss)
    devices(m, "cascode_bias_p", d=m.vcp, g=m.vcp, s=vdd, b=vdd)

    # first stage with its split load
    m.pair_in = primitive("pair_nlvt_in")(da=m.x1, db=m.x2, ga=m.inp, gb=m.inn, s=m.tail, b=vss)
    m.mirror_cm = primitive("mirror_p_cmfb")(ref=m.ns, diode=m.nv, vc=m.vcp, out1=m.x1, out2=m.x2, s=vdd, b=vdd)

    # cmfb amplifier, a replica of the first stage at half its current; each pair has a tail
    # on either side and a resistor between its sources, which keeps it linear at full swing
    m.pair_cm1 = primitive("pair_nlvt_cm")(da=m.ns, db=m.nv, ga=m.cmsp, gb=m.vocm, sa=m.t1a, sb=m.t1b, b=vss)
    m.pair_cm2 = primitive("pair_nlvt_cm")(da=m.ns, db=m.nv, ga=m.cmsn, gb=m.vocm, sa=m.t2a, sb=m.t2b, b=vss)
    m.r_degenerate = primitive("res_cmdeg")(pa=m.t1a, pb=m.t1b, na=m.t2a, nb=m.t2b, vss=vss)

    # second stage and compensation
    m.pair_cs = primitive("pair_plvt_cs")(da=m.outp, db=m.outn, ga=m.x1, gb=m.x2, s=vdd, b=vdd)
    m.r_zero = primitive("res_rz")(xa=m.x1, za=m.za, xb=m.x2, zb=m.zb, vss=vss)
    m.c_comp = primitive("cap_cc")(topa=m.za, bota=m.outp, topb=m.zb, botb=m.outn, vss=vss)

    # vocm divider, cut when disabled
    device(m, "vocm_switch", 0, d=m.vtop, g=m.enb, s=vdd, b=vdd)
    m.r_vocm = primitive("res_vocm")(top=m.vtop, mid=m.vocm, bot=vss, vss=vss)

    # start-up: pulls the pmos mirror gate down until the diode conducts; the pmos cascode
    # gate needs its own pull, because its bias branch only runs once the nmos mirror does
    # four long devices in series: one of 20 um hits a kit model bin that fails at ss
    stack(m, "start_charge", top=m.start, g=m.enb, bottom=vdd, b=vdd)
    device(m, "start_sense", 0, d=m.start, g=m.nb, s=vss, b=vss)
    device(m, "start_reset", 0, d=m.start, g=m.enb, s=vss, b=vss)
    device(m, "start_pull", 0, d=m.pbias, g=m.start, s=vss, b=vss)
    device(m, "start_pull_cascode", 0, d=m.vcp, g=m.start, s=vss, b=vss)

    # power-down: pmos gates to vdd, nmos gates to vss
    for index, net in enumerate((m.pbias, m.vcp, m.ns, m.nv, m.x1, m.x2)):
        device(m, "switch_p", index, d=net, g=m.en, s=vdd, b=vdd)
    for index, net in enumerate((m.nb, m.nref, m.vcn)):
        device(m, "switch_n", index, d=net, g=m.enb, s=vss, b=vss)
    return m


def fdota_g10(core: h.Module | None = None) -> h.Module:
    core = core or fdota()
    m = h.Module(name="fdota_g10")
    for port in G10_PORTS:
        setattr(m, port, h.Port())
    m.inp = h.Signal()
    m.inn = h.Signal()
    m.amp = core(inp=m.inp, inn=m.inn, outp=m.outp, outn=m.outn, cmsp=m.outp, cmsn=m.outn,
                 vocm=m.vocm, en=m.en, vdd=m.vdd, vss=m.vss)
    m.rnet = primitive("fdota_rnet")(vip=m.vip, vin=m.vin, inp=m.inp, inn=m.inn, outp=m.outp,
                                     outn=m.outn, vss=m.vss)
    return m


def build(out: Path) -> list[Path]:
    """Write the schematic netlists of fdota and fdota_g10; neither has a layout yet."""
    core = fdota()
    written = []
    for module in (core, fdota_g10(core)):
        path = Path(out) / "spice" / f"{module.name}.spice"
        draw.write_text(path, views.spice_text(module))
        written.append(path)
    return written
