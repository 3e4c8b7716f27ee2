supply: supply current of fdota_g10, enabled, 10 mV differential input

xdut vip vin outp outn vocm en vdd vss fdota_g10
vdd vdd 0 {vdd}
vss vss 0 0
* the amplifier is powered up from its en-low state and read once settled, because every
* dc solve path trips the kit's res_xhigh_po body expression at one corner or another
ven en 0 pwl(0 0 1u 0 1.01u {vdd})
vip vip 0 0.905
vin vin 0 0.895
cvo vocm 0 1p
clp outp 0 2p
cln outn 0 2p
.option method=gear

* the extracted fdota_g10 has thousands of resistor pieces; klu solves that matrix many times
* faster than the default sparse solver, to the same figures
.option klu

.control
* the kit resistor's expression has false solutions. a starting point with en low that draws
* more than 1 uA or has an output outside the rails is one, and source stepping solves it again.
* a run that leaves the rails or ends drawing more than 1 mA has jumped to another; it runs once
* more from a source-stepped start at a finer maximum step, and then counts as failed
op
let false_start = (-i(vdd) gt 1e-6) + (v(outp) gt v(vdd)) + (v(outp) lt 0) + (v(outn) gt v(vdd)) + (v(outn) lt 0)
if false_start > 0
  echo note: false starting point, source stepping instead
  option noopiter
end
let sane = 0
foreach step 100n 10n
  if sane = 0
    tran 20n 30u 0 $step
    let last = length(time) - 1
    let lowest = (vecmin(v(outp)) lt vecmin(v(outn)) ? vecmin(v(outp)) : vecmin(v(outn)))
    let highest = (vecmax(v(outp)) gt vecmax(v(outn)) ? vecmax(v(outp)) : vecmax(v(outn)))
    let sane = (lowest ge -0.1) * (highest le v(vdd)[last] + 0.1) * (-i(vdd)[last] le 1e-3)
    option noopiter
  end
end
let idd_end_ua = -i(vdd)[last] * 1e6
if sane = 0
  echo failed run: outputs from $&lowest V to $&highest V and $&idd_end_ua uA at the end
else
  let idd_ua = -i(vdd)[last] * 1e6
  let vod_mv = (v(outp)[last] - v(outn)[last]) * 1000
  let cm_error_mv = ((v(outp)[last] + v(outn)[last]) / 2 - v(vocm)[last]) * 1000
  echo idd_ua = $&idd_ua
  echo vod_mv = $&vod_mv
  echo cm_error_mv = $&cm_error_mv
end
.endc
.end
