* Mode matrix and amplitude loop
.subckt modes test_en vin vcm bp x1 vr vrb y1a y1b comp_en iagc vdd vss

* buffer test enable
XMI1N tb test_en vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter
XMI1P tb test_en vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ inverter
XMI2N te tb vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the switches and the kick
XMI2P te tb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the switches and the kick
XMI3N comp_en tb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ comparator enable
XMI3P comp_en tb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ comparator enable

* Y1 of DVCCTA1: vin in filter mode, vcm in test mode
XSAN vin tb y1a vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives a gate only
XSAP vin te y1a vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives a gate only
XSBN vcm te y1a vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives a gate only
XSBP vcm tb y1a vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives a gate only

* Y1 of DVCCTA2: vcm in filter mode, bp in test mode
XSCN vcm tb y1b vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ barely on at 0.71 VDD, the pfet carries the job
XSCP vcm te y1b vdd sky130_fd_pr__pfet_01v8_lvt W=90 L=0.35 nf=1 ad=26.1 as=26.1 pd=180.58 ps=180.58 $ about 110 Ohm at ss and 85 C, its noise reaches bp through R2
XSDN bp te y1b vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, loads bp
XSDP bp tb y1b vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ charges the XSCP junctions on y1b within 0.1 ns

* R1T in test mode
XSEN x1 te rt vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series with R1T
XSEP x1 tb rt vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=0.35 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ about 300 Ohm on, small against R1T
XRT1 rt rtn1 vss sky130_fd_pr__res_high_po w=2 l=4.917 $ 1 kOhm unit, same as R1
XRT2 rtn1 rtn2 vss sky130_fd_pr__res_high_po w=2 l=4.917
XRT3 rtn2 rtn3 vss sky130_fd_pr__res_high_po w=2 l=4.917
XRT4 rtn3 rtn4 vss sky130_fd_pr__res_high_po w=2 l=4.917
XRT5 rtn4 rtn5 vss sky130_fd_pr__res_high_po w=2 l=4.917
XRT6 rtn5 rtn6 vss sky130_fd_pr__res_high_po w=2 l=4.917
XRT7 rtn6 rtn7 vss sky130_fd_pr__res_high_po w=2 l=4.917
XRT8 rtn7 rtn8 vss sky130_fd_pr__res_high_po w=2 l=4.917
XRT9 rtn8 rtn9 vss sky130_fd_pr__res_high_po w=2 l=4.917
XRT10 rtn9 rtn10 vss sky130_fd_pr__res_high_po w=2 l=4.917
XRT11 rtn10 rtn11 vss sky130_fd_pr__res_high_po w=2 l=4.917
XRT12 rtn11 vr vss sky130_fd_pr__res_high_po w=2 l=4.917 $ twelve units, so the envelope still grows in about 3 us with high passives at 85 C

* amplitude control across R1T
* In filter mode vctl rests near vr through the load resistor and XMR1, so the loss
* device stays off without a pull-up fighting the loop.
XMAGC rt vctl vr vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ triode, wide so vctl stays above 0.25 V at ss_cold

* overload loss on bp
* Near 110 mV at bp the DVCCTA1 X node stops following, so the loss through R1T stops
* growing and an overshoot past that point holds the filter in clipping. XMAGB loads bp
* directly to pull it back. Keep it small, because loss on bp lowers the test frequency,
* and its share of the rest loss costs start-up margin under mismatch. It returns to vr
* (vrb), because on a clip the loss through R1T drives vr1 beyond its small buffer, vr1
* then follows bp, and a loss returned there would vanish.
XSGN bp te loss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XSEN
XSGP bp tb loss vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=0.35 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ about 300 Ohm on, small against XMAGB
XMAGB loss vctl vrb vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ triode, clears a full clip within 1 us at ff_hot and 1.62 V

* start kick
XCK bp te sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 100 fF into C1 on the enable edge

* loop bias, off in filter mode
XMAE iagc te ae vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ enable
XMA0 ae ae vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA diode
XMADIS ae tb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds the loop bias off in filter mode
XMAN ap ae vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 uA into the tail diode
XMAP ap ap vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tail diode

* envelope detector, weak inversion
XMDET vdd bp sd vss sky130_fd_pr__nfet_01v8_lvt W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ exponential rectifier
XMDS sd ae vss vss sky130_fd_pr__nfet_01v8_lvt W=0.75 L=4 nf=1 ad=0.218 as=0.218 pd=2.08 ps=2.08 $ 1.5 times the reference sink
XCDS sd vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ about 3.2 pF, holds the 2 MHz ripple
XMREF vdd vcm sr vss sky130_fd_pr__nfet_01v8_lvt W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matched to the detector
XMRS sr ae vss vss sky130_fd_pr__nfet_01v8_lvt W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ratio 1.5 sets about 50 mV at bp
XCRS sr vss sky130_fd_pr__cap_mim_m3_1 w=32.5 l=32.5 $ 2.1 pF, same slew as the detector at enable

* error amplifier
* The loop is proportional on purpose. An integrator winds up while the envelope grows
* and overshoots by 30 % or more before the count starts.
XMET et ap vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tail, 2.5 uA, wide for headroom at ss_cold
XMEA vctl sd et vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pfet pair lets vctl sit low at ss_cold
XMEB em sr et vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pair
XMENA em em vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load
XMENB vctl em vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load

* load vctl from the replica threshold
XRL1 vctl rl1 vss sky130_fd_pr__res_high_po_0p35 l=235 $ loop gain, about 1 MOhm in four units
XRL2 rl1 rl2 vss sky130_fd_pr__res_high_po_0p35 l=235
XRL3 rl2 rl3 vss sky130_fd_pr__res_high_po_0p35 l=235
XRL4 rl3 nr1 vss sky130_fd_pr__res_high_po_0p35 l=235
XCF vctl vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 80 fF, a larger one costs the loop its phase margin at ss_cold
XMR1 nr1 nr1 vr vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ replica of the loss device, weak inversion
XMRC nr1 ae vss vss sky130_fd_pr__nfet_01v8_lvt W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.3 uA puts the replica just under threshold
.ends
