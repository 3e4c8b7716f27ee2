* schematic of a small ratio array, written in the form hdl21 gives

.SUBCKT rcase
+ a m b vss 
* No parameters

xr_dummy_c0
+ vss vss vss 
+ sky130_fd_pr__res_xhigh_po_2p85
+ l='142.5' mult='1' m='1' 

xr_upper_c1
+ a m vss 
+ sky130_fd_pr__res_xhigh_po_2p85
+ l='142.5' mult='1' m='1' 

xr_lower_c2
+ m b vss 
+ sky130_fd_pr__res_xhigh_po_2p85
+ l='142.5' mult='1' m='1' 

xr_dummy_c3
+ vss vss vss 
+ sky130_fd_pr__res_xhigh_po_2p85
+ l='142.5' mult='1' m='1' 

.ENDS
