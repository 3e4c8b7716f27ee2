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

.control
tran 10n 101u 0 20n
let edge = 1.005e-6
let fp = v(outp)[length(time) - 1]
let fn = v(outn)[length(time) - 1]
let off_p = time * (abs(v(outp) - fp) gt 1e-3)
let off_n = time * (abs(v(outn) - fn) gt 1e-3)
let settle = (vecmax(off_p) > vecmax(off_n) ? vecmax(off_p) : vecmax(off_n)) - edge
let vod = fp - fn
let cm_error = (fp + fn) / 2 - v(vocm)[length(time) - 1]
let idd_end = -i(vdd)[length(time) - 1]
* the final state must be the one the stimulus asks for, or the run prints 999
let good = (abs(vod - 0.1) le 0.002) * (abs(cm_error) le 0.02) * (idd_end gt 5e-6)
let settle_us = good ? settle * 1e6 : 999
let vod_mv = vod * 1000
let idd_end_ua = idd_end * 1e6
echo vod_mv = $&vod_mv
echo idd_end_ua = $&idd_end_ua
echo settle_us = $&settle_us
.endc
.end
