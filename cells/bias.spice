* Mimbiq bias current generator

.subckt bias iref trim3 trim2 trim1 trim0 ib1 ib1b0 ib1b1 ib1b2 ib1b3 ib2 ib2b0 ib2b1 ib2b2 ib2b3 ibx1 ibx2 ibv ibc iagc vdd vss

* sink the reference in a self-cascode diode
XN0 ref_mid iref vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=4 m=4 $ long L for matching and 1/f noise, W=4 keeps Vdsat low
XN0C iref iref ref_mid vss sky130_fd_pr__nfet_01v8_lvt W=32 L=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 mult=4 m=4 $ strong low-Vt top keeps XN0 50 mV clear of saturation at ss and 85 C

* copy it 1:1 into the pfet reference
XN1 pull_mid iref vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=4 m=4 $ matches XN0
XN1C vbp iref pull_mid vss sky130_fd_pr__nfet_01v8_lvt W=32 L=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 mult=4 m=4 $ matches XN0C

* copy it 1:4 into the cascode bias
XN2 casc_mid iref vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ quarter of XN0
XN2C vcp iref casc_mid vss sky130_fd_pr__nfet_01v8_lvt W=32 L=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ quarter of XN0C

* bias the cascode gates, mirror Vsd near 0.2 V
XPB vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sets the mirror Vsd
Cwire_vcp vcp vss 50f

* pfet reference, 160 units of 62.5 nA
* Every mirror and cascode device below is a multiple of these two units.
XPR ref_src vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=160 m=160 $ low-Vt unit, L=8 for matching
XPRC vbp vcp ref_src vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=160 m=160 $ one cascode per mirror unit
Cwire_vbp vbp vss 100f

* invert the trim bits
XINVN0 trim0_n trim0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
XINVP0 trim0_n trim0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
XINVN1 trim1_n trim1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINVP1 trim1_n trim1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XINVN2 trim2_n trim2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINVP2 trim2_n trim2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XINVN3 trim3_n trim3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINVP3 trim3_n trim3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* switch the mirror gates of each trim group
* An unused group has its gates pulled to vdd, so no switch sits in a current path.
* The transmission gate uses L=0.5 to keep its off leakage out of vbp at ff and 85 C.
XTGN0 gate0 trim0 vbp vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt nfet conducts at ss, where vbp is low
XTGP0 gate0 trim0_n vbp vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOFF0 gate0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTGN1 gate1 trim1 vbp vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTGP1 gate1 trim1_n vbp vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOFF1 gate1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTGN2 gate2 trim2 vbp vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTGP2 gate2 trim2_n vbp vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOFF2 gate2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTGN3 gate3 trim3 vbp vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTGP3 gate3 trim3_n vbp vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOFF3 gate3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ib1, one line for each slice group of OTA1
* Every line carries 72 units when on, and the DVCCTA weights the groups by their tail units.
XPIB1F ib1_fixed vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=72 m=72 $ 4.5 uA, half a slice's tail current
XPIB1FC ib1 vcp ib1_fixed vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=72 m=72
XPIB1B0 ib1_bit0 gate0 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=72 m=72 $ bit 0
XPIB1B0C ib1b0 vcp ib1_bit0 vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=72 m=72
XPIB1B1 ib1_bit1 gate1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=72 m=72 $ bit 1
XPIB1B1C ib1b1 vcp ib1_bit1 vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=72 m=72
XPIB1B2 ib1_bit2 gate2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=72 m=72 $ bit 2
XPIB1B2C ib1b2 vcp ib1_bit2 vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=72 m=72
XPIB1B3 ib1_bit3 gate3 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=72 m=72 $ bit 3
XPIB1B3C ib1b3 vcp ib1_bit3 vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=72 m=72

* ib2, an eighth of ib1 on each line, for the ibp output alone
XPIB2F ib2_fixed vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=9 m=9 $ 0.56 uA
XPIB2FC ib2 vcp ib2_fixed vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=9 m=9
XPIB2B0 ib2_bit0 gate0 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=9 m=9 $ bit 0
XPIB2B0C ib2b0 vcp ib2_bit0 vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=9 m=9
XPIB2B1 ib2_bit1 gate1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=9 m=9 $ bit 1
XPIB2B1C ib2b1 vcp ib2_bit1 vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=9 m=9
XPIB2B2 ib2_bit2 gate2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=9 m=9 $ bit 2
XPIB2B2C ib2b2 vcp ib2_bit2 vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=9 m=9
XPIB2B3 ib2_bit3 gate3 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=9 m=9 $ bit 3
XPIB2B3C ib2b3 vcp ib2_bit3 vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=9 m=9

* fixed outputs
XPIBX1 ibx1_src vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=80 m=80 $ 5 uA
XPIBX1C ibx1 vcp ibx1_src vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=80 m=80
XPIBX2 ibx2_src vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=192 m=192 $ 12 uA, class-A headroom for the X2 peak at ss_cold
XPIBX2C ibx2 vcp ibx2_src vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=192 m=192
XPIBV ibv_src vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=80 m=80 $ 5 uA
XPIBVC ibv vcp ibv_src vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=80 m=80
XPIBC ibc_src vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=80 m=80 $ 5 uA
XPIBCC ibc vcp ibc_src vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=80 m=80
XPIAGC iagc_src vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=80 m=80 $ 5 uA
XPIAGCC iagc vcp iagc_src vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=80 m=80

.ends bias
