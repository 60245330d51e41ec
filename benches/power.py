"""Supply current bench"""

import sys

import numpy

import spicedeck
import trimsearch

sys.path.insert(0, str(spicedeck.ROOT))
from mimbiq_meas import drift_pct, read_wrdata  # noqa: E402

# The core's vcm filter has a time constant near 225 us at tt and starts from 0 V
# with the supply ramp, so the run covers ten of them before anything is read.
STOP = 2.4e-3
AVERAGE = 1e-6
DRIFT_SPAN = 10e-6

CONTROL = f"""set num_threads=1
save vdd#branch vcm xdut.xcore.vcmf xdut.vr bp lp
tran 100n {STOP} 0 1u
wrdata power_wave.txt -i(Vdd) v(vcm) v(xdut.xcore.vcmf) v(xdut.vr) v(bp) v(lp)
echo "done = 1"
"""


def average(time, value, stop):
    """Mean of value over the AVERAGE span that ends at stop."""
    grid = numpy.linspace(stop - AVERAGE, stop, 201)
    return float(numpy.mean(numpy.interp(grid, time, value)))


def bench():
    _, _, code, _ = trimsearch.search()
    print(f"code = {code}")
    deck = spicedeck.write_deck(
        "power", {"code": code, "test_at": 1, "vdd_start": 0}, spicedeck.DUT, CONTROL
    )
    spicedeck.run(deck, ["done"])
    wave = read_wrdata(deck.parent / "power_wave.txt", ["supply", "vcm", "vcmf", "vr", "bp", "lp"])
    time = wave["x"]

    # smooth over 1 us before reading the drift, so step noise does not count
    ends = numpy.linspace(STOP - DRIFT_SPAN, STOP, 11)
    smoothed = numpy.array([average(time, wave["supply"], stop) for stop in ends])
    print(f"supply_ma = {1000 * smoothed[-1]:.4f}")
    print(f"supply_drift_pct = {drift_pct(ends, smoothed, DRIFT_SPAN):.4f}")
    for node in ("vcm", "vcmf", "vr", "bp", "lp"):
        change = abs(average(time, wave[node], STOP) - average(time, wave[node], STOP - DRIFT_SPAN))
        print(f"{node}_drift_uv = {1e6 * change:.2f}")


spicedeck.main(bench)
