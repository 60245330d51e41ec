"""Resistor-return buffers: loop gains, and vr's DC return current and DC capability"""

import sys

import numpy

import spicedeck

sys.path.insert(0, str(spicedeck.ROOT))
from mimbiq_meas import phase_margin_deg, read_wrdata, read_wrdata_complex, unity_gain_frequency  # noqa: E402

SWEEP_A = 1e-3
# Every point of a DC sweep of this filter falls back to gmin stepping (about 2.6 s a
# point at tt), so the sweep runs at COARSE_A and is run again at FINE_A only across
# the two points on each side where vr first moves SHIFT_V.
COARSE_A = 100e-6
FINE_A = 10e-6
SAME_A = 1e-9
SHIFT_V = 0.010
BODY = (
    "Vsig sig 0 dc 0 ac 0\n"
    "Xdut vin bp lp notch notch x2 x2 vr vr_sense vr1 vr1_sense ibp vcm osc_out test_en trim3 trim2 trim1 trim0 iref vdd 0 mimbiq_core\n"
    "* loop breaks at the feedback inputs, closed at DC\n"
    "Vbreak vr_sense vr dc 0 ac 1\n"
    "Vbreak1 vr1_sense vr1 dc 0 ac 0\n"
    "* test current into vr\n"
    "Itest 0 vr dc 0\n"
)
CONTROL = """set num_threads=1
save vr vr_sense vr1 vr1_sense {saves}
op
let vr_return = {total}
let vr_return_ua = 1e6*vr_return
echo "vr_return_ua = $&vr_return_ua"

ac dec 50 1k 2g
let loop_gain = -v(vr)/v(vr_sense)
wrdata loop_vr.txt loop_gain
alter @Vbreak[acmag] = 0
alter @Vbreak1[acmag] = 1
ac dec 50 1k 2g
let loop_gain = -v(vr1)/v(vr1_sense)
wrdata loop_vr1.txt loop_gain

dc Itest -{sweep} {sweep} {step}
let vr_return = {total}
wrdata vr_dc.txt v(vr) vr_return
echo "done = 1"
"""
REFINE = """dc Itest {low} {high} {step}
let vr_return = {total}
wrdata vr_dc_{side}.txt v(vr) vr_return
"""


def first_shift(injected, vr):
    """Index pairs (inside, beyond) where vr first moves SHIFT_V from its rest value, each way."""
    rest = float(numpy.interp(0.0, injected, vr))
    shift = vr - rest
    pairs = {}
    for name, side, sign in (("sink", injected > 0, 1.0), ("source", injected < 0, -1.0)):
        beyond = numpy.nonzero(side & (sign * shift >= SHIFT_V))[0]
        if beyond.size == 0:
            pairs[name] = None
            continue
        index = beyond[0] if sign > 0 else beyond[-1]
        pairs[name] = (index - 1 if sign > 0 else index + 1, index, sign, shift)
    return pairs


def capability(injected, vr, returned):
    """Buffer current at which vr has moved SHIFT_V, each way, from its value with no test current."""
    limits = {}
    for name, pair in first_shift(injected, vr).items():
        if pair is None:
            limits[name] = None
            continue
        inside, index, sign, shift = pair
        # interpolate the buffer current to the point where the shift reaches SHIFT_V
        span = shift[index] - shift[inside]
        share = (sign * SHIFT_V - shift[inside]) / span if span != 0 else 1.0
        buffer = injected + returned
        limits[name] = sign * (buffer[inside] + share * (buffer[index] - buffer[inside]))
    return limits


def refine(sweep, params, saves, total):
    """Sweep again at FINE_A between the coarse points that bracket each first shift."""
    pairs = {name: pair for name, pair in first_shift(sweep["x"], sweep["vr"]).items() if pair is not None}
    if not pairs:
        return sweep
    lines = ["set num_threads=1", f"save vr {saves}"]
    for name, (inside, index, _, _) in pairs.items():
        low, high = sorted((sweep["x"][inside], sweep["x"][index]))
        lines.append(REFINE.format(low=f"{low:.6g}", high=f"{high:.6g}", step=FINE_A, total=total, side=name))
    lines.append('echo "done = 1"')
    deck = spicedeck.write_deck("vrloop_fine", params, BODY, "\n".join(lines))
    spicedeck.run(deck, ["done"])
    parts = [sweep] + [read_wrdata(deck.parent / f"vr_dc_{name}.txt", ["vr", "returned"]) for name in pairs]
    injected = numpy.concatenate([part["x"] for part in parts])
    order = numpy.argsort(injected, kind="stable")
    merged = {key: numpy.concatenate([part[key] for part in parts])[order] for key in ("x", "vr", "returned")}
    # the bracketing points appear in both sweeps: keep one of each
    keep = numpy.concatenate(([True], numpy.diff(merged["x"]) > SAME_A))
    return {key: value[keep] for key, value in merged.items()}


def bench():
    currents = spicedeck.resistor_currents(spicedeck.netlist_text(), "xdut", "mimbiq_core", "vr")
    if not currents:
        raise spicedeck.BenchError("no resistor returns to vr in the netlist")
    saves = " ".join(term.lstrip("-") for term in currents)
    total = " + ".join(currents).replace("+ -", "- ")
    params = {"code": 8, "test_at": 1, "vdd_start": 1}
    control = CONTROL.format(saves=saves, total=total, sweep=SWEEP_A, step=COARSE_A)
    deck = spicedeck.write_deck("vrloop", params, BODY, control)
    figures = spicedeck.run(deck, ["vr_return_ua", "done"])
    returned = figures["vr_return_ua"]
    print(f"vr_return_ua = {returned:.3f}")

    # loop margins of both buffers
    margins = []
    for name in ("vr", "vr1"):
        data = read_wrdata_complex(deck.parent / f"loop_{name}.txt", ["loop_gain"])
        margin = phase_margin_deg(data["x"], data["loop_gain"])
        print(f"{name}_crossover_mhz = {unity_gain_frequency(data['x'], data['loop_gain']) / 1e6:.3f}")
        print(f"{name}_phase_margin_deg = {margin:.3f}")
        margins.append(margin)
    print(f"phase_margin_deg = {min(margins):.3f}")

    # DC capability each way, against the return current
    sweep = refine(read_wrdata(deck.parent / "vr_dc.txt", ["vr", "returned"]), params, saves, total)
    print(f"vr_sweep_points = {sweep['x'].size}")
    limits = capability(sweep["x"], sweep["vr"], sweep["returned"])
    for name, value in limits.items():
        if value is None:
            print(f"vr_{name}_ua: beyond the {1e6 * SWEEP_A:.0f} uA sweep", file=sys.stderr)
            limits[name] = value = SWEEP_A
        print(f"vr_{name}_capability_ua = {1e6 * value:.2f}")
    worst = min(limits.values())
    print(f"vr_capability_ratio = {worst / max(abs(returned) * 1e-6, 1e-9):.2f}")


spicedeck.main(bench)
