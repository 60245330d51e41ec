* Hysteresis comparator
.subckt comparator inp inn comp_en ibc out vdd vss

* invert the enable
XMenp enable_n comp_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ long for leakage
XMenn enable_n comp_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ logic

* Close the bias diode through its gate, so the switch carries no current and adds
* no drop to the ibc pin.
XMsw ibc comp_en bias vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ gate current only
XMbias1 ibc bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ 2.5 uA unit
XMbias2 ibc bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ 2.5 uA unit
XMboff bias enable_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ logic

* mirror 20 uA into the tail
XMtail1 tail bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ 2.5 uA unit
XMtail2 tail bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ 2.5 uA unit
XMtail3 tail bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ 2.5 uA unit
XMtail4 tail bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ 2.5 uA unit
XMtail5 tail bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ 2.5 uA unit
XMtail6 tail bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ 2.5 uA unit
XMtail7 tail bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ 2.5 uA unit
XMtail8 tail bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ 2.5 uA unit

* compare inp with inn
XM1 left inp tail vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1 $ gm and headroom
XM2 right inn tail vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1 $ gm and headroom

* load each side with a diode
XMdL1 left left vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ low Vsg for headroom
XMdL2 left left vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ low Vsg for headroom
XMdL3 left left vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ low Vsg for headroom
XMdL4 left left vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ low Vsg for headroom
XMdR1 right right vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ low Vsg for headroom
XMdR2 right right vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ low Vsg for headroom
XMdR3 right right vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ low Vsg for headroom
XMdR4 right right vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ low Vsg for headroom

* Steer about 1.2 uA, a sixteenth of the tail, into the side that is ahead. This sets
* the hysteresis near 6 mV. The stack of two units gives half a unit.
XMinj1 inject bias split vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ half unit
XMinj2 split bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ half unit
XMhl left rise inject vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ switch
XMhr right fall inject vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ switch

* pull loads high when disabled
XMlup left comp_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ long for leakage
XMrup right comp_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ long for leakage

* Cut the rail of the copying loads when disabled, because their low-Vt leakage
* would break the off-current limit at ff and 85 C. The drop is common to every copy.
XMhead rail enable_n vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ 15 mV drop, long for leakage

* mirror both sides onto one node
XMsL1 sink left rail vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ copies load unit
XMsL2 sink left rail vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ copies load unit
XMsL3 sink left rail vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ copies load unit
XMsL4 sink left rail vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ copies load unit
XMsR1 stage right rail vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ copies load unit
XMsR2 stage right rail vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ copies load unit
XMsR3 stage right rail vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ copies load unit
XMsR4 stage right rail vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ copies load unit
XMsink sink sink vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ matches XMpull
XMpull stage sink vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ matches XMsink
XMsoff stage enable_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ logic

* The load current here follows the sum of both sides, so XMc switches where stage
* equals the sink diode voltage. A plain inverter would add a few mV of offset.
XMcL lift left rail vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ copies load unit
XMcR lift right rail vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ copies load unit
XMc lift stage vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ same density as XMsink
XMcoff lift enable_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ logic

* buffer the decision
XMfp fall lift vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ long for leakage
XMfn fall lift vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ logic
XMrp rise fall vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ long for leakage
XMrn rise fall vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ logic

* hold out low when disabled
XMgp1 gated rise vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ long for leakage
XMgp2 gated comp_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ long for leakage
XMgn1 gated rise stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ logic
XMgn2 stack comp_en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ logic
XMop out gated vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 $ flip-flop and wire, long for leakage
XMon out gated vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ flip-flop and wire

.ends comparator
