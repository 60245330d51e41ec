"""Band-pass distortion bench"""

import re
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

# X followers, Z sinks and sources, and the DDA output stages
PEAK_DEVICES = re.compile(r"\.xstage[12]\.xcore\.x(mf|mxb|mns|mcg|mzs|mpb2|mcb|mncb|mnb2)\.")


def bench():
    _, _, code, _ = trimsearch.search()
    print(f"code = {code}")
    params = {"code": code, "test_at": 1, "vdd_start": 1, "amplitude": 0.1}

    # set the input for 200 mVpp at bp from the small-signal gain
    deck = spicedeck.write_deck("thd_gain", params, spicedeck.DUT, spicedeck.gain_control(FREQUENCY_HZ))
    gain = spicedeck.run(deck, ["gain"])["gain"]
    params["amplitude"] = OUTPUT_AMPLITUDE / gain
    print(f"input_amplitude_mv = {1000 * params['amplitude']:.3f}")

    # run the sine and keep bp with the X2 node and its follower gate
    body = (
        f"Vsig sig 0 dc 0 sin(0 {{amplitude}} {FREQUENCY_HZ})\n"
        "Xdut vin bp lp notch ibp vcm osc_out test_en trim3 trim2 trim1 trim0 iref vdd 0 mimbiq\n"
    )
    text = spicedeck.netlist_text()
    names = spicedeck.schematic_names(text, "xdut", "mimbiq")
    devices = [
        device
        for device in spicedeck.mos_devices(text, "xdut", "mimbiq")
        if PEAK_DEVICES.search(spicedeck.renamed(device, names))
    ]
    if not devices:
        raise spicedeck.BenchError("no follower, Z or DDA output device found in the netlist")
    probes = [f"@{device}[{name}]" for device in devices for name in ("vds", "vdsat")]
    control = f"""set num_threads=1
save bp vdd xdut.x2 xdut.xcore.xstage2.xcore.gf {" ".join(probes)}
tran 1n {STOP} 0 2n
wrdata thd_wave.txt v(bp) v(vdd) v(xdut.x2) v(xdut.xcore.xstage2.xcore.gf)
wrdata thd_margins.txt {" ".join(probes)}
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
    # report the smallest saturation margin over the full-scale window
    columns = [f"{index}_{name}" for index in range(len(devices)) for name in ("vds", "vdsat")]
    margins_wave = read_wrdata(deck.parent / "thd_margins.txt", columns)
    inside = margins_wave["x"] >= start
    margins = {
        device: numpy.min(
            numpy.abs(margins_wave[f"{index}_vds"][inside]) - numpy.abs(margins_wave[f"{index}_vdsat"][inside])
        )
        for index, device in enumerate(devices)
    }
    device = min(margins, key=margins.get)
    print(f"peak_margin_device: {spicedeck.renamed(device, names)}", file=sys.stderr)
    print(f"peak_margin_mv = {1000 * margins[device]:.2f}")
    value = thd_pct(wave["x"], wave["bp"], FREQUENCY_HZ, harmonics=9, periods=WINDOW_PERIODS)
    print(f"thd_pct = {value:.4f}")


spicedeck.main(bench)
