* X-follower loop gain of stage1 alone
.include ../cells/dvccta.spice
.include ../cells/stage1.spice
.include ../cells/bias.spice
.include ../cells/vref.spice
.param vdd=1.8 code=8 test_at=1u vdd_start=1

* supply, reference and trim code as in the filter benches (test_en is left open)
.include pins.sp

* bias and references as in the filter
Xbias iref trim3 trim2 trim1 trim0 ib1 ib1b0 ib1b1 ib1b2 ib1b3 ib2 ib2b0 ib2b1 ib2b2 ib2b3 ibx1 ibx2 ibv ibc iagc vdd 0 bias
Xvref ibv vcm vcm vcmf vr vr vr1 vr1 vdd 0 vref
Vib2 ib2 0 0.6
Vib2b0 ib2b0 0 0.6
Vib2b1 ib2b1 0 0.6
Vib2b2 ib2b2 0 0.6
Vib2b3 ib2b3 0 0.6
Vibx2 ibx2 0 0.6
Vibc ibc 0 0.6
Viagc iagc 0 0.6

* stage1 driven and loaded from the buffered vcm pin, with stage2's loads
Rin vcm y1 1k
Xdut y1 bp x xs lp vr1 vcmf ibx1 ib1 ib1b0 ib1b1 ib1b2 ib1b3 vdd 0 stage1
Cbp bp 0 200f
Clp lp 0 49p
Rlp lp vcm 10k

* Tian probe at the sense input, closed at DC
Vprobe xs x dc 0 ac 0
Iprobe 0 x dc 0 ac 0

* hold bp, lp and vr1 during the sweep
* bp returns the Z copy's current to the Y1 input and vr1 returns R1's current to the
* ref input, and lp is held as in the filter's bench. 1 mF on each keeps the operating
* point and leaves only the DDA, the follower and the sense input in the sweep.
Chold_bp bp 0 1m
Chold_lp lp 0 1m
Chold_vr1 vr1 0 1m

.control
set num_threads=1
save x xs i(Vprobe) bp lp vr1

* series voltage, then shunt current
alter @Vprobe[acmag] = 1
ac dec 100 10k 1g
wrdata probe_x1_v.txt v(x) v(xs)
alter @Vprobe[acmag] = 0
alter @Iprobe[acmag] = 1
ac dec 100 10k 1g
wrdata probe_x1_i.txt i(Vprobe)
.endc
.end
