from functools import cache
from pathlib import Path

import hdl21 as h

from .. import instances, views
from ..primitives import module_for

PORTS = ("inp", "inn", "outp", "outn", "cmsp", "cmsn", "vocm", "en", "vdd", "vss")
G10_PORTS = ("vip", "vin", "outp", "outn", "vocm", "en", "vdd", "vss")


@cache
def primitive(name: str) -> h.Module:
    params = instances.by_name(name)
    return module_for(params).schematic(params)


def row(module: h.Module, name: str, body) -> None:
    """A device row, each port on the fdota net of its name and the ring on the body."""
    params = instances.by_name(name)
    nets = {port: getattr(module, port) for port in params.port_names if port != "b"}
    setattr(module, name, primitive(name)(**nets, b=body))


def fdota() -> h.Module:
    m = h.Module(name="fdota")
    for port in PORTS:
        setattr(m, port, h.Port())
    for net in ("enb", "nb", "rb", "pbias", "nref", "vcn", "vcp", "tail", "t1a", "t1b", "t2a", "t2b", "ns", "nv",
                "x1", "x2", "za", "zb", "vtop", "start"):
        setattr(m, net, h.Signal())
    vdd, vss = m.vdd, m.vss

    # enable inverter, power-down switches (pmos gates to vdd, nmos gates to vss), nmos cascode
    # bias and the start-up pulls
    row(m, "row_p_left", vdd)
    row(m, "row_n_left", vss)
    row(m, "row_n_right", vss)

    # beta multiplier: one lvt unit as diode, four with R_B in their source
    row(m, "row_bias", vss)
    m.r_bias = primitive("res_bias")(a=m.rb, b=vss, vss=vss)

    # pmos bias mirror: feeds the diode, the nmos cascode bias, the nmos mirror and both fixed loads
    m.mirror_p = primitive("mirror_p_load")(
        ref=m.pbias, vc=m.vcp, out1=m.nb, out2=m.vcn, out3=m.nref, out4=m.x1, out5=m.x2, s=vdd, b=vdd)

    # nmos mirror: first-stage tail, cmfb tails, second-stage sinks, pmos cascode bias
    m.mirror_n = primitive("mirror_n_tail")(
        ref=m.nref, vc=m.vcn, out1=m.tail, out2=m.t1a, out3=m.t1b, out4=m.t2a, out5=m.t2b,
        out6=m.outp, out7=m.outn, out8=m.vcp, s=vss, b=vss)
    row(m, "row_cascode_p", vdd)

    # first stage with its split load, and its power-down switches
    m.switch_x1 = primitive("row_switch_x")(x=m.x1, en=m.en, vdd=vdd, b=vdd)
    m.switch_x2 = primitive("row_switch_x")(x=m.x2, en=m.en, vdd=vdd, b=vdd)
    m.pair_in = primitive("pair_nlvt_in")(da=m.x1, db=m.x2, ga=m.inp, gb=m.inn, s=m.tail, b=vss)
    m.mirror_cm = primitive("mirror_p_cmfb")(ref=m.ns, diode=m.nv, vc=m.vcp, out1=m.x1, out2=m.x2, s=vdd, b=vdd)

    # cmfb amplifier, a replica of the first stage at half its current; each pair has a tail
    # on either side and a resistor between its sources, which keeps it linear at full swing
    m.pair_cm1 = primitive("pair_nlvt_cm")(da=m.ns, db=m.nv, ga=m.cmsp, gb=m.vocm, sa=m.t1a, sb=m.t1b, b=vss)
    m.pair_cm2 = primitive("pair_nlvt_cm")(da=m.ns, db=m.nv, ga=m.cmsn, gb=m.vocm, sa=m.t2a, sb=m.t2b, b=vss)
    m.r_degenerate = primitive("res_cmdeg")(pa=m.t1a, pb=m.t1b, na=m.t2a, nb=m.t2b, vss=vss)

    # second stage and compensation
    m.pair_cs = primitive("pair_plvt_cs")(da=m.outp, db=m.outn, ga=m.x1, gb=m.x2, s=vdd, b=vdd)
    m.r_zero_a = primitive("res_rz")(x=m.x1, z=m.za, vss=vss)
    m.r_zero_b = primitive("res_rz")(x=m.x2, z=m.zb, vss=vss)
    m.c_comp = primitive("cap_cc")(topa=m.za, bota=m.outp, topb=m.zb, botb=m.outn, vss=vss)

    # vocm divider, cut when disabled by its switch in row_p_left
    m.r_vocm = primitive("res_vocm")(top=m.vtop, mid=m.vocm, bot=vss, vss=vss)

    # start-up: pulls the pmos mirror gate down until the diode conducts; the pmos cascode
    # gate needs its own pull, because its bias branch only runs once the nmos mirror does
    row(m, "row_p_right", vdd)
    row(m, "row_sense", vss)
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
    """Write the three views of fdota and of fdota_g10, drawn from the primitives already in out."""
    from . import fdota_g10_layout, fdota_layout

    core = fdota()
    drawn, pins = fdota_layout.build(Path(out), core)
    written = list(views.write_cell(out, core.name, drawn, core, pins).values())
    closed = fdota_g10(core)
    drawn, pins = fdota_g10_layout.build(Path(out), closed)
    written += list(views.write_cell(out, closed.name, drawn, closed, pins).values())
    return written
