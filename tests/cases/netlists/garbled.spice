.subckt amp in out vss
xr_load out vss vss sky130_fd_pr__res_xhigh_po_2p85 l=142.5
%%% this line is not spice
.ends
