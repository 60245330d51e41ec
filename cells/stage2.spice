* Lossless integrator return stage
.subckt stage2 y1 lp x xs bp ibp vr vcm ibx ibo ibo0 ibo1 ibo2 ibo3 vdd vss

* DVCCTA2, inputs swapped so that the inverting Z copy returns (y1 - lp)/R2 into C1
Xcore lp y1 x xs vr bp ibp vcm ibx ibo ibo0 ibo1 ibo2 ibo3 vdd vss dvccta

* C2
XC2_1 lp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit at the largest drawn size, 27 make C2, above C1 to lower OTA1's share
XC2_2 lp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_3 lp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_4 lp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_5 lp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_6 lp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_7 lp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_8 lp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_9 lp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_10 lp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_11 lp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_12 lp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_13 lp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_14 lp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_15 lp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_16 lp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_17 lp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_18 lp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_19 lp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_20 lp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_21 lp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_22 lp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_23 lp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_24 lp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_25 lp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_26 lp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_27 lp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Cwire_lp lp vss 100f $ C2 array wiring, estimate

* R2
XR2_1 x r2n1 vss sky130_fd_pr__res_high_po_2p85 l=7.512 $ 1 kOhm unit, 3 make R2
XR2_2 r2n1 r2n2 vss sky130_fd_pr__res_high_po_2p85 l=7.512
XR2_3 r2n2 vr vss sky130_fd_pr__res_high_po_2p85 l=7.512

* lead across R2
* The lags of OTA1, the X2 loop and the Z2 copy turn the lp return into a conductance
* of about -14 uS on bp, which lifts the band-pass peak and leaves a residue on the
* notch. XCL's current passes through the Z2 copy beside R2's and cancels it.
XRL x xl vss sky130_fd_pr__res_high_po_1p41 l=42.21 $ 10 kOhm, keeps XCL off the X node near the loop crossover
XCL xl vr sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.3 pF, centres the peak gain between the corners
Cwire_x x vss 30f $ estimate
Cwell x vss 20f $ follower n-well to substrate, estimate
.ends
