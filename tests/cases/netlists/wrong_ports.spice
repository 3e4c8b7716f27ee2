.subckt half a b vss
xr_unit a b vss sky130_fd_pr__res_xhigh_po_0p69 l=9
.ends
.subckt amp in out vss
xhalf in out half
.ends
