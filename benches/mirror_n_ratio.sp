mirror_n_ratio: output currents of the NMOS tail and sink mirror against its 1 uA reference

xdut ref vc out1 out2 out3 out4 out5 vss vss mirror_n_tail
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

.control
op
let e1 = abs(-i(vo1) / 4u - 1)
let e2 = abs(-i(vo2) / 2u - 1)
let e3 = abs(-i(vo3) / 2u - 1)
let e4 = abs(-i(vo4) / 8u - 1)
let e5 = abs(-i(vo5) / 8u - 1)
let worst = e1
if e2 > worst
  let worst = e2
end
if e3 > worst
  let worst = e3
end
if e4 > worst
  let worst = e4
end
if e5 > worst
  let worst = e5
end
let ratio_err_pct = worst * 100
let tail_ua = -i(vo1) * 1e6
echo tail_ua = $&tail_ua
echo ratio_err_pct = $&ratio_err_pct
.endc
.end
