* Mimbiq test-mode oscillation
.include ../cells/mimbiq.spice
.param code=8 test_at=1u vdd_start=1
.include pins.sp
.include fixture.sp

Vsig sig 0 dc 0 ac 1
Xdut vin bp lp notch ibp vcm osc_out test_en trim3 trim2 trim1 trim0 iref vdd 0 mimbiq

.control
set num_threads=1
save vin bp lp osc_out vcm

* band-pass centre in filter mode
ac lin 6001 1meg 4meg
let hbp = abs(v(bp)/v(vin))
meas ac peak max hbp
let slope = deriv(hbp)
meas ac f0 when slope=0 fall=1
let bp_centre_mhz = f0/1e6
echo "bp_centre_mhz = $&bp_centre_mhz"

* enable test mode at 1 us and keep the waveforms
tran 2n 30u 0 4n
wrdata osc_wave.txt v(bp) v(lp) v(osc_out) v(vcm)
.endc
.end
