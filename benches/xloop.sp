* X-follower loop gain of both DVCCTAs
.include ../cells/mimbiq.spice
.param code=8 test_at=1 vdd_start=1
.include pins.sp
.include fixture.sp

Vsig sig 0 dc 0 ac 0
Xdut vin bp lp notch notch_sense x2 x2_sense vr vr vr1 vr1 ibp vcm osc_out test_en trim3 trim2 trim1 trim0 iref vdd 0 mimbiq_core

* Tian probes at the sense inputs, closed at DC
Vprobe1 notch_sense notch dc 0 ac 0
Iprobe1 0 notch dc 0 ac 0
Vprobe2 x2_sense x2 dc 0 ac 0
Iprobe2 0 x2 dc 0 ac 0

* hold bp, lp, vr and vr1 during the sweeps
* Each follower's current reaches C1 or C2 through its Z copy, and bp and lp return to
* the DDAs' Y inputs (the biquad). x also returns through R1 to vr1 or through R2 to vr,
* the DDAs' ref inputs, and with the sense broken the DDA sees that return at its full gain (about
* 1.8 for X1 and 3.7 for X2 in phase at 10 kHz), so the broken loop would start at
* 180 degrees. 1 mF leaves the operating point alone and puts 16 mOhm or less on each
* node from 10 kHz up, which keeps every one of these outer loops below 0.3 % gain, so
* only the DDA, the follower and the sense input remain in the sweep.
Chold_bp bp 0 1m
Chold_lp lp 0 1m
Chold_vr vr 0 1m
Chold_vr1 vr1 0 1m

.control
set num_threads=1
save notch notch_sense x2 x2_sense i(Vprobe1) i(Vprobe2) lp vr

* series voltage, then shunt current, at the X1 sense input
alter @Vprobe1[acmag] = 1
ac dec 100 10k 1g
wrdata probe_x1_v.txt v(notch) v(notch_sense)
alter @Vprobe1[acmag] = 0
alter @Iprobe1[acmag] = 1
ac dec 100 10k 1g
wrdata probe_x1_i.txt i(Vprobe1)
alter @Iprobe1[acmag] = 0

* the same at X2
alter @Vprobe2[acmag] = 1
ac dec 100 10k 1g
wrdata probe_x2_v.txt v(x2) v(x2_sense)
alter @Vprobe2[acmag] = 0
alter @Iprobe2[acmag] = 1
ac dec 100 10k 1g
wrdata probe_x2_i.txt i(Vprobe2)
alter @Iprobe2[acmag] = 0

* closed-loop lag of X2 behind lp at the centre, with the outer loops released
alter Chold_bp = 0
alter Chold_lp = 0
alter Chold_vr = 0
alter Chold_vr1 = 0
alter @Vsig[acmag] = 1
ac lin 1 2meg 2meg
let tracking = (v(x2) - v(vr))/v(lp)
let lag_ns = -1e9*cph(tracking)/(2*pi*2e6)
echo "lag_ns = $&lag_ns"
.endc
.end
