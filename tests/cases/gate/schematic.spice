* Gate break cases, stage1 and stage2 on one DVCCTA schematic
.subckt dvccta y1 y2 x xs ref z o vdd vss
XMCB gf vcp nb vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5 $ cascode onto gf
XCC gf vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XMF d gf x x sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 mult=5 m=5 $ follower in its own well
.ends
.subckt stage1 y1 bp x xs lp vr vdd vss
Xcore bp y1 x xs vr bp lp vdd vss dvccta
XR1 x vr vss sky130_fd_pr__res_high_po_2p85 l=7.512
.ends
.subckt stage2 y1 lp x2 xs2 bp ibp vr vdd vss
Xcore lp y1 x2 xs2 vr bp ibp vdd vss dvccta
.ends
