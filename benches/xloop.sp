* X-follower loop gain of both DVCCTAs
.include ../cells/mimbiq.spice
.param code=8 test_at=1 vdd_start=1
.include pins.sp
.include fixture.sp

Vsig sig 0 dc 0 ac 0
Xdut vin bp lp notch notch_sense x2 x2_sense vr vr ibp vcm osc_out test_en trim3 trim2 trim1 trim0 iref vdd 0 mimbiq_core

* loop breaks at the sense inputs, closed at DC
Vbreak1 notch_sense notch dc 0 ac 1
Vbreak2 x2_sense x2 dc 0 ac 0

.control
set num_threads=1
save notch notch_sense x2 x2_sense lp vr vin

* Below about 20 MHz the outer biquad loop, which nulls the X error near the
* centre, winds the phase of the broken loop through 180 degrees, so each sweep
* starts above it. The X1 loop crosses over near 30 MHz with its drawn
* folding nodes, so its sweep starts at 15 MHz, where its phase is still
* clear of that winding; the X2 sweep starts at 30 MHz.
ac dec 100 15meg 3g
let loop_gain = -v(notch)/v(notch_sense)
wrdata loop_x1.txt loop_gain

alter @Vbreak1[acmag] = 0
alter @Vbreak2[acmag] = 1
ac dec 100 30meg 3g
let loop_gain = -v(x2)/v(x2_sense)
wrdata loop_x2.txt loop_gain

* closed-loop lag of X2 behind lp at the centre
alter @Vbreak2[acmag] = 0
alter @Vsig[acmag] = 1
ac lin 1 2meg 2meg
let tracking = (v(x2) - v(vr))/v(lp)
let lag_ns = -1e9*cph(tracking)/(2*pi*2e6)
echo "lag_ns = $&lag_ns"
.endc
.end
