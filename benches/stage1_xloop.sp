* X-follower loop gain of stage1 alone
.include ../cells/dvccta.spice
.include ../cells/stage1.spice
.include ../cells/bias.spice
.include ../cells/vref.spice
.param vdd=1.8 code=8 test_at=1u vdd_start=1

* supply, reference and trim code as in the filter benches (test_en is left open)
.include pins.sp

* bias and references as in the filter
Xbias iref trim3 trim2 trim1 trim0 ib1 ib2 ibx1 ibx2 ibv ibc iagc vdd 0 bias
Xvref ibv vcm vcmf vr vr vdd 0 vref
Vib2 ib2 0 0.6
Vibx2 ibx2 0 0.6
Vibc ibc 0 0.6
Viagc iagc 0 0.6

* stage1 driven and loaded from the buffered vcm pin, with stage2's loads
Rin vcm y1 1k
Xdut y1 bp x xs lp vr vcmf ibx1 ib1 vdd 0 stage1
Cbp bp 0 200f
Clp lp 0 49p
Rlp lp vcm 10k

* loop break at the sense input, closed at DC
Vbreak xs x dc 0 ac 1

.control
set num_threads=1
save x xs bp lp vr

* Below about 10 MHz the stage's own loop through C1 winds the phase of the
* broken loop, so the sweep starts above it.
ac dec 100 15meg 3g
let loop_gain = -v(x)/v(xs)
wrdata loop_x1.txt loop_gain
.endc
.end
