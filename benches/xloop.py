"""X-follower loops of both DVCCTAs, on the loop itself"""

import os
import sys
from pathlib import Path

import gatebreak
import loop_post
import spicedeck

sys.path.insert(0, str(spicedeck.ROOT))
from mimbiq_meas import largest_passing, worst  # noqa: E402

STAGE1 = "xdut.xstage1"
MARGIN_DEG = 45.0
AGREE_DEG = 1.0
NOTCH_LOADS_F = [0.1e-12, 0.2e-12, 0.5e-12, 1e-12, 2e-12, 5e-12, 10e-12]
SWEEP = "ac dec 100 10k 1g"

BODY = """Vsig sig 0 dc 0 ac 0
Xdut vin bp lp notch notch_sense x2 x2_sense vr vr vr1 vr1 ibp vcm osc_out test_en trim3 trim2 trim1 trim0 iref vdd 0 mimbiq_core

* Tian probes at the sense inputs, closed at DC
Vprobe1 notch_sense notch dc 0 ac 0
Iprobe1 0 notch dc 0 ac 0
Vprobe2 x2_sense x2 dc 0 ac 0
Iprobe2 0 x2 dc 0 ac 0

* hold bp, lp, vr and vr1 for the sense-input probes
* Each follower's current reaches C1 or C2 through its Z copy, and bp and lp return to
* the DDAs' Y inputs (the biquad). x also returns through R1 to vr1 or through R2 to vr,
* the DDAs' ref inputs, and with the sense broken the DDA sees that return at its full
* gain, so the broken loop would start near 180 degrees. 1 mF leaves the operating point
* alone and puts 16 mOhm or less on each node from 10 kHz up, which keeps every one of
* these outer loops below 0.3 % gain, so only the DDA, the follower and the sense input
* remain in the sweep.
Chold_bp bp 0 1m
Chold_lp lp 0 1m
Chold_vr vr 0 1m
Chold_vr1 vr1 0 1m
"""

PROBE = """alter @{source}[acmag] = 1
{sweep}
wrdata probe_{name}_v.txt v({driving}) v({driven})
alter @{source}[acmag] = 0
alter @{shunt}[acmag] = 1
{sweep}
wrdata probe_{name}_i.txt i({source})
alter @{shunt}[acmag] = 0
"""

LAG = """* closed-loop lag of X2 behind lp at the centre, with the outer loops released
alter Chold_bp = 0
alter Chold_lp = 0
alter Chold_vr = 0
alter Cnotch = 100f
alter @Vsig[acmag] = 1
ac lin 1 2meg 2meg
let tracking = (v(x2) - v(vr))/v(lp)
let lag_ns = -1e9*cph(tracking)/(2*pi*2e6)
echo "lag_ns = $&lag_ns"
"""


def probe(name, source, shunt, driving, driven):
    return PROBE.format(name=name, source=source, shunt=shunt, driving=driving, driven=driven, sweep=SWEEP)


def control(driving, driven, source, shunt):
    """Sense-input probes with every return held, then X1 at its follower gate with vr1 free."""
    lines = [
        "set num_threads=1",
        f"save notch notch_sense x2 x2_sense i(Vprobe1) i(Vprobe2) lp vr {driving} {driven} i({source})",
        probe("x1", "Vprobe1", "Iprobe1", "notch", "notch_sense"),
        probe("x2", "Vprobe2", "Iprobe2", "x2", "x2_sense"),
        "* X1 at its follower gate with the returns still held, which must read as at the sense input",
        probe("x1g", source, shunt, driving, driven),
        "* X1 at its follower gate with vr1 free, for each load on notch",
        "* vr1 is R1's return and DVCCTA1's ref input, and its buffer holds it only to a",
        "* few MHz, so near the crossover the return through R1 belongs to the X1 loop.",
        "alter Chold_vr1 = 0",
    ]
    for index, load in enumerate(NOTCH_LOADS_F):
        lines.append(f"alter Cnotch = {load:g}")
        lines.append(probe(f"x1f_{index}", source, shunt, driving, driven))
    lines.append(LAG)
    return "\n".join(lines)


def bench():
    text, driving, driven, source, shunt = gatebreak.break_follower_gate(spicedeck.netlist_text())
    driving, driven = f"{STAGE1}.{driving}", f"{STAGE1}.{driven}"
    source, shunt = f"v.{STAGE1}.{source}", f"i.{STAGE1}.{shunt}"
    deck = spicedeck.write_deck("xloop", {"code": 8, "test_at": 1, "vdd_start": 1}, BODY,
                                control(driving, driven, source, shunt), netlist=text)
    figures = spicedeck.run(deck, ["lag_ns"])
    print(f"lag_ns = {figures['lag_ns']:.4f}")
    folder = Path(os.environ["SIGNOFF_DIR"])

    # the sense-input loops with the returns held
    phase_margins, gain_margins = {}, {}
    for name in ("x1", "x2"):
        phase_margins[name], gain_margins[name] = loop_post.probe_margins(folder, name)

    # the same X1 loop broken at its follower gate must agree with the sense-input break
    gate_margin, _ = loop_post.probe_margins(folder, "x1g")
    if abs(gate_margin - phase_margins["x1"]) > AGREE_DEG:
        raise spicedeck.BenchError(
            f"X1 broken at its follower gate reads {gate_margin:.2f} degrees against "
            f"{phase_margins['x1']:.2f} at its sense input, with the same returns held"
        )

    # X1 at its follower gate, with vr1 free, for each load on notch
    free = []
    for index, load in enumerate(NOTCH_LOADS_F):
        free.append(loop_post.probe_margins(folder, f"x1f_{index}", f"x1f_{round(load * 1e15)}f"))
    phase_margins["x1f"], gain_margins["x1f"] = free[0]
    print(f"x1f_phase_margin_deg = {free[0][0]:.3f}")
    print(f"x1f_gain_margin_db = {free[0][1]:.3f}")
    limit, bounded = largest_passing(NOTCH_LOADS_F, [margin for margin, _ in free], MARGIN_DEG)
    if limit is None:
        print(f"no load on notch keeps {MARGIN_DEG:g} degrees at its follower gate", file=sys.stderr)
    else:
        print(f"x1f_notch_load_limit_pf = {limit * 1e12:.3f}")
        print(f"x1f_notch_load_limit_bounded = {int(bounded)}")

    print(f"phase_margin_deg = {worst(phase_margins, 'min')[1]:.3f}")
    print(f"gain_margin_db = {worst(gain_margins, 'min')[1]:.3f}")


spicedeck.main(bench)
