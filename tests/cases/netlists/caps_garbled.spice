* hand case: a capacitor whose value is no number
.subckt ccase a b s
Cw0 a b 1e-15
Cw1 a b one
.ends ccase
