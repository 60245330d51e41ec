"""Kicks at the X nodes and a step at Y1, all loops closed"""

import sys

import numpy

import spicedeck

sys.path.insert(0, str(spicedeck.ROOT))
from mimbiq_meas import (  # noqa: E402
    ac_peak,
    biquad_response,
    damping_ratio,
    decay_ratio,
    lobes,
    overshoot_pct,
    quality_factor,
    read_wrdata,
    read_wrdata_complex,
    settling_time,
    variation,
    worst,
)

KICK_A = 5e-6
KICK_HALF_S = 2e-9
KICK_EDGE_S = 0.2e-9
KICKS = {"x1": 100e-9, "x2": 600e-9}
KICK_WINDOW_S = 480e-9
KICK_RUN_S = 1.1e-6
STEP_V = 0.1
STEP_AT_S = 200e-9
STEP_RUN_S = 5.2e-6
QUIET_S = 90e-9
TAIL_S = 100e-9
STEP_TAIL_S = 500e-9
LEAD_S = 2e-9
BAND = 0.01
# X error of each loop: its X node less what the DDA makes it follow (y1 - y2 + ref)
ERRORS = {
    "x1": ("notch", "bp", "xdut.y1a", "vr1"),
    "x2": ("x2", "lp", "xdut.y1b", "vr"),
}
NODES = ["notch", "bp", "xdut.y1a", "vr1", "vr", "x2", "lp", "xdut.y1b"]

BODY = (
    "Vsig sig 0 dc 0 ac 1 pwl(0 0 {step_at} 0 {step_rise} {{step}})\n"
    "Xdut vin bp lp notch notch x2 x2 vr vr vr1 vr1 ibp vcm osc_out test_en trim3 trim2 trim1 trim0 iref vdd 0 mimbiq_core\n"
    "* kicks into the X nodes\n"
    "{kicks}"
)
CONTROL = """set num_threads=1
save vin {nodes}

* centre and Q of the closed filter, and the low-pass gain
ac lin 601 1meg 4meg
wrdata response.txt v(bp)/v(vin)
ac lin 3 10k 30k
wrdata low_pass.txt v(lp)/v(vin)

* kicks, one at a time
tran 0.05n {kick_run} 0 0.2n
wrdata kicks.txt {vectors}

* step at Y1 through the source
alterparam kick=0
alterparam step={step}
reset
tran 0.5n {step_run} 0 2n
wrdata step.txt v(vin) v(bp) v(lp)
echo "done = 1"
"""


def kick_source(name, node, at):
    """A kick that returns its own charge, +KICK_A then -KICK_A for KICK_HALF_S each.

    A net charge into the X node would reach C1 or C2 through the Z copy and set the
    biquad ringing for microseconds, which the X error follows at about 1 % of its peak.
    """
    corners = [
        (0, "0"),
        (at, "0"),
        (at + KICK_EDGE_S, "{kick}"),
        (at + KICK_HALF_S, "{kick}"),
        (at + KICK_HALF_S + KICK_EDGE_S, "{-kick}"),
        (at + 2 * KICK_HALF_S, "{-kick}"),
        (at + 2 * KICK_HALF_S + KICK_EDGE_S, "0"),
    ]
    points = " ".join(f"{time:.4g} {value}" for time, value in corners)
    return f"Ikick_{name} 0 {node} dc 0 pwl({points})\n"


def kick_figures(name, time, error):
    """Peak, decay, overshoot and settling of one X error after its kick."""
    at = KICKS[name]
    stop = at + KICK_WINDOW_S
    inside = time <= stop
    time, error = time[inside], error[inside]

    # peak against the final value, then the settling to 1 % of it
    rest = numpy.mean(error[time >= stop - TAIL_S])
    after = time >= at
    peak_index = numpy.flatnonzero(after)[numpy.argmax(numpy.abs(error[after] - rest))]
    peak = error[peak_index] - rest
    band = BAND * abs(peak)
    settle, final, residual = settling_time(time, error, at, band, TAIL_S)
    quiet = variation(time, error, at - QUIET_S, at)
    if quiet > band:
        raise spicedeck.BenchError(f"{name} error moved {quiet:g} V before its kick, more than the band")

    # successive peaks from the largest on
    found = lobes(time, error, time[peak_index], final, band)
    decay = decay_ratio(found)
    print(f"{name}_kick_before_pct = {100 * quiet / abs(peak):.4f}")
    print(f"{name}_kick_peak_mv = {1e3 * peak:.4f}")
    print(f"{name}_kick_lobes = {len(found)}")
    print(f"{name}_kick_decay = {decay:.4f}")
    print(f"{name}_kick_damping = {damping_ratio(decay):.4f}")
    print(f"{name}_kick_overshoot_pct = {overshoot_pct(time, error, time[peak_index], error[peak_index], final):.3f}")
    print(f"{name}_kick_settle_ns = {1e9 * settle:.3f}")
    print(f"{name}_kick_residual_pct = {100 * residual / abs(peak):.4f}")
    return settle


def step_figures(time, value, start, initial):
    """Peak, decay, damping, settling to 1 % of the step and residual of one band-pass record."""
    band = BAND * STEP_V
    settle, final, residual = settling_time(time, value, start, band, STEP_TAIL_S)
    after = numpy.flatnonzero(time >= start)
    peak_index = after[numpy.argmax(numpy.abs(value[after] - final))]
    decay = decay_ratio(lobes(time, value, time[peak_index], final, band))
    return {
        "peak_mv": 1e3 * (value[peak_index] - initial),
        "decay": decay,
        "damping": damping_ratio(decay),
        "settle_ns": 1e9 * settle,
        "residual_pct": 100 * residual / STEP_V,
        "final_mv": 1e3 * (final - initial),
    }


def bench():
    kicks = "".join(kick_source(name, ERRORS[name][0], at) for name, at in KICKS.items())
    body = BODY.format(step_at=f"{STEP_AT_S:.4g}", step_rise=f"{STEP_AT_S + 1e-9:.4g}", kicks=kicks)
    vectors = " ".join(f"v({node})" for node in NODES)
    control = CONTROL.format(
        nodes=" ".join(NODES), vectors=vectors, kick_run=KICK_RUN_S, step=STEP_V, step_run=STEP_RUN_S
    )
    params = {"code": 8, "test_at": 1, "vdd_start": 1, "kick": KICK_A, "step": 0}
    deck = spicedeck.write_deck("xstep", params, body, control)
    spicedeck.run(deck, ["done"])
    folder = deck.parent

    # measured centre and Q, the ideal response's parameters
    response = read_wrdata_complex(folder / "response.txt", ["gain"])
    centre, peak_gain = ac_peak(response["x"], response["gain"])
    q = quality_factor(response["x"], response["gain"])
    at_peak = response["gain"][numpy.argmax(numpy.abs(response["gain"]))]
    band_pass_gain = numpy.sign(at_peak.real) * peak_gain
    low_pass_gain = read_wrdata_complex(folder / "low_pass.txt", ["gain"])["gain"][0].real
    print(f"centre_mhz = {centre / 1e6:.4f}")
    print(f"q = {q:.4f}")
    print(f"lp_gain = {low_pass_gain:.4f}")

    # kicks
    kicks = read_wrdata(folder / "kicks.txt", NODES)
    settles = {}
    for name, (x, y1, y2, ref) in ERRORS.items():
        error = kicks[x] - (kicks[y1] - kicks[y2] + kicks[ref])
        settles[name] = kick_figures(name, kicks["x"], error)
    print(f"kick_settle_ns = {1e9 * worst(settles, 'max')[1]:.3f}")

    # step at Y1, held against the ideal biquad of the same centre and Q driven by the same vin
    step = read_wrdata(folder / "step.txt", ["vin", "bp", "lp"])
    time = step["x"]
    before = time < STEP_AT_S
    initial = {node: numpy.mean(step[node][before]) for node in ("vin", "bp", "lp")}
    quiet = max(variation(time, step[node], 0.0, STEP_AT_S) for node in ("vin", "bp", "lp"))
    print(f"y1_before_pct = {100 * quiet / STEP_V:.4f}")
    drive = step["vin"] - initial["vin"]
    ideal_bp = initial["bp"] + biquad_response(time, drive, centre, q, band_pass_gain, "band_pass")
    ideal_lp = initial["lp"] + biquad_response(time, drive, centre, q, low_pass_gain, "low_pass")
    for label, record in (("", step["bp"]), ("ideal_", ideal_bp)):
        for key, value in step_figures(time, record, STEP_AT_S, initial["bp"]).items():
            print(f"y1_{label}bp_{key} = {value:.4f}")
    after = time >= STEP_AT_S
    print(f"y1_bp_error_pct = {100 * numpy.max(numpy.abs(step['bp'] - ideal_bp)[after]) / STEP_V:.4f}")

    # lp over vin, since vin droops through the fixture's coupling capacitor and lp follows it
    lead = time >= STEP_AT_S + LEAD_S
    for label, record in (("", step["lp"]), ("ideal_", ideal_lp)):
        ratio = (record[lead] - initial["lp"]) / drive[lead]
        final = numpy.mean(ratio[time[lead] >= time[-1] - STEP_TAIL_S])
        print(f"y1_{label}lp_overshoot_pct = {overshoot_pct(time[lead], ratio, time[lead][0], 0.0, final):.3f}")
    print(f"y1_lp_error_pct = {100 * numpy.max(numpy.abs(step['lp'] - ideal_lp)[after]) / STEP_V:.4f}")


spicedeck.main(bench)
