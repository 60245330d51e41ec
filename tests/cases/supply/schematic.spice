* Split cases, schematic
.subckt dvccta z vdd vss
XMPB vb vb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRF vb vbp vss sky130_fd_pr__res_high_po_0p35 l=20
XCFP_1 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCFP_2 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XMXB z vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMZS z vbq zs vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRZS vdd zs vss sky130_fd_pr__res_high_po_1p41 l=3
XMN z vsn vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
.subckt stage1 bp vdd vss
Xcore bp vdd vss dvccta
.ends
.subckt stage2 bp vdd vss
Xcore bp vdd vss dvccta
.ends
.subckt bias out vdd vss
XP out out vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
R1 out vss 10k
.ends
