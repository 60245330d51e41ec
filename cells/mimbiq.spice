* Mimbiq top level
.include dvccta.spice
.include stage1.spice
.include stage2.spice
.include bias.spice
.include vref.spice
.include modes.spice
.include comparator.spice

* core with the X and vr sense inputs brought out, for the loop benches
.subckt mimbiq_core vin bp lp notch notch_sense x2 x2_sense vr vr_sense vr1 vr1_sense ibp vcm osc_out test_en trim3 trim2 trim1 trim0 iref vdd vss

* references
Xbias iref trim3 trim2 trim1 trim0 ib1 ib1b0 ib1b1 ib1b2 ib1b3 ib2 ib2b0 ib2b1 ib2b2 ib2b3 ibx1 ibx2 ibv ibc iagc vdd vss bias
Xvref ibv vcm vcm vcmf vr vr_sense vr1 vr1_sense vdd vss vref

* biquad
Xstage1 y1a bp notch notch_sense lp vr1 vcmf ibx1 ib1 ib1b0 ib1b1 ib1b2 ib1b3 vdd vss stage1
Xstage2 y1b lp x2 x2_sense bp ibp vr vcmf ibx2 ib2 ib2b0 ib2b1 ib2b2 ib2b3 vdd vss stage2

* test mode
Xmodes test_en vin vcmf bp notch vr1 vr y1a y1b comp_en iagc vdd vss modes
Xcomp bp vcmf comp_en ibc osc_out vdd vss comparator

* vr decoupling, keeps the resistor returns quiet above the buffer bandwidth
XCvr1 vr vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCvr2 vr vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* long nets, estimates
Cwire_vr vr vss 200f
Cwire_vr1 vr1 vss 100f
Cwire_vcm vcm vss 200f
Cwire_vcmf vcmf vss 200f
.ends

.subckt mimbiq vin bp lp notch ibp vcm osc_out test_en trim3 trim2 trim1 trim0 iref vdd vss
Xcore vin bp lp notch notch x2 x2 vr vr vr1 vr1 ibp vcm osc_out test_en trim3 trim2 trim1 trim0 iref vdd vss mimbiq_core
.ends
