* Mimbiq band-pass, low-pass and notch response
.include ../cells/mimbiq.spice
.param code=8 test_at=1 vdd_start=1
.include fixture.sp

Vsig sig 0 dc 0 ac 1
Xdut vin bp lp notch ibp vcm osc_out test_en trim3 trim2 trim1 trim0 iref vdd 0 mimbiq

.control
set num_threads=1
save vin bp lp notch vcm
op
let bp_offset_mv = 1000*(v(bp) - v(vcm))
let lp_offset_mv = 1000*(v(lp) - v(vcm))
echo "bp_offset_mv = $&bp_offset_mv"
echo "lp_offset_mv = $&lp_offset_mv"

* centre and Q, 0.04 % steps
ac lin 4001 1meg 4meg
let hbp = abs(v(bp)/v(vin))
meas ac peak max hbp
let slope = deriv(hbp)
meas ac f0 when slope=0 fall=1
let edge = peak/sqrt(2)
meas ac flow when hbp=edge rise=1
meas ac fhigh when hbp=edge fall=1
let f0_mhz = f0/1e6
let q = f0/(fhigh - flow)
let bp_peak_db = 20*log10(peak)
echo "f0_mhz = $&f0_mhz"
echo "q = $&q"
echo "bp_peak_db = $&bp_peak_db"

* low-pass gain in the pass band
ac dec 10 1k 10k
let hlp = abs(v(lp)/v(vin))
let lp_dc_db = 20*log10(hlp[0])
echo "lp_dc_db = $&lp_dc_db"

* notch depth
ac lin 2001 1.5meg 2.7meg
let hnotch = abs(v(notch)/v(vin))
meas ac nmin min hnotch
let notch_depth_db = 20*log10(nmin)
echo "notch_depth_db = $&notch_depth_db"
.endc
.end
