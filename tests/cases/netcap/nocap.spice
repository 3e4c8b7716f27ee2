.subckt cell x1 x2 vss
R0 x1 x2 100
.ends
