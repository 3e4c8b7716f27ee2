.subckt cell x1 x2 vss
C0 x1 vss
.ends
