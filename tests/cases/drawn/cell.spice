* Drawn cell for the name-mapping tests
.subckt cell a b c vdd vss
Xcore a b n1 vdd vss core
XR1_1 b r1 vss sky130_fd_pr__res_high_po_2p85 l=7.512
XR1_2 r1 c vss sky130_fd_pr__res_high_po_2p85 l=7.512
XC1 a vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends
