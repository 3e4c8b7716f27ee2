fullscale: closed-loop gain and output common mode of fdota_g10 at a 60 mV differential input

xdut vip vin outp outn vocm en vdd vss fdota_g10
vdd vdd 0 {vdd}
vss vss 0 0
* powered up from en low and read once settled, as in the supply bench
ven en 0 pwl(0 0 1u 0 1.01u {vdd})
vip vip 0 0.93
vin vin 0 0.87
cvo vocm 0 1p
clp outp 0 2p
cln outn 0 2p
.option method=gear

.control
tran 20n 30u 0 100n
let last = length(time) - 1
let vod = v(outp)[last] - v(outn)[last]
let gain_error_pct = abs(vod / 0.06 / 10 - 1) * 100
let cm_error_mv = abs((v(outp)[last] + v(outn)[last]) / 2 - v(vocm)[last]) * 1000
let vod_mv = vod * 1000
echo vod_mv = $&vod_mv
echo gain_error_pct = $&gain_error_pct
echo cm_error_mv = $&cm_error_mv
.endc
.end
