* hand case: the subcircuit is never closed
.subckt ccase a b s
Cw0 a b 1e-15
