loop_diff: differential loop gain of fdota with fdota_rnet, probe at the fdota outputs

xamp inp inn ap an cp cn vocm en vdd vss fdota
xnet vip vin inp inn cp cn vss fdota_rnet
vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
vip vip 0 0.9
vin vin 0 0.9
cvo vocm 0 1p
clp cp 0 2p
cln cn 0 2p
* probe: series sources from amplifier side to network side, current injected on the network side
vpp cp ap dc 0 ac 1
vpn cn an dc 0 ac -1
ipp 0 cp dc 0 ac 0
ipn 0 cn dc 0 ac 0

* starting guesses for the operating point; they guide the solver and force nothing. the
* kit's res_xhigh_po body turns its resistance negative a few hundred volts across a unit,
* so an unanchored start can settle on a false solution with the resistor string far off
.nodeset v(xamp.nb)=0.48 v(xamp.nref)=0.64 v(xamp.vcn)=0.72 v(xamp.tail)=0.42
.nodeset v(xamp.pbias)={vdd-0.65} v(xamp.ns)={vdd-0.65} v(xamp.nv)={vdd-0.65} v(xamp.vcp)={vdd-1.0}
.nodeset v(xamp.x1)={vdd-0.57} v(xamp.x2)={vdd-0.57} v(xamp.start)=0
* the nodes at the resistor bodies as well. without them the first newton step can overflow the
* body expression of R_B or Rz, which voids the run; it did at sf_cold_low and ss_cold_low
.nodeset v(xamp.rb)=0.05 v(xamp.za)={vdd-0.57} v(xamp.zb)={vdd-0.57} v(xamp.vtop)={vdd} v(vocm)={vdd/2}
.nodeset v(xamp.t1a)=0.35 v(xamp.t1b)=0.35 v(xamp.t2a)=0.35 v(xamp.t2b)=0.35

.nodeset v(inp)=0.9 v(inn)=0.9 v(ap)={vdd/2} v(an)={vdd/2} v(cp)={vdd/2} v(cn)={vdd/2}
* the extracted fdota has thousands of resistor pieces; klu solves that matrix many times faster
* than the default sparse solver, to the same figures
.option klu

.control
* a plain newton start can settle on a false solution with the resistor string hundreds of
* volts off; such a point is outside the rails, and source stepping then finds the real one.
* a point still outside after that is a failed run, and so is one that draws more than 1 mA
op
let off_rails = (v(inp) gt v(vdd)) + (v(inp) lt 0) + (v(cp) gt v(vdd)) + (v(cp) lt 0) + (v(cn) gt v(vdd)) + (v(cn) lt 0) + (-i(vdd) gt 1e-3)
if off_rails > 0
  echo note: false operating point, source stepping instead
  option noopiter
  op
  let off_rails = (v(inp) gt v(vdd)) + (v(inp) lt 0) + (v(cp) gt v(vdd)) + (v(cp) lt 0) + (v(cn) gt v(vdd)) + (v(cn) lt 0) + (-i(vdd) gt 1e-3)
end
if off_rails > 0
  echo failed run: the operating point is outside the rails or draws more than 1 mA after source stepping
else
  ac dec 40 1 1g
  * plots are numbered across analyses, so a second op moves the first ac off ac1
  set drive = $curplot
  alter @vpp[acmag] = 0
  alter @vpn[acmag] = 0
  alter @ipp[acmag] = 1
  alter @ipn[acmag] = 1
  alter @ipn[acphase] = 180
  ac dec 40 1 1g
  let tv = -{$drive}.v(ap) / {$drive}.v(cp)
  let ti = i(vpp) / (1 - i(vpp))
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let loop_mag = mag(loop)
  let loop_phase = cph(loop) * 180 / pi
  meas ac f_cross when loop_mag=1 fall=1
  meas ac phase_cross find loop_phase at=f_cross
  let pm_deg = 180 + phase_cross
  let dc_loop_db = db(loop[0])
  let fc_mhz = f_cross / 1e6
  echo dc_loop_db = $&dc_loop_db
  echo fc_mhz = $&fc_mhz
  echo pm_deg = $&pm_deg
end
.endc
.end
