* coupling case: inp picks up 1.99 fF from the top level and 3 fF inside part, inn 2.01 fF from the top level
.subckt cpl inp inn outp outn vss
xpart inp outp vss part
Cw1 inp outp 1.99e-15
Cw2 outn__2 inn 2.01e-15
Cw3 xpart_da outp 0.5e-15
Cw4 inp__1 inp 9e-15
Cw5 inn outp 0.25e-15
C1 outp inp 3e-15
C2 inp vss 5e-15
C3 inn vss 5e-15
C4 outn vss 5e-15
.ends
