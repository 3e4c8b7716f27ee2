* two levels of subcircuits with res_xhigh_po units, written in both styles
.subckt divider top mid bot vss
xr_upper
+ top mid vss
+ sky130_fd_pr__res_xhigh_po_0p35
+ l='34' mult='1' m='1'
xr_lower mid bot vss sky130_fd_pr__res_xhigh_po_0p35 l='34' mult='1' m='1'
xr_dummy vss vss vss sky130_fd_pr__res_xhigh_po_0p35 l='34' mult='1' m='1'
.ends

.subckt stage in out en vdd vss
xm_switch top en vdd vdd sky130_fd_pr__pfet_01v8 w='1' l='0.15' ad='int((nf+1)/2) * w/nf * 0.29' m='1'
xdiv top out vss vss divider
rplain out vss 1e6
.ends

.subckt amp in out en vdd vss
xstage in out en vdd vss stage
xr_load out vss vss sky130_fd_pr__res_xhigh_po_2p85 l=142.5
.ends
