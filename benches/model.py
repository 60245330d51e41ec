"""Model band-pass centre against the transistors"""

import math
import os
import sys

import dvcctamodel
import spicedeck

TRIM_SWEEP = os.environ.get("SIGNOFF_TRIM_SWEEP", "0") not in ("0", "0.0")


def bench():
    codes = list(range(16)) if TRIM_SWEEP else [dvcctamodel.MID_CODE]
    mid = dvcctamodel.MID_CODE

    # read the transistor filter's centre at the mid code
    control = "set num_threads=1\nsave vin bp\n" + dvcctamodel.CENTRE.format(prefix="transistor_")
    deck = spicedeck.write_deck("model_transistor", {"code": mid, "test_at": 1, "vdd_start": 1}, spicedeck.DUT, control)
    figures = spicedeck.run(deck, ["transistor_centre_hz"])

    # fit the model to the DVCCTA blocks
    fitted = dvcctamodel.block_parameters(codes)
    for role in dvcctamodel.ROLES:
        for name, value in fitted[mid][role].items():
            print(f"{name}_{role} = {value:.6g}")

    # run the filter on the model at each code
    centres = {}
    for code in codes:
        model_deck = dvcctamodel.write_model_deck(
            f"model_code{code}", fitted[code], {"code": code, "test_at": 1, "vdd_start": 1},
            spicedeck.DUT, "set num_threads=1\nsave vin bp\n" + dvcctamodel.CENTRE.format(prefix="model_"),
        )
        centres[code] = spicedeck.run(model_deck, ["model_centre_hz"])
        print(f"model code {code:2d}: {centres[code]['model_centre_hz'] / 1e6:.4f} MHz", file=sys.stderr)
    if TRIM_SWEEP:
        for code in codes:
            print(f"model_centre_mhz_code{code} = {centres[code]['model_centre_hz'] / 1e6:.5f}")

    transistor = figures["transistor_centre_hz"]
    model = centres[mid]["model_centre_hz"]
    print(f"transistor_centre_mhz = {transistor / 1e6:.5f}")
    print(f"model_centre_mhz = {model / 1e6:.5f}")
    print(f"model_peak_db = {20 * math.log10(centres[mid]['model_peak']):.3f}")
    print(f"model_phase_at_peak_deg = {centres[mid]['model_phase_deg']:.3f}")
    print(f"model_offset_pct = {100 * (model - transistor) / transistor:.4f}")
    print(f"centre_error_pct = {100 * abs(model - transistor) / transistor:.4f}")


spicedeck.main(bench)
