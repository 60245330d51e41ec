* cell, as an extraction writes it: flat, renumbered, the long resistor in two segments
.subckt cell a b c vdd vss
X0 n1 a b vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
X1 b a n1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
X2 b xcore_gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1
X9 xcore_gp xcore_gp vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4
X3 vdd net_1 vss sky130_fd_pr__res_high_po_1p41 l=10
X4 net_1 n1 vss sky130_fd_pr__res_high_po_1p41 l=10
X5 b net_2 vss sky130_fd_pr__res_high_po_2p85 l=7.51
X6 net_2 c vss sky130_fd_pr__res_high_po_2p85 l=7.51
X7 a vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
X8 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
.ends
.subckt top a b c vdd vss
Xdrawn a b c vdd vss cell
.ends
