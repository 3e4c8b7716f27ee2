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

.control
op
let ipd_na = -i(vdd) * 1e9
echo ipd_na = $&ipd_na
.endc
.end
