* DVCCTA core
.subckt dvccta y1 y2 x xs ref z o vcm ibx ibo ibo0 ibo1 ibo2 ibo3 vdd vss

* bias reference
XMNB ibx ibx vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2 $ ibx diode, two units
XMNC vbpd ibx vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ibx/2 to pfet diode
XMPB vbpd vbpd vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12.5 L=4 nf=1 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ pfet reference, 4 % wider than a unit to offset the higher drain voltage of XMNC

* filter the reference gates, whose noise the large mirror ratios would multiply
XRFP vbpd vbp vss sky130_fd_pr__res_high_po_0p35 l=200.97 $ 200 kOhm
XCFP_1 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 20 pF in 11 units, corner near 40 kHz and holds vbp against the drain swings
XCFP_2 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCFP_3 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCFP_4 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCFP_5 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCFP_6 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCFP_7 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCFP_8 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCFP_9 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCFP_10 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCFP_11 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRFS vsnd vsn vss sky130_fd_pr__res_high_po_0p35 l=200.97 $ 200 kOhm
XCFS_1 vsn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 20 pF in 11 units, corner near 40 kHz
XCFS_2 vsn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCFS_3 vsn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCFS_4 vsn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCFS_5 vsn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCFS_6 vsn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCFS_7 vsn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCFS_8 vsn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCFS_9 vsn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCFS_10 vsn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCFS_11 vsn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* return a share of vdd to the sink gate
* XMZS and XMXB pass a flat supply current to z through their output conductance.
* XCFC puts 1.7 % of vdd on vsn above the filter's corner, and the sink's gm takes that current back out of z.
XCFC vsn vdd sky130_fd_pr__cap_mim_m3_1 w=13 l=13 $ 0.35 pF against the 20 pF of XCFS, set on the psrr bench for the least corner spread

* degenerated pfet reference
XMNQ vbqd ibx vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ibx/2, copy of XMNC
XMPQ vbqd vbqd sq vdd sky130_fd_pr__pfet_01v8_lvt W=12.5 L=4 nf=1 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ same unit as XMPB
XRQ vdd sq vss sky130_fd_pr__res_high_po_1p41 l=72.2 $ 16.9 kOhm, the W ratio times each output resistor
XRFQ vbqd vbq vss sky130_fd_pr__res_high_po_0p35 l=200.97 $ 200 kOhm
XCFQ_1 vbq vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 11 pF in 6 units, corner near 70 kHz, keeps the 15x mirrored reference noise out of z
XCFQ_2 vbq vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCFQ_3 vbq vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCFQ_4 vbq vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCFQ_5 vbq vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCFQ_6 vbq vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* cascode and common-gate levels
XMPVN vcn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ ibx/2
XMNVN vcn vcn vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak diode, keeps the output mirror 50 mV out of triode at ff_hot
XMNVP vcp ibx vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ibx/2
XMPVP vcp vcp vpd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak diode, vsg plus vsd
XRVP vdd vpd vss sky130_fd_pr__res_high_po_1p41 l=36.1 $ half of XRQ, lowers vcp by half the folding-source degeneration
XMPVG vcg vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ ibx/2
XMNG1 vcg vcg ng vss sky130_fd_pr__nfet_01v8_lvt W=1 L=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak diode, vgs of XMCG plus the sink vdsat
XRG ng vss vss sky130_fd_pr__res_high_po_1p41 l=219.77 $ copy of XRD, so vcg follows the sink source with ibx

* degenerated sink reference
XMPVS vsnd vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ ibx/2
XMND vsnd vsnd nsd vss sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1/32 of the sink
XRD nsd vss vss sky130_fd_pr__res_high_po_1p41 l=219.77 $ 50.9 kOhm, 31.35 times XRS, which nulls the Z2 offset against the pfet sources at their working drain voltages

* Y pair
XMT1 t1 ibx vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=15 m=15 $ tail, 7.5 ibx
XM1 na y1 t1 vss sky130_fd_pr__nfet_01v8_lvt W=5.75 L=1 nf=1 ad=1.6675 as=1.6675 pd=12.08 ps=12.08 mult=2 m=2 $ W follows the tail current to keep the pair linear over 0.19 V
XM2 nb y2 t1 vss sky130_fd_pr__nfet_01v8_lvt W=5.75 L=1 nf=1 ad=1.6675 as=1.6675 pd=12.08 ps=12.08 mult=2 m=2 $ matched to M1

* X sense pair
XMT2 t2 ibx vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=15 m=15 $ tail, 7.5 ibx
XM3 nb xs t2 vss sky130_fd_pr__nfet_01v8_lvt W=5.75 L=1 nf=1 ad=1.6675 as=1.6675 pd=12.08 ps=12.08 mult=2 m=2 $ same as the Y pair
XM4 na ref t2 vss sky130_fd_pr__nfet_01v8_lvt W=5.75 L=1 nf=1 ad=1.6675 as=1.6675 pd=12.08 ps=12.08 mult=2 m=2 $ same as the Y pair

* folding sources and cascodes
XMPA na vbq pa vdd sky130_fd_pr__pfet_01v8_lvt W=15.5 L=4 nf=1 ad=4.495 as=4.495 pd=31.58 ps=31.58 mult=14 m=14 $ 8.7 ibx, tail plus the mirror current
XRPA vdd pa vss sky130_fd_pr__res_high_po_1p41 l=3.036 $ 974 Ohm, XRQ over the W ratio of 17.36, 0.1 V in DVCCTA2
XMPB2 nb vbq pb vdd sky130_fd_pr__pfet_01v8_lvt W=15.5 L=4 nf=1 ad=4.495 as=4.495 pd=31.58 ps=31.58 mult=14 m=14 $ 8.7 ibx
XRPB vdd pb vss sky130_fd_pr__res_high_po_1p41 l=3.036 $ matched to XRPA
XMCA ma vcp na vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=2 m=2 $ cascode, low vdsat
XMCB gf vcp nb vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=2 m=2 $ cascode, low vdsat

* output mirror, wide swing
XMNCA ma vcn sa vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ cascode, splits the headroom between XMNA and XMNCB
XMNA sa ma vss vss sky130_fd_pr__nfet_01v8_lvt W=3 L=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ mirror, 1 ibx, small gates keep its pole above the X-loop crossover
XMNCB gf vcn sb vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ cascode, matched to XMNCA
XMNB2 sb ma vss vss sky130_fd_pr__nfet_01v8_lvt W=3 L=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ mirror, 1 ibx, matched to XMNA

* loop compensation
XCC gf vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ about 0.8 pF, sets the X-loop crossover below the drawn folding-node pole

* X follower
XMXB x vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 mult=16 m=16 $ 8 ibx, class-A limit above the X2 peak
XMF d gf x x sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=5 m=5 $ own well at x, wide so the gate stays above the DDA floor at ss_cold

* Z copy, folded
XMNS d vsn ns vss sky130_fd_pr__nfet_01v8_lvt W=16 L=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=8 m=8 $ 16 ibx sink, wide for a low vdsat
XRS ns vss vss sky130_fd_pr__res_high_po_1p41 l=5.842 $ 1.62 kOhm, 0.31 V at 192 uA, lowers sink noise
XMCG z vcg d vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=4 m=4 $ common gate, carries sink minus follower, wide for a low vgs
XMZS z vbq zs vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 mult=16 m=16 $ 8 ibx, sink minus follower bias
XRZS vdd zs vss sky130_fd_pr__res_high_po_1p41 l=3.585 $ 1.1 kOhm, XRQ over 15.36, the 0.1 V drop is all that the bp peak leaves

* OTA in slices at one current density
* Each trim group has its own bias line, diode and tail, and a slice of the pair per tail unit.
* A group whose line is off leaves its slices without current, so gm1 follows the number of
* slices on, the centre its square root, and the pair's overdrive stays the same at every code.
XMOB ibo ibo vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fixed group diode, half a tail unit
XMOT to ibo vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=14 m=14 $ 14 units, sets the code 0 to 1 step at 3.5 %
XMO1 po z to vss sky130_fd_pr__nfet_01v8_lvt W=2.4 L=2.4 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 mult=14 m=14 $ one slice a tail unit, W sets gm1 for the span, L halves the output conductance that turns ripple on po into current
XMO2 o vcmo to vss sky130_fd_pr__nfet_01v8_lvt W=2.4 L=2.4 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 mult=14 m=14 $ matched to MO1
XMOB0 ibo0 ibo0 vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 0 diode
XMOT0 to0 ibo0 vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO10 po z to0 vss sky130_fd_pr__nfet_01v8_lvt W=2.4 L=2.4 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMO20 o vcmo to0 vss sky130_fd_pr__nfet_01v8_lvt W=2.4 L=2.4 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMOB1 ibo1 ibo1 vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 1 diode
XMOT1 to1 ibo1 vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2
XMO11 po z to1 vss sky130_fd_pr__nfet_01v8_lvt W=2.4 L=2.4 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 mult=2 m=2
XMO21 o vcmo to1 vss sky130_fd_pr__nfet_01v8_lvt W=2.4 L=2.4 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 mult=2 m=2
XMOB2 ibo2 ibo2 vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 2 diode
XMOT2 to2 ibo2 vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4
XMO12 po z to2 vss sky130_fd_pr__nfet_01v8_lvt W=2.4 L=2.4 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 mult=4 m=4
XMO22 o vcmo to2 vss sky130_fd_pr__nfet_01v8_lvt W=2.4 L=2.4 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 mult=4 m=4
XMOB3 ibo3 ibo3 vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 3 diode
XMOT3 to3 ibo3 vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=8 m=8
XMO13 po z to3 vss sky130_fd_pr__nfet_01v8_lvt W=2.4 L=2.4 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 mult=8 m=8
XMO23 o vcmo to3 vss sky130_fd_pr__nfet_01v8_lvt W=2.4 L=2.4 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 mult=8 m=8
XMOP1 po po vdd vdd sky130_fd_pr__pfet_01v8_lvt W=15 L=2 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 mult=8 m=8 $ mirror load, long for low output conductance on lp
XMOP2 o po vdd vdd sky130_fd_pr__pfet_01v8_lvt W=15 L=2 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 mult=8 m=8 $ matched to the mirror load

* filter the OTA's reference input and give it a share of vdd
* The mirror load and XMO1's output conductance put a flat supply current into o.
* XCFVC puts 2.8 % of vdd on vcmo, and gm1 times that share takes the current back out.
* The filter's time constant stays near 4 us, so that vcmo follows the kick that vcm takes when
* test mode starts before the count opens, and its capacitance keeps the kT/C noise low.
XRFV vcm vcmo vss sky130_fd_pr__res_high_po_0p35 l=200.97 $ 200 kOhm
XCFV_1 vcmo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 20 pF in 11 units, corner near 40 kHz
XCFV_2 vcmo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCFV_3 vcmo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCFV_4 vcmo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCFV_5 vcmo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCFV_6 vcmo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCFV_7 vcmo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCFV_8 vcmo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCFV_9 vcmo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCFV_10 vcmo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCFV_11 vcmo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCFVC vcmo vdd sky130_fd_pr__cap_mim_m3_1 w=16.7 l=16.7 $ 0.57 pF against the 20 pF of XCFV, also cancels bp's capacitive ripple at the centre
.ends
