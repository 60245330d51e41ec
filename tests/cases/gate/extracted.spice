* Gate break cases, stage1 as an extraction writes it
.subckt stage1 y1 bp x xs lp vr vdd vss
X1 xcore_d xcore_gf x x sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5
X2 x xcore_gf xcore_d x sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5
X3 xcore_gf xcore_vcp xcore_nb vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5
X4 xcore_o xcore_gf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
X5 xcore_gf vss sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X6 x
+ vr vss sky130_fd_pr__res_high_po_2p85 l=7.512
Cw1 bp xcore_gf 1.5f
.ends
