* a primitive's own extraction: 10 fF on each of its two signal ports
.subckt cella p n vss
C0 p vss 10e-15
C1 n vss 8e-15
C2 p n 1e-15
.ends
