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

.control
tran 20n 30u 0 100n
let last = length(time) - 1
let idd_ua = -i(vdd)[last] * 1e6
let vod_mv = (v(outp)[last] - v(outn)[last]) * 1000
let cm_error_mv = ((v(outp)[last] + v(outn)[last]) / 2 - v(vocm)[last]) * 1000
echo idd_ua = $&idd_ua
echo vod_mv = $&vod_mv
echo cm_error_mv = $&cm_error_mv
.endc
.end
