cmrr: closed-loop common-mode rejection of fdota_g10 at 500 Hz

xdut vip vin outp outn vocm en vdd vss fdota_g10
vdd vdd 0 dc {vdd} ac 0
vss vss 0 0
ven en 0 {vdd}
* half the input difference on each side, in opposite phase, about the common-mode source
vcm cm 0 dc 0.9 ac 0
vdp vip cm dc 0 ac 0.5
vdn vin cm dc 0 ac 0.5 180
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

* this deck keeps the default sparse solver: on the extracted fdota_g10 klu found no operating
* point at most mismatch samples and fell back to a transient operating point of many minutes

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
  ac lin 1 500 500
  * plots are numbered across analyses, so a second op moves the first ac off ac1
  set drive = $curplot
  alter @vdp[acmag] = 0
  alter @vdn[acmag] = 0
  alter @vcm[acmag] = 1
  ac lin 1 500 500
  let gain_dm = mag({$drive}.v(outp) - {$drive}.v(outn))
  let gain_cm = mag(v(outp) - v(outn))
  let cmrr_db = db(gain_dm) - db(gain_cm)
  echo cmrr_db = $&cmrr_db
end
.endc
.end
