"""vcm pin buffer: loop gain with its allowed load, and DC shift with its allowed current"""

import sys

import spicedeck

sys.path.insert(0, str(spicedeck.ROOT))
from mimbiq_meas import phase_margin_deg, read_wrdata, read_wrdata_complex, unity_gain_frequency  # noqa: E402

LOAD_A = 0.2e-6
LOAD_F = [0.0, 100e-12]
BODY = f"""* bias and references as in the filter, the rest of the core left out
Xbias iref trim3 trim2 trim1 trim0 ib1 ib1b0 ib1b1 ib1b2 ib1b3 ib2 ib2b0 ib2b1 ib2b2 ib2b3 ibx1 ibx2 ibv ibc iagc vdd 0 bias
Xvref ibv vcm vcm_sense vcmf vr vr vr1 vr1 vdd 0 vref
Vib1 ib1 0 0.6
Vib1b0 ib1b0 0 0.6
Vib1b1 ib1b1 0 0.6
Vib1b2 ib1b2 0 0.6
Vib1b3 ib1b3 0 0.6
Vib2 ib2 0 0.6
Vib2b0 ib2b0 0 0.6
Vib2b1 ib2b1 0 0.6
Vib2b2 ib2b2 0 0.6
Vib2b3 ib2b3 0 0.6
Vibx1 ibx1 0 0.6
Vibx2 ibx2 0 0.6
Vibc ibc 0 0.6
Viagc iagc 0 0.6

* loop break at the buffer's feedback gate, closed at DC
Vbreak vcm_sense vcm dc 0 ac 1

* allowed load: a DC current either way and a capacitance to ground
Iload vcm 0 dc 0
Cload vcm 0 {LOAD_F[-1]}
"""
CONTROL = """set num_threads=1
save vcm vcm_sense vcmf
dc Iload -{load} {load} {load}
wrdata vcm_dc.txt v(vcm) v(vcmf)
{sweeps}
echo "done = 1"
"""
SWEEP = """alter Cload = {capacitance}
ac dec 50 1 1g
let loop_gain = -v(vcm)/v(vcm_sense)
wrdata loop_vcm_{index}.txt loop_gain
"""


def bench():
    sweeps = "\n".join(SWEEP.format(capacitance=value, index=index) for index, value in enumerate(LOAD_F))
    control = CONTROL.format(load=LOAD_A, sweeps=sweeps)
    deck = spicedeck.write_deck("vcmpin", {"code": 8, "test_at": 1, "vdd_start": 1}, BODY, control,
                                bench_fixture=spicedeck.pins())
    spicedeck.run(deck, ["done"])

    # DC level against the load current
    levels = read_wrdata(deck.parent / "vcm_dc.txt", ["vcm", "vcmf"])
    if levels["x"].size != 3:
        raise spicedeck.BenchError(f"the load sweep gave {levels['x'].size} points, not 3")
    offset = levels["vcm"][1] - levels["vcmf"][1]
    shift = max(abs(levels["vcm"][0] - levels["vcm"][1]), abs(levels["vcm"][2] - levels["vcm"][1]))
    print(f"vcm_offset_mv = {1000 * offset:.3f}")
    print(f"vcm_load_shift_mv = {1000 * shift:.3f}")

    # loop margin with no load and with the largest allowed capacitance
    margins = []
    for index, value in enumerate(LOAD_F):
        data = read_wrdata_complex(deck.parent / f"loop_vcm_{index}.txt", ["loop_gain"])
        margin = phase_margin_deg(data["x"], data["loop_gain"])
        crossover = unity_gain_frequency(data["x"], data["loop_gain"])
        print(f"vcm_crossover_{round(value * 1e12)}p_mhz = {crossover / 1e6:.4f}")
        print(f"vcm_phase_margin_{round(value * 1e12)}p_deg = {margin:.3f}")
        margins.append(margin)
    print(f"vcm_phase_margin_deg = {min(margins):.3f}")


spicedeck.main(bench)
