* Lossy integrator stage
.subckt stage1 y1 bp x xs lp vr vcm ibx ibo ibo0 ibo1 ibo2 ibo3 vdd vss

* DVCCTA1, inputs swapped so that the inverting Z copy charges C1 with (y1 - bp)/R1
Xcore bp y1 x xs vr bp lp vcm ibx ibo ibo0 ibo1 ibo2 ibo3 vdd vss dvccta

* C1
XC1_1 bp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit at the largest drawn size, 21 make C1 with the 2 pF that the drawn array adds to bp
XC1_2 bp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_3 bp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_4 bp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_5 bp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_6 bp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_7 bp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_8 bp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_9 bp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_10 bp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_11 bp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_12 bp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_13 bp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_14 bp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_15 bp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_16 bp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_17 bp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_18 bp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_19 bp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_20 bp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_21 bp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* R1
XR1_1 x r1n1 vss sky130_fd_pr__res_high_po_2p85 l=7.512 $ 1 kOhm unit, 6 make R1
XR1_2 r1n1 r1n2 vss sky130_fd_pr__res_high_po_2p85 l=7.512
XR1_3 r1n2 r1n3 vss sky130_fd_pr__res_high_po_2p85 l=7.512
XR1_4 r1n3 r1n4 vss sky130_fd_pr__res_high_po_2p85 l=7.512
XR1_5 r1n4 r1n5 vss sky130_fd_pr__res_high_po_2p85 l=7.512
XR1_6 r1n5 vr vss sky130_fd_pr__res_high_po_2p85 l=7.512

* lead across R1
* The X loop and the Z copy lag R1's current by a few ns, which tilts bp's phase at its peak.
* XCP's current passes through the Z copy beside R1's, so its lead cancels that lag.
XRP x xp vss sky130_fd_pr__res_high_po_1p41 l=42.21 $ 10 kOhm, keeps XCP off the X node near the loop crossover
XCP xp vr sky130_fd_pr__cap_mim_m3_1 w=21 l=21 $ 0.9 pF, sized for the lag of the drawn X loop
.ends
