mirror_n_ratio: output currents of the NMOS tail and sink mirror against its 1 uA reference

xdut ref vc out1 out2 out3 out4 out5 out6 out7 out8 vss vss mirror_n_tail
vss vss 0 0
vsup sup 0 {vdd}
iref sup ref 1u
* cascode gate 0.2 V above the reference gate, as the low-voltage cascode bias sets it
evc vc lift ref 0 1
vlift lift 0 0.2
vo1 out1 0 {vdd/2}
vo2 out2 0 {vdd/2}
vo3 out3 0 {vdd/2}
vo4 out4 0 {vdd/2}
vo5 out5 0 {vdd/2}
vo6 out6 0 {vdd/2}
vo7 out7 0 {vdd/2}
vo8 out8 0 {vdd/2}

.control
op
let e1 = abs(-i(vo1) / 4u - 1)
let e2 = abs(-i(vo2) / 1u - 1)
let e3 = abs(-i(vo3) / 1u - 1)
let e4 = abs(-i(vo4) / 1u - 1)
let e5 = abs(-i(vo5) / 1u - 1)
let e6 = abs(-i(vo6) / 8u - 1)
let e7 = abs(-i(vo7) / 8u - 1)
let e8 = abs(-i(vo8) / 2u - 1)
let worst = e1
let worst = (worst + e2 + abs(worst - e2)) / 2
let worst = (worst + e3 + abs(worst - e3)) / 2
let worst = (worst + e4 + abs(worst - e4)) / 2
let worst = (worst + e5 + abs(worst - e5)) / 2
let worst = (worst + e6 + abs(worst - e6)) / 2
let worst = (worst + e7 + abs(worst - e7)) / 2
let worst = (worst + e8 + abs(worst - e8)) / 2
let ratio_err_pct = worst * 100
let tail_ua = -i(vo1) * 1e6
echo tail_ua = $&tail_ua
echo ratio_err_pct = $&ratio_err_pct
.endc
.end
