pair_offset: input offset of the OTA input pair at its 4 uA tail

xdut da db ga gb s vss pair_nlvt_in
vss vss 0 0
vda da 0 {vdd-0.6}
vdb db 0 {vdd-0.6}
vga ga 0 0.9
vgb gb 0 0.9
itail s 0 4u

.control
dc vga 0.88 0.92 0.0002
let unbalance = i(vda) - i(vdb)
meas dc vga_bal find v(ga) when unbalance=0
let vos_mv = (vga_bal - 0.9) * 1000
echo vos_mv = $&vos_mv
.endc
.end
