offset: input-referred offset of fdota_g10, both inputs at 0.9 V

xdut vip vin outp outn vocm en vdd vss fdota_g10
vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
vip vip 0 0.9
vin vin 0 0.9
cvo vocm 0 1p
clp outp 0 2p
cln outn 0 2p

* starting guesses for the operating point; they guide the solver and force nothing. the
* kit's res_xhigh_po body turns its resistance negative a few hundred volts across a unit,
* so an unanchored start can settle on a false solution with the resistor string far off
.nodeset v(xdut.xamp.nb)=0.48 v(xdut.xamp.nref)=0.64 v(xdut.xamp.vcn)=0.72 v(xdut.xamp.tail)=0.42
.nodeset v(xdut.xamp.pbias)={vdd-0.65} v(xdut.xamp.ns)={vdd-0.65} v(xdut.xamp.nv)={vdd-0.65} v(xdut.xamp.vcp)={vdd-1.0}
.nodeset v(xdut.xamp.x1)={vdd-0.57} v(xdut.xamp.x2)={vdd-0.57} v(xdut.xamp.start)=0
.nodeset v(xdut.inp)=0.9 v(xdut.inn)=0.9 v(outp)={vdd/2} v(outn)={vdd/2}
.control
op
* the stage gain is 10, so the differential output over 10 is the offset at the stage input
let vos_mv = (v(outp) - v(outn)) / 10 * 1000
echo vos_mv = $&vos_mv
.endc
.end
