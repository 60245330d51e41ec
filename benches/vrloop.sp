* Resistor-return buffer loop gain
.include ../cells/mimbiq.spice
.param code=8 test_at=1 vdd_start=1
.include fixture.sp

Vsig sig 0 dc 0 ac 0
Xdut vin bp lp notch notch x2 x2 vr vr_sense ibp vcm osc_out test_en trim3 trim2 trim1 trim0 iref vdd 0 mimbiq_core

* loop break at the feedback input, closed at DC
Vbreak vr_sense vr dc 0 ac 1

.control
set num_threads=1
save vr vr_sense
ac dec 50 1k 2g
let loop_gain = -v(vr)/v(vr_sense)
wrdata loop_vr.txt loop_gain
.endc
.end
