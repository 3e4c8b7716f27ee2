* the block's extraction: a and b each carry their cell's 11 and 9 fF plus wiring of ADD_A and ADD_B fF, and the
* instance's inner nets m and k its 5 and 4 fF plus ADD_M and ADD_K fF
.subckt block a b vss
C0 a vss 10e-15
C1 b vss 8e-15
C2 a b 1e-15
C3 a__1 vss ADD_Ae-15
C4 b__1 vss ADD_Be-15
C5 xu1_m vss 5e-15
C6 xu1_k vss 4e-15
C7 xu1_m__1 vss ADD_Me-15
C8 xu1_k__1 vss ADD_Ke-15
R0 a a__1 5
R1 b b__1 5
.ends
