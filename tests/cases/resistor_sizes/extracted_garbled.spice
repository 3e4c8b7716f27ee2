* extracted netlist with a line that is no element
.subckt rcase a m b vss
X1 a m vss sky130_fd_pr__res_xhigh_po_2p85 l=142.5
%%% 4 0
X2 m b vss sky130_fd_pr__res_xhigh_po_2p85 l=142.5
.ends
