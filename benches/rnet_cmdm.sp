rnet_cmdm: common-mode to differential gain of the closed stage formed by fdota_rnet and an ideal amplifier

xdut vip vin inp inn outp outn vss fdota_rnet
vss vss 0 0
vcmi cmi 0 1.2
vmip cmi vip 0
vmin cmi vin 0
* ideal fully differential amplifier, output common mode 0.9 V
vocm ocm 0 0.9
eop outp ocm inp inn 5e5
eon outn ocm inn inp 5e5

.control
op
let r1p = (v(vip) - v(inp)) / i(vmip)
let r2p = (v(inp) - v(outn)) / i(vmip)
let r1n = (v(vin) - v(inn)) / i(vmin)
let r2n = (v(inn) - v(outp)) / i(vmin)
echo r1p = $&r1p
echo r2p = $&r2p
echo r1n = $&r1n
echo r2n = $&r2n
dc vcmi 1.1 1.3 0.2
let vod = v(outp) - v(outn)
let slope = (vod[1] - vod[0]) / 0.2
let cmdm_signed_pct = slope * 100
let cmdm_pct = abs(slope) * 100
echo cmdm_signed_pct = $&cmdm_signed_pct
echo cmdm_pct = $&cmdm_pct
.endc
.end
