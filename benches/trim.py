"""Trim bench"""

import trimsearch
import spicedeck


def bench():
    centres, errors, code, error = trimsearch.search()
    print(f"code = {code}")
    print(f"best_f0_mhz = {centres[code] / 1e6:.5f}")
    print(f"error_pct = {abs(error):.4f}")
    print(f"mid_error_pct = {errors[8]:.4f}")


spicedeck.main(bench)
