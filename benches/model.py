"""Model band-pass centre against the transistors"""

import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

import dvcctamodel
import spicedeck

sys.path.insert(0, str(spicedeck.ROOT))
from mimbiq_meas import best_code, largest_step_pct, read_wrdata, thd_pct  # noqa: E402

# With sweep = 1 the bench also runs the 16-code trim sweep and THD against amplitude
# at the model's own best code. These take minutes a corner and no row reads them.
SWEEP = float(os.environ.get("SIGNOFF_SWEEP", "0")) != 0
WORKERS = 4
TARGET_HZ = 2.00e6
THD_HZ = 2.00e6
THD_STOP = 14e-6
THD_PERIODS = 12
AMPLITUDES_MVPP = [50, 100, 150, 200, 250, 300, 350, 400]


def centre_control(prefix):
    return "set num_threads=1\nsave vin bp\n" + dvcctamodel.CENTRE.format(prefix=prefix)


def model_centre(fitted, code):
    folder = Path(os.environ["SIGNOFF_DIR"]) / f"code{code}_filter"
    deck = dvcctamodel.write_model_deck(
        f"model_code{code}", fitted[code], {"code": code, "test_at": 1, "vdd_start": 1},
        spicedeck.DUT, centre_control("model_"), folder=folder,
    )
    return spicedeck.run(deck, ["model_centre_hz", "model_peak", "model_phase_deg"])


def trim_sweep(fitted, known):
    """Model centre at each code, and the code nearest 2.00 MHz, reusing the codes already run."""
    codes = [code for code in fitted if code not in known]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = dict(zip(codes, pool.map(lambda code: model_centre(fitted, code), codes)))
    results.update(known)
    errors = {}
    for code in sorted(results):
        centre = results[code]["model_centre_hz"]
        errors[code] = 100.0 * (centre - TARGET_HZ) / TARGET_HZ
        print(f"model_centre_mhz_code{code} = {centre / 1e6:.5f}")
    code, error = best_code(errors)
    step = largest_step_pct({number: result["model_centre_hz"] for number, result in results.items()})
    print(f"model_best_code = {code}")
    print(f"model_best_error_pct = {abs(error):.4f}")
    print(f"model_largest_step_pct = {step:.4f}")
    return code


def thd_sweep(fitted, code):
    """THD of bp at 2 MHz against its swing, at one code."""
    params = {"code": code, "test_at": 1, "vdd_start": 1, "amplitude": 0.01}
    body = (
        f"Vsig sig 0 dc 0 ac 1 sin(0 {{amplitude}} {THD_HZ})\n"
        "Xdut vin bp lp notch ibp vcm osc_out test_en trim3 trim2 trim1 trim0 iref vdd 0 mimbiq\n"
    )

    # set each input amplitude from the small-signal gain at 2 MHz
    deck = dvcctamodel.write_model_deck("model_thd_gain", fitted[code], params, body, spicedeck.gain_control(THD_HZ))
    gain = spicedeck.run(deck, ["gain"])["gain"]

    # run one sine for each amplitude in a single deck
    lines = ["set num_threads=1", "save bp"]
    for index, swing in enumerate(AMPLITUDES_MVPP):
        lines += [
            f"alterparam amplitude = {swing / 2000 / gain:.6g}",
            "reset",
            f"tran 1n {THD_STOP} 0 2n",
            f"wrdata model_thd{index}.txt v(bp)",
        ]
    lines.append('echo "done = 1"')
    deck = dvcctamodel.write_model_deck("model_thd", fitted[code], params, body, "\n".join(lines))
    spicedeck.run(deck, ["done"])
    for index, swing in enumerate(AMPLITUDES_MVPP):
        wave = read_wrdata(deck.parent / f"model_thd{index}.txt", ["bp"])
        window = wave["x"] >= THD_STOP - THD_PERIODS / THD_HZ
        measured = 1000 * numpy.ptp(wave["bp"][window])
        value = thd_pct(wave["x"], wave["bp"], THD_HZ, harmonics=9, periods=THD_PERIODS)
        print(f"model_swing_mvpp_{swing} = {measured:.2f}")
        print(f"model_thd_pct_{swing} = {value:.4f}")


def bench():
    mid = dvcctamodel.MID_CODE

    # read the transistor filter's centre at the mid code while the blocks run
    deck = spicedeck.write_deck(
        "model_transistor", {"code": mid, "test_at": 1, "vdd_start": 1}, spicedeck.DUT, centre_control("transistor_")
    )
    codes = list(range(16)) if SWEEP else [mid]
    with ThreadPoolExecutor(max_workers=1) as pool:
        transistor_run = pool.submit(spicedeck.run, deck, ["transistor_centre_hz"])
        fitted = dvcctamodel.block_parameters(codes, WORKERS)
        figures = transistor_run.result()
    for role in dvcctamodel.ROLES:
        for name, value in fitted[mid][role].items():
            print(f"{name}_{role} = {value:.6g}")

    # compare the model's centre with the transistors'
    model = model_centre(fitted, mid)
    transistor = figures["transistor_centre_hz"]
    centre = model["model_centre_hz"]
    print(f"transistor_centre_mhz = {transistor / 1e6:.5f}")
    print(f"transistor_peak_db = {20 * math.log10(figures['transistor_peak']):.3f}")
    print(f"transistor_phase_at_peak_deg = {figures['transistor_phase_deg']:.3f}")
    print(f"model_centre_mhz = {centre / 1e6:.5f}")
    print(f"model_peak_db = {20 * math.log10(model['model_peak']):.3f}")
    print(f"model_phase_at_peak_deg = {model['model_phase_deg']:.3f}")
    print(f"model_offset_pct = {100 * (centre - transistor) / transistor:.4f}")
    print(f"centre_error_pct = {100 * abs(centre - transistor) / transistor:.4f}")

    if SWEEP:
        code = trim_sweep(fitted, {mid: model})
        thd_sweep(fitted, code)


spicedeck.main(bench)
