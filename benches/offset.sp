offset: input-referred offset of fdota_g10, both inputs at 0.9 V

xdut vip vin outp outn vocm en vdd vss fdota_g10
vdd vdd 0 {vdd}
vss vss 0 0
* powered up from en low and read once settled, as in the supply bench
ven en 0 pwl(0 0 1u 0 1.01u {vdd})
vip vip 0 0.9
vin vin 0 0.9
cvo vocm 0 1p
clp outp 0 2p
cln outn 0 2p
.option method=gear

.control
tran 20n 30u 0 100n
let last = length(time) - 1
* the stage gain is 10, so the differential output over 10 is the offset at the stage input
let vos_mv = (v(outp)[last] - v(outn)[last]) / 10 * 1000
echo vos_mv = $&vos_mv
.endc
.end
