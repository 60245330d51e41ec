* Mimbiq common-mode reference and buffer

.subckt vref ibv vcm vr vrs vdd vss

* divide vdd by 22/31, unit strips of about 5.9 kOhm
XRT1 vdd top1 vss sky130_fd_pr__res_high_po w=1 l=16.8 $ 9 units above vcm
XRT2 top1 top2 vss sky130_fd_pr__res_high_po w=1 l=16.8
XRT3 top2 top3 vss sky130_fd_pr__res_high_po w=1 l=16.8
XRT4 top3 top4 vss sky130_fd_pr__res_high_po w=1 l=16.8
XRT5 top4 top5 vss sky130_fd_pr__res_high_po w=1 l=16.8
XRT6 top5 top6 vss sky130_fd_pr__res_high_po w=1 l=16.8
XRT7 top6 top7 vss sky130_fd_pr__res_high_po w=1 l=16.8
XRT8 top7 top8 vss sky130_fd_pr__res_high_po w=1 l=16.8
XRT9 top8 vcm vss sky130_fd_pr__res_high_po w=1 l=16.8
XRB1 vcm bottom1 vss sky130_fd_pr__res_high_po w=1 l=16.8 $ 22 units below vcm
XRB2 bottom1 bottom2 vss sky130_fd_pr__res_high_po w=1 l=16.8
XRB3 bottom2 bottom3 vss sky130_fd_pr__res_high_po w=1 l=16.8
XRB4 bottom3 bottom4 vss sky130_fd_pr__res_high_po w=1 l=16.8
XRB5 bottom4 bottom5 vss sky130_fd_pr__res_high_po w=1 l=16.8
XRB6 bottom5 bottom6 vss sky130_fd_pr__res_high_po w=1 l=16.8
XRB7 bottom6 bottom7 vss sky130_fd_pr__res_high_po w=1 l=16.8
XRB8 bottom7 bottom8 vss sky130_fd_pr__res_high_po w=1 l=16.8
XRB9 bottom8 bottom9 vss sky130_fd_pr__res_high_po w=1 l=16.8
XRB10 bottom9 bottom10 vss sky130_fd_pr__res_high_po w=1 l=16.8
XRB11 bottom10 bottom11 vss sky130_fd_pr__res_high_po w=1 l=16.8
XRB12 bottom11 bottom12 vss sky130_fd_pr__res_high_po w=1 l=16.8
XRB13 bottom12 bottom13 vss sky130_fd_pr__res_high_po w=1 l=16.8
XRB14 bottom13 bottom14 vss sky130_fd_pr__res_high_po w=1 l=16.8
XRB15 bottom14 bottom15 vss sky130_fd_pr__res_high_po w=1 l=16.8
XRB16 bottom15 bottom16 vss sky130_fd_pr__res_high_po w=1 l=16.8
XRB17 bottom16 bottom17 vss sky130_fd_pr__res_high_po w=1 l=16.8
XRB18 bottom17 bottom18 vss sky130_fd_pr__res_high_po w=1 l=16.8
XRB19 bottom18 bottom19 vss sky130_fd_pr__res_high_po w=1 l=16.8
XRB20 bottom19 bottom20 vss sky130_fd_pr__res_high_po w=1 l=16.8
XRB21 bottom20 bottom21 vss sky130_fd_pr__res_high_po w=1 l=16.8
XRB22 bottom21 vss vss sky130_fd_pr__res_high_po w=1 l=16.8

* filter the divider noise, pole near 0.7 MHz
XCF1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCF2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCF3 vcm vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCF4 vcm vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCF5 vcm vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCF6 vcm vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCF7 vcm vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCF8 vcm vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCF9 vcm vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCF10 vcm vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCF11 vcm vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCF12 vcm vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCF13 vcm vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCF14 vcm vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCF15 vcm vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCF16 vcm vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCF17 vcm vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCF18 vcm vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCF19 vcm vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCF20 vcm vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCF21 vcm vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCF22 vcm vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCF23 vcm vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCF24 vcm vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCF25 vcm vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCF26 vcm vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCF27 vcm vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCF28 vcm vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCF29 vcm vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCF30 vcm vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Cwire_vcm vcm vss 30f

* take the 5 uA reference
XNB ibv ibv vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of the nfet mirror
XNT tail ibv vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=3 m=3 $ 15 uA tail

* input pair, vrs on the diode side
XNI1 nout vcm tail vss sky130_fd_pr__nfet_01v8 W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ weak inversion for gm and noise
XNI2 ndiode vrs tail vss sky130_fd_pr__nfet_01v8 W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matches XNI1
XPL1 ndiode ndiode vdd vdd sky130_fd_pr__pfet_01v8_lvt W=24 L=1.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ large area for offset
XPL2 nout ndiode vdd vdd sky130_fd_pr__pfet_01v8_lvt W=24 L=1.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ matches XPL1

* class-AB output, 35 uA quiescent
XPO vr nout vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=7 m=7 $ Vsg close to XPL1
XNO vr ngate vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=7 m=7 $ 7 units of XNB

* couple nout onto the nfet gate
* The gate takes its DC level from XNB through about 1.5 MOhm of long nfets, so the
* quiescent current stays at 7 x ibv while swings above 100 kHz drive both devices.
XCAB1 ngate nout sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCAB2 ngate nout sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCAB3 ngate nout sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCAB4 ngate nout sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCAB5 ngate nout sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XRG1 ibv vdd gate_mid vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ss model fails at W=0.42, L=20
XRG2 gate_mid vdd ngate vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Miller compensation with nulling resistor
XCC1 nout comp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCC2 nout comp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCC3 nout comp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCC4 nout comp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCC5 nout comp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XRZ comp vr vss sky130_fd_pr__res_high_po w=1 l=8.17 $ about 3 kOhm
Cwire_vr vr vss 30f

.ends vref
