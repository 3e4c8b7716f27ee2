* a primitive's own extraction: 11 and 9 fF on its two signal ports, 5 and 4 fF on its inner nets m and k
.subckt cella p n vss
C0 p vss 10e-15
C1 n vss 8e-15
C2 p n 1e-15
C3 m vss 5e-15
C4 k vss 4e-15
.ends
