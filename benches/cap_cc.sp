cap_cc: capacitance of each compensation branch of the extracted cap_cc at 100 kHz

xdut topa bota topb botb vss cap_cc
vss vss 0 0
va topa 0 dc 0 ac 1
vab bota 0 0
vb topb 0 dc 0 ac 1
vbb botb 0 0

.control
ac lin 1 100k 100k
let ca_pf = mag(i(vab)) / (2 * pi * 100e3) * 1e12
let cb_pf = mag(i(vbb)) / (2 * pi * 100e3) * 1e12
let split_pct = abs(ca_pf - cb_pf) / (ca_pf + cb_pf) * 200
echo ca_pf = $&ca_pf
echo cb_pf = $&cb_pf
echo split_pct = $&split_pct
.endc
.end
