* Core of the drawn cell
.subckt core in out mid vdd vss
XM1 out in mid vss sky130_fd_pr__nfet_01v8_lvt W=2 L=1 mult=2 m=2
XMP out gp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1
XMG gp gp vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=4
XRD vdd mid vss sky130_fd_pr__res_high_po_1p41 l=20
.ends
