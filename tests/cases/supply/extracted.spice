* Split cases, drawn stage1
.subckt stage1 bp vdd vss
X0 xcore_vb xcore_vb vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
X1 xcore_vbp vdd sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X2 bp xcore_vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
X3 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
Cw1 bp vdd 2e-14
Cw2 vdd xcore_vbp 1e-12
Cw3 bp vss 1e-13
.ends
