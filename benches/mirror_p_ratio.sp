mirror_p_ratio: output currents of the PMOS bias and load mirror against its 1 uA reference

xdut ref vc out1 out2 out3 out4 out5 sup sup mirror_p_load
vsup sup 0 {vdd}
iref ref 0 1u
* cascode gate 0.2 V below the reference gate
evc vc drop ref 0 1
vdrop 0 drop 0.2
vo1 out1 0 {vdd/2}
vo2 out2 0 {vdd/2}
vo3 out3 0 {vdd/2}
vo4 out4 0 {vdd/2}
vo5 out5 0 {vdd/2}

.control
op
let e1 = abs(i(vo1) / 1u - 1)
let e2 = abs(i(vo2) / 1u - 1)
let e3 = abs(i(vo3) / 1u - 1)
let e4 = abs(i(vo4) / 1u - 1)
let e5 = abs(i(vo5) / 1u - 1)
let worst = e1
let worst = (worst + e2 + abs(worst - e2)) / 2
let worst = (worst + e3 + abs(worst - e3)) / 2
let worst = (worst + e4 + abs(worst - e4)) / 2
let worst = (worst + e5 + abs(worst - e5)) / 2
let ratio_err_pct = worst * 100
echo ratio_err_pct = $&ratio_err_pct
.endc
.end
