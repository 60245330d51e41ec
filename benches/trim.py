"""Trim bench"""

import sys

import spicedeck
import trimsearch

sys.path.insert(0, str(spicedeck.ROOT))
from mimbiq_meas import largest_step_pct  # noqa: E402


def bench():
    centres, errors, code, error = trimsearch.search()
    print(f"code = {code}")
    print(f"best_f0_mhz = {centres[code] / 1e6:.5f}")
    print(f"error_pct = {abs(error):.4f}")
    print(f"mid_error_pct = {errors[8]:.4f}")
    print(f"largest_step_pct = {largest_step_pct({code: centres[code] for code in errors}):.4f}")
    print(f"spare_codes_below = {code}")
    print(f"spare_codes_above = {15 - code}")


spicedeck.main(bench)
