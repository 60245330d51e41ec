* Mimbiq common-mode reference and buffers

.subckt vref ibv vcm vcms vcmf vr vrs vr1 vr1s vdd vss

* divide vdd by 22/31
XRT1 vdd top1 vss sky130_fd_pr__res_high_po_0p35 l=22.7 $ 23.6 kOhm unit, 31 draw 2.5 uA
XRT2 top1 top2 vss sky130_fd_pr__res_high_po_0p35 l=22.7 $ divider unit
XRT3 top2 top3 vss sky130_fd_pr__res_high_po_0p35 l=22.7 $ divider unit
XRT4 top3 top4 vss sky130_fd_pr__res_high_po_0p35 l=22.7 $ divider unit
XRT5 top4 top5 vss sky130_fd_pr__res_high_po_0p35 l=22.7 $ divider unit
XRT6 top5 top6 vss sky130_fd_pr__res_high_po_0p35 l=22.7 $ divider unit
XRT7 top6 top7 vss sky130_fd_pr__res_high_po_0p35 l=22.7 $ divider unit
XRT8 top7 top8 vss sky130_fd_pr__res_high_po_0p35 l=22.7 $ divider unit
XRT9 top8 tap vss sky130_fd_pr__res_high_po_0p35 l=22.7 $ divider unit
XRB1 tap bottom1 vss sky130_fd_pr__res_high_po_0p35 l=22.7 $ divider unit
XRB2 bottom1 bottom2 vss sky130_fd_pr__res_high_po_0p35 l=22.7 $ divider unit
XRB3 bottom2 bottom3 vss sky130_fd_pr__res_high_po_0p35 l=22.7 $ divider unit
XRB4 bottom3 bottom4 vss sky130_fd_pr__res_high_po_0p35 l=22.7 $ divider unit
XRB5 bottom4 bottom5 vss sky130_fd_pr__res_high_po_0p35 l=22.7 $ divider unit
XRB6 bottom5 bottom6 vss sky130_fd_pr__res_high_po_0p35 l=22.7 $ divider unit
XRB7 bottom6 bottom7 vss sky130_fd_pr__res_high_po_0p35 l=22.7 $ divider unit
XRB8 bottom7 bottom8 vss sky130_fd_pr__res_high_po_0p35 l=22.7 $ divider unit
XRB9 bottom8 bottom9 vss sky130_fd_pr__res_high_po_0p35 l=22.7 $ divider unit
XRB10 bottom9 bottom10 vss sky130_fd_pr__res_high_po_0p35 l=22.7 $ divider unit
XRB11 bottom10 bottom11 vss sky130_fd_pr__res_high_po_0p35 l=22.7 $ divider unit
XRB12 bottom11 bottom12 vss sky130_fd_pr__res_high_po_0p35 l=22.7 $ divider unit
XRB13 bottom12 bottom13 vss sky130_fd_pr__res_high_po_0p35 l=22.7 $ divider unit
XRB14 bottom13 bottom14 vss sky130_fd_pr__res_high_po_0p35 l=22.7 $ divider unit
XRB15 bottom14 bottom15 vss sky130_fd_pr__res_high_po_0p35 l=22.7 $ divider unit
XRB16 bottom15 bottom16 vss sky130_fd_pr__res_high_po_0p35 l=22.7 $ divider unit
XRB17 bottom16 bottom17 vss sky130_fd_pr__res_high_po_0p35 l=22.7 $ divider unit
XRB18 bottom17 bottom18 vss sky130_fd_pr__res_high_po_0p35 l=22.7 $ divider unit
XRB19 bottom18 bottom19 vss sky130_fd_pr__res_high_po_0p35 l=22.7 $ divider unit
XRB20 bottom19 bottom20 vss sky130_fd_pr__res_high_po_0p35 l=22.7 $ divider unit
XRB21 bottom20 bottom21 vss sky130_fd_pr__res_high_po_0p35 l=22.7 $ divider unit
XRB22 bottom21 vss vss sky130_fd_pr__res_high_po_0p35 l=22.7 $ divider unit
Cwire_tap tap vss 30f

* filter the tap for the core
* The 3.5 MOhm works into the 25 pF here and the 20 pF of each DVCCTA's OTA reference
* filter, which puts the pole near 650 Hz at tt and under 1 kHz with low
* passives, so vcmf takes over 1 ms to settle after power-up.
XRF1 tap filter1 vss sky130_fd_pr__res_high_po_0p35 l=500 $ 500 kOhm unit, 7 in series
XRF2 filter1 filter2 vss sky130_fd_pr__res_high_po_0p35 l=500 $ filter unit
XRF3 filter2 filter3 vss sky130_fd_pr__res_high_po_0p35 l=500 $ filter unit
XRF4 filter3 filter4 vss sky130_fd_pr__res_high_po_0p35 l=500 $ filter unit
XRF5 filter4 filter5 vss sky130_fd_pr__res_high_po_0p35 l=500 $ filter unit
XRF6 filter5 filter6 vss sky130_fd_pr__res_high_po_0p35 l=500 $ filter unit
XRF7 filter6 vcmf vss sky130_fd_pr__res_high_po_0p35 l=500 $ filter unit
XCF1 vcmf vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF unit, 14 in parallel
XCF2 vcmf vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ filter unit
XCF3 vcmf vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ filter unit
XCF4 vcmf vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ filter unit
XCF5 vcmf vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ filter unit
XCF6 vcmf vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ filter unit
XCF7 vcmf vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ filter unit
XCF8 vcmf vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ filter unit
XCF9 vcmf vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ filter unit
XCF10 vcmf vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ filter unit
XCF11 vcmf vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ filter unit
XCF12 vcmf vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ filter unit
XCF13 vcmf vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ filter unit
XCF14 vcmf vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ filter unit
Cwire_vcmf vcmf vss 30f

* take the 5 uA reference
XNB ibv ibv vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit

* buffer the filtered level onto the pin
* The pin follows vcmf, not the tap, so the stage ahead sees no more supply ripple than the core.
XNQ qtail ibv vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 2 uA, the pin carries only DC
XNQ1 qdiode vcmf qtail vss sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ long for offset
XNQ2 vcm vcms qtail vss sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches XNQ1
XPQ1 qdiode qdiode vdd vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ lvt for headroom at 1.62 V
XPQ2 vcm qdiode vdd vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches XPQ1
XCQ vcm vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, stable with no load outside
Cwire_vcm vcm vss 30f

* input pair of the vr buffer, vrs on the diode side
XNT tail ibv vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA tail
XNI1 pgate vcmf tail vss sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ weak inversion, area for offset
XNI2 ndiode vrs tail vss sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches XNI1
XPL1 ndiode ndiode vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ small gate keeps the mirror pole high
XPL2 pgate ndiode vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=2 m=2 $ twice XPL1, also feeds the floating pair; wide for margin at ff_hot

* bias the floating pair
XNS2 pb2 ibv vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of XNB
XPS1 pb1 pb1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2 $ XPO runs at 14 times its current
XPS2 pb2 pb2 pb1 pb1 sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2 $ twice XPA, own well for headroom at ss_cold
XPS3 nb2 pb1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2 $ copies XPS1
XNS3 nb2 nb2 nb1 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2 $ twice XNA
XNS4 nb1 nb1 vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2 $ XNO runs at 14 times its current

* floating pair between the output gates
* XNS holds the pair current, so either output device can carry the whole DC return
* of the resistors while the other keeps a small current. XCAB drives XNO directly
* above the pair's bandwidth, which is worth about 10 degrees of margin.
XPA ngate pb2 pgate pgate sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ own well, half of XPS2
XNA pgate nb2 ngate vss sky130_fd_pr__nfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half of XNS3
XNS ngate ibv vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of XNB
XCAB ngate pgate sky130_fd_pr__cap_mim_m3_1 w=23 l=23 $ 1.07 pF, well above the XNO gate

* class-AB output, about 35 uA quiescent at tt
XPO vr pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=28 m=28 $ gm sets the output pole and the impedance at 2 MHz
XNO vr ngate vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=28 m=28 $ matches XPO in gm

* Miller compensation with nulling resistor
XCC1 pgate comp sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 0.98 pF, 50 degrees at ss_cold
XRZ comp vr vss sky130_fd_pr__res_high_po_0p69 l=3.4 $ about 2 kOhm, near 1/gm of the output
Cwire_vr vr vss 30f

* stage1's return buffer
* R2 returns 0.5 mA for each volt of lp into vr at the centre, which moves vr by about a
* tenth of vin there, and X1 carries vr onto the notch pin. R1, R1T and the amplitude
* loop return to vr1 instead, which carries almost no signal current in filter mode.
XNT1 tail1 ibv vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 uA tail, half of XNT
XNI3 pgate1 vcmf tail1 vss sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ half of XNI1 at half its current
XNI4 ndiode1 vr1s tail1 vss sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches XNI3
XPL3 ndiode1 ndiode1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half of XPL1
XPL4 pgate1 ndiode1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2 $ twice XPL3, also feeds the floating pair

* floating pair at half the current density of the vr buffer's, from the same gate levels
XPA1 ngate1 pb2 pgate1 pgate1 sky130_fd_pr__pfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ own well, half of XPA
XNA1 pgate1 nb2 ngate1 vss sky130_fd_pr__nfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of XNA
XNS5 ngate1 ibv vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter of XNB, 1.25 uA
XCAB1 ngate1 pgate1 sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.3 pF, drives XNO1 above the pair's bandwidth

* class-AB output, about 7.5 uA quiescent at tt
XPO1 vr1 pgate1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=6 m=6 $ sources the test-mode peaks of R1 and R1T
XNO1 vr1 ngate1 vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=6 m=6 $ matches XPO1 in gm

* Miller compensation with nulling resistor
XCC2 pgate1 comp1 sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF, 64 degrees at tt with the 1.8 pF on vr1
XRZ1 comp1 vr1 vss sky130_fd_pr__res_high_po_0p69 l=8.5 $ about 5 kOhm, near 1/gm of the output
XCvr1_1 vr1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, holds vr1 above the loop bandwidth
Cwire_vr1 vr1 vss 30f

.ends vref
