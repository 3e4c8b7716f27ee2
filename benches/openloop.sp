openloop: open-loop differential DC gain of fdota loaded by fdota_rnet, probe at the fdota outputs

xamp inp inn ap an cp cn vocm en vdd vss fdota
xnet vip vin inp inn cp cn vss fdota_rnet
vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
vip vip 0 0.9
vin vin 0 0.9
cvo vocm 0 1p
clp cp 0 2p
cln cn 0 2p
vpp cp ap dc 0 ac 1
vpn cn an dc 0 ac -1

* starting guesses for the operating point; they guide the solver and force nothing
.nodeset v(xamp.nb)=0.48 v(xamp.nref)=0.64 v(xamp.vcn)=0.72 v(xamp.tail)=0.42
.nodeset v(xamp.pbias)={vdd-0.65} v(xamp.ns)={vdd-0.65} v(xamp.nv)={vdd-0.65} v(xamp.vcp)={vdd-1.0}
.nodeset v(xamp.x1)={vdd-0.57} v(xamp.x2)={vdd-0.57} v(xamp.start)=0

.control
ac lin 1 1 1
let gain = mag((v(ap) - v(an)) / (v(inp) - v(inn)))
let gain_db = db(gain)
echo gain_db = $&gain_db
.endc
.end
