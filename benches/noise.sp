noise: input-referred noise density of fdota_g10 at 1 kHz, resistor bodies included

xdut vip vin outp outn vocm en vdd vss fdota_g10
vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
* one source drives the input difference, half to each side about 0.9 V
vsig sig 0 dc 0 ac 1
vcm cm 0 0.9
evp vip cm sig 0 0.5
evn vin cm sig 0 -0.5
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

* ngspice gives the kit's res_xhigh_po body, a resistor whose value is an expression of its own
* voltage, no thermal noise, so guidra.bench.noise puts 4kT/R back across every unit in this file
.include bodies.spice

* the sparse solver stays, unlike the other fdota_g10 benches, because ngspice 45 refuses a noise
* analysis under klu

.control
* a plain newton start can settle on a false solution with the resistor string hundreds of
* volts off; such a point is outside the rails, and source stepping then finds the real one.
* a point still outside after that is a failed run, and so is one that draws more than 1 mA
op
let off_rails = (v(xdut.inp) gt v(vdd)) + (v(xdut.inp) lt 0) + (v(outp) gt v(vdd)) + (v(outp) lt 0) + (v(outn) gt v(vdd)) + (v(outn) lt 0) + (-i(vdd) gt 1e-3)
if off_rails > 0
  echo note: false operating point, source stepping instead
  option noopiter
  op
  let off_rails = (v(xdut.inp) gt v(vdd)) + (v(xdut.inp) lt 0) + (v(outp) gt v(vdd)) + (v(outp) lt 0) + (v(outn) gt v(vdd)) + (v(outn) lt 0) + (-i(vdd) gt 1e-3)
end
if off_rails > 0
  echo failed run: the operating point is outside the rails or draws more than 1 mA after source stepping
else
  noise v(outp, outn) vsig lin 1 1k 1k
  let vn_nv = inoise_spectrum * 1e9
  echo vn_nv = $&vn_nv

  * the same without the bodies' noise
  alterparam bodies = 0
  reset
  noise v(outp, outn) vsig lin 1 1k 1k
  let vn_devices_nv = inoise_spectrum * 1e9
  echo vn_devices_nv = $&vn_devices_nv
end
.endc
.end
