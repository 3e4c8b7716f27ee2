mirror_p_ratio: output currents of the PMOS load mirror against its 1 uA reference

xdut ref vc out1 out2 sup sup mirror_p_load
vsup sup 0 {vdd}
iref ref 0 1u
* cascode gate 0.2 V below the reference gate
evc vc drop ref 0 1
vdrop 0 drop 0.2
vo1 out1 0 {vdd/2}
vo2 out2 0 {vdd/2}

.control
op
let e1 = abs(i(vo1) / 1u - 1)
let e2 = abs(i(vo2) / 1u - 1)
let worst = e1
if e2 > worst
  let worst = e2
end
let ratio_err_pct = worst * 100
echo ratio_err_pct = $&ratio_err_pct
.endc
.end
