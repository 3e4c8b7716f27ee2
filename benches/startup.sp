startup: settling of fdota_g10 from the enable edge, 10 mV differential input, 1 pF on vocm

xdut vip vin outp outn vocm en vdd vss fdota_g10
vdd vdd 0 {vdd}
vss vss 0 0
* en low at the operating point, high from 1 us
ven en 0 pulse(0 {vdd} 1u 10n 10n 1 2)
vip vip 0 0.905
vin vin 0 0.895
cvo vocm 0 1p
clp outp 0 2p
cln outn 0 2p

* trapezoidal integration jumped to a state outside the rails at sf_hot_high; gear does not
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
    tran 10n 101u 0 $step
    let last = length(time) - 1
    let lowest = (vecmin(v(outp)) lt vecmin(v(outn)) ? vecmin(v(outp)) : vecmin(v(outn)))
    let highest = (vecmax(v(outp)) gt vecmax(v(outn)) ? vecmax(v(outp)) : vecmax(v(outn)))
    let sane = (lowest ge -0.1) * (highest le v(vdd)[last] + 0.1) * (-i(vdd)[last] le 1e-3)
    option noopiter
  end
end
let idd_end_ua = -i(vdd)[last] * 1e6
* the final state must be the one the stimulus asks for, or the run prints 999
if sane = 0
  echo failed run: outputs from $&lowest V to $&highest V and $&idd_end_ua uA at the end
else
  let edge = 1.005e-6
  let fp = v(outp)[length(time) - 1]
  let fn = v(outn)[length(time) - 1]

  * the last exit from the 1 mV band is interpolated between the time points on either side of
  * it, because the last point outside alone reads up to one 100 ns step early
  let index = vector(length(time))
  let settle = 0 - edge
  foreach node outp outn
    let deviation = v($node) - v($node)[length(time) - 1]
    let k = vecmax(index * (abs(deviation) gt 1e-3))
    if abs(deviation[k]) gt 1e-3
      let band = deviation[k] gt 0 ? 1e-3 : -1e-3
      let leaves = time[k] + (time[k + 1] - time[k]) * (deviation[k] - band) / (deviation[k] - deviation[k + 1])
      let settle = (leaves - edge gt settle ? leaves - edge : settle)
    end
  end

  let vod = fp - fn
  let cm_error = (fp + fn) / 2 - v(vocm)[length(time) - 1]
  let idd_end = -i(vdd)[length(time) - 1]
  let good = (abs(vod - 0.1) le 0.002) * (abs(cm_error) le 0.02) * (idd_end gt 5e-6)
  let settle_us = good ? settle * 1e6 : 999
  let vod_mv = vod * 1000
  let idd_end_ua = idd_end * 1e6
  echo vod_mv = $&vod_mv
  echo idd_end_ua = $&idd_end_ua
  echo settle_us = $&settle_us
end
.endc
.end
