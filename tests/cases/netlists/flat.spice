* an extracted cell: one flat subcircuit, inner nets of the amplifier named xamp_NET, and a dummy
* unit between two pieces of vss
.subckt amp in out en vdd vss
X0 xamp_top en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
X1 xamp_top out vss sky130_fd_pr__res_xhigh_po_0p35 l=34
X2 out vss vss sky130_fd_pr__res_xhigh_po_2p85 l=142.5
X3 vss__a_3_4t0 vss__a_5_6t1 vss sky130_fd_pr__res_xhigh_po_0p35 l=34
R0 xamp_top xamp_top__a_1_2n0 12.5
R1 vss__a_3_4t0 vss 0.5
R2 vss__a_5_6t1 vss 0.5
.ends
