* the instance's own extraction: its gate couples 3 fF to its drain
.subckt part ga da b
C1 da ga 3e-15
C2 ga b 1e-15
.ends
