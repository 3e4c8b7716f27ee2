* two nets in pieces, as signoff extract writes them with rc parasitics
.subckt cell x1 x2 vss
R0 x1 x1__1 12.5
R1 x2 x2__1 12.5
C0 x1 vss 10f
C1 x1__1 vss 2.5e-15
C2 x2__1 vss 1.2e-14
C3 x1__1 x2__1 0.5f
C4 x1 x1__1 1f
.ends
