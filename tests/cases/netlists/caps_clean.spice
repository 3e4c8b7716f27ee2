* hand case: two ports in pieces, an inner net and the substrate
.subckt ccase a b s
X0 net_1 a s s sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Ra a a__label1xn0 12.5
Cw0 a b 1e-15
Cw1 a__label1xn0 b__label2xn3 2.5e-15
Cw2 a a__label1xn0 4e-15
Cw3 b s 0.5e-15
Cw4 a__label1xt2 net_1 0.25e-15
Cw5 net_1 untied_substrate 3e-15
.ends ccase
