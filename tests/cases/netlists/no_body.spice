.subckt amp in out vss
rplain out vss 1e6
.ends
