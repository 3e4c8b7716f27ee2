residual: 500 Hz differential residual of fdota_g10 for a 100 mV common-mode tone at the inputs

xdut vip vin outp outn vocm en vdd vss fdota_g10
vdd vdd 0 {vdd}
vss vss 0 0
* powered up from en low, then two periods of the tone from 40 us
ven en 0 pwl(0 0 1u 0 1.01u {vdd})
vcm vip 0 sin(0.9 0.1 500 40u)
vtie vin vip 0
cvo vocm 0 1p
clp outp 0 2p
cln outn 0 2p
* the residual is microvolts on 0.9 V nodes, so the tolerances are set well below the default
.option method=gear reltol=1e-5 vntol=1e-9 abstol=1e-15

.control
tran 2u 4.04m 0 2u
linearize v(outp) v(outn)
let first = 20
let last = length(time) - 1
let t = time[first,last]
let vod = v(outp)[first,last] - v(outn)[first,last]
let phase = 2 * pi * 500 * (t - 40e-6)
let in_phase = 2 * mean(vod * sin(phase))
let quadrature = 2 * mean(vod * cos(phase))
let vres_uv = sqrt(in_phase * in_phase + quadrature * quadrature) * 1e6
echo vres_uv = $&vres_uv
.endc
.end
