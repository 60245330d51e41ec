"""Band-pass distortion bench"""

import sys

import numpy

import spicedeck
import trimsearch

sys.path.insert(0, str(spicedeck.ROOT))
from mimbiq_meas import read_wrdata, thd_pct  # noqa: E402

FREQUENCY_HZ = 2.00e6
OUTPUT_AMPLITUDE = 0.100
STOP = 14e-6
WINDOW_PERIODS = 12


def bench():
    _, _, code, _ = trimsearch.search()
    print(f"code = {code}")
    params = {"code": code, "test_at": 1, "vdd_start": 1, "amplitude": 0.1}

    # set the input for 200 mVpp at bp from the small-signal gain
    gain_control = f"""set num_threads=1
save vin bp
ac lin 1 {FREQUENCY_HZ} {FREQUENCY_HZ}
let gain = abs(v(bp)/v(vin))
echo "gain = $&gain"
"""
    deck = spicedeck.write_deck("thd_gain", params, trimsearch.DUT, gain_control)
    gain = spicedeck.run(deck, ["gain"])["gain"]
    params["amplitude"] = OUTPUT_AMPLITUDE / gain
    print(f"input_amplitude_mv = {1000 * params['amplitude']:.3f}")

    # run the sine and keep bp with the X2 node and its follower gate
    body = (
        f"Vsig sig 0 dc 0 sin(0 {{amplitude}} {FREQUENCY_HZ})\n"
        "Xdut vin bp lp notch ibp vcm osc_out test_en trim3 trim2 trim1 trim0 iref vdd 0 mimbiq\n"
    )
    control = f"""set num_threads=1
save bp vdd xdut.x2 xdut.xcore.xstage2.xcore.gf
tran 1n {STOP} 0 2n
wrdata thd_wave.txt v(bp) v(vdd) v(xdut.x2) v(xdut.xcore.xstage2.xcore.gf)
echo "done = 1"
"""
    deck = spicedeck.write_deck("thd", params, body, control)
    spicedeck.run(deck, ["done"])
    wave = read_wrdata(deck.parent / "thd_wave.txt", ["bp", "vdd", "x2", "gate2"])
    start = STOP - WINDOW_PERIODS / FREQUENCY_HZ
    window = wave["x"] >= start
    swing = numpy.ptp(wave["bp"][window])
    print(f"bp_swing_mvpp = {1000 * swing:.2f}")

    # report the X2 headroom at full scale: the follower gate above the DDA floor
    # and the follower's bias source below vdd
    x2 = wave["x2"][window]
    print(f"x2_low_v = {numpy.min(x2):.4f}")
    print(f"x2_high_v = {numpy.max(x2):.4f}")
    print(f"x2_gate_low_v = {numpy.min(wave['gate2'][window]):.4f}")
    print(f"x2_source_headroom_v = {numpy.min(wave['vdd'][window] - x2):.4f}")
    value = thd_pct(wave["x"], wave["bp"], FREQUENCY_HZ, harmonics=9, periods=WINDOW_PERIODS)
    print(f"thd_pct = {value:.4f}")


spicedeck.main(bench)
