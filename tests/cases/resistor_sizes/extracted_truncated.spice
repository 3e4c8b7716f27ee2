* extracted netlist cut off before its end
.subckt rcase a m b vss
X0 vss vss vss sky130_fd_pr__res_xhigh_po_2p85 l=142.5
X1 a m vss sky130_fd_pr__res_xhigh_po_2p85 l=14
