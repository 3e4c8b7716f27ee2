powerdown: supply current of fdota_g10 with en low

xdut vip vin outp outn vocm en vdd vss fdota_g10
vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 0
vip vip 0 0.9
vin vin 0 0.9
cvo vocm 0 1p
clp outp 0 2p
cln outn 0 2p

* the extracted fdota_g10 has thousands of resistor pieces; klu solves that matrix many times
* faster than the default sparse solver, to the same figures
.option klu

.control
* the kit resistor's expression has false solutions, and with en low the cmfb tails float between
* off devices, so a point that draws more than 1 uA or has an output outside the rails is solved
* again by source stepping. a point still outside the rails or over 1 mA after that is a failed run
op
let false_point = (v(outp) gt v(vdd)) + (v(outp) lt 0) + (v(outn) gt v(vdd)) + (v(outn) lt 0) + (-i(vdd) gt 1e-6)
if false_point > 0
  echo note: false operating point, source stepping instead
  option noopiter
  op
end
let off_rails = (v(outp) gt v(vdd)) + (v(outp) lt 0) + (v(outn) gt v(vdd)) + (v(outn) lt 0) + (-i(vdd) gt 1e-3)
if off_rails > 0
  echo failed run: the operating point is outside the rails or draws more than 1 mA after source stepping
else
  let ipd_na = -i(vdd) * 1e9
  echo ipd_na = $&ipd_na
end
.endc
.end
