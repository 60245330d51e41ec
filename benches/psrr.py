"""Supply rejection at bp"""

import os
import re
import sys

import numpy

import ripplepaths
import spicedeck

sys.path.insert(0, str(spicedeck.ROOT))
from mimbiq_meas import read_wrdata_complex, supply_rejection  # noqa: E402

LOW_HZ = 100e3
START_HZ = 10e3
STOP_HZ = 20e6
SWEEP = f"ac dec 400 {START_HZ:g} {STOP_HZ:g}"

# With paths = 1 the bench also splits the supply element by element and prints the
# ripple current that each group drives into bp and lp, held by 1 F, at these frequencies.
PATHS = float(os.environ.get("SIGNOFF_PATHS", "0")) != 0
PATH_FREQUENCIES = (200e3, 2e6)
PATH_SWEEP = f"ac dec 1 {PATH_FREQUENCIES[0]:g} {PATH_FREQUENCIES[1]:g}"

CONTROL = f"""set num_threads=1
save vin bp vcm vdd
op

* band-pass response, supply quiet
alter @vdd[acmag]=0
{SWEEP}
wrdata psrr_signal.txt v(bp)/v(vin)

* supply response, input quiet
alter @vsig[acmag]=0
alter @vdd[acmag]=1
{SWEEP}
wrdata psrr_supply.txt (v(bp)-v(vcm))/v(vdd) v(bp)/v(vdd)
echo "done = 1"
"""
HOLDS = """* hold bp and lp at their operating point
Vhold_bp bp bp_held dc 0
Chold_bp bp_held 0 1
Vhold_lp lp lp_held dc 0
Chold_lp lp_held 0 1
"""
INJECTIONS = """* current into bp and lp, for their transfer to bp and vcm
Iinject_bp 0 bp dc 0 ac 0
Iinject_lp 0 lp dc 0 ac 0
"""


def supply_pins():
    """The bench pins with 1 V of AC on the supply."""
    text, count = re.subn(r"^(Vdd\s+vdd\s+0)\s", r"\1 ac 1 ", spicedeck.pins(), flags=re.M | re.I)
    if count != 1:
        raise spicedeck.BenchError(f"found {count} supply sources in pins.sp, expected one")
    return text + "\n" + (spicedeck.ROOT / "benches" / "fixture.sp").read_text()


def drawn_groups(text):
    """{cell: {extracted instance: group}} for the drawn stage1."""
    groups = {}
    for path, schematic in spicedeck.schematic_names(text, "xdut", "mimbiq").items():
        cell_path, instance = path.rsplit(".", 1)
        if not cell_path.endswith(".xstage1"):
            raise spicedeck.BenchError(f"no path group for the drawn device {path}")
        inner = schematic[len(cell_path) + 1 :]
        if inner.startswith("dummy_"):
            group = "stage1.dummies"
        elif inner.startswith("xcore."):
            group = "dvccta1." + ripplepaths.ARRAY_UNIT.sub("", inner.split(".")[1])
        else:
            group = "stage1." + ripplepaths.ARRAY_UNIT.sub("", inner.split(".")[0])
        groups.setdefault("stage1", {})[instance] = group
    return groups


def transfers(code, pins):
    """Supply response at bp and vcm, and the transfer of a current into bp and lp, at the path frequencies."""
    control = f"""set num_threads=1
save bp vcm
op
{PATH_SWEEP}
wrdata paths_supply.txt v(bp) v(vcm)
alter @vdd[acmag]=0
alter @iinject_bp[acmag]=1
{PATH_SWEEP}
wrdata paths_from_bp.txt v(bp) v(vcm)
alter @iinject_bp[acmag]=0
alter @iinject_lp[acmag]=1
{PATH_SWEEP}
wrdata paths_from_lp.txt v(bp) v(vcm)
echo "done = 1"
"""
    body = "Vsig sig 0 dc 0\n" + spicedeck.DUT.splitlines()[1] + "\n" + INJECTIONS
    deck = spicedeck.write_deck("paths_transfer", {"code": code, "test_at": 1, "vdd_start": 1}, body, control, pins)
    spicedeck.run(deck, ["done"])
    read = {name: read_wrdata_complex(deck.parent / f"paths_{name}.txt", ["bp", "vcm"]) for name in ("supply", "from_bp", "from_lp")}
    return read


def split_currents(code, pins):
    """Current into the held bp and lp from each supply group alone, and from all together."""
    text = spicedeck.netlist_text()
    netlist, groups = ripplepaths.split_supply(text, drawn_groups(text))
    lines = ["set num_threads=1", "save vhold_bp#branch vhold_lp#branch", "op", PATH_SWEEP]
    lines.append("wrdata paths/all.txt vhold_bp#branch vhold_lp#branch")
    lines.append("alter @vdd[acmag]=0")
    for group in groups:
        source = ripplepaths.source_name(group)
        lines += [f"alter @{source}[acmag]=1", PATH_SWEEP, f"wrdata paths/{group}.txt vhold_bp#branch vhold_lp#branch", f"alter @{source}[acmag]=0"]
    lines.append('echo "done = 1"')
    body = "Vsig sig 0 dc 0\n" + spicedeck.DUT.splitlines()[1] + "\n" + HOLDS + ripplepaths.sources(groups)
    folder = spicedeck.write_deck("paths_split", {"code": code, "test_at": 1, "vdd_start": 1}, body, "\n".join(lines), pins, netlist=netlist).parent
    (folder / "paths").mkdir(exist_ok=True)
    spicedeck.run(folder / "paths_split.sp", ["done"])
    currents = {name: read_wrdata_complex(folder / "paths" / f"{name}.txt", ["bp", "lp"]) for name in ["all", *groups]}
    return groups, currents


def print_paths(code, pins):
    """Print each group's ripple current into bp and lp and its share of bp at 2 MHz."""
    transfer = transfers(code, pins)
    groups, currents = split_currents(code, pins)
    high = len(PATH_FREQUENCIES) - 1
    from_bp = transfer["from_bp"]["bp"][high]
    from_lp = transfer["from_lp"]["bp"][high]

    def at_bp(name):
        return from_bp * currents[name]["bp"][high] + from_lp * currents[name]["lp"][high]

    print(f"transfer to bp at 2 MHz: from bp {abs(from_bp):.1f} Ohm {numpy.degrees(numpy.angle(from_bp)):.1f} deg, "
          f"from lp {abs(from_lp):.1f} Ohm {numpy.degrees(numpy.angle(from_lp)):.1f} deg")
    print("group                       bp 200k uA  bp 2M re uA  bp 2M im uA  lp 2M re uA  lp 2M im uA  at bp mV  at bp deg")

    def row(name, bp, lp, share):
        print(f"{name:27s} {1e6 * abs(bp[0]):11.3f} {1e6 * bp[high].real:12.3f} {1e6 * bp[high].imag:12.3f} "
              f"{1e6 * lp[high].real:12.3f} {1e6 * lp[high].imag:12.3f} {1000 * abs(share):9.3f} "
              f"{numpy.degrees(numpy.angle(share)):10.1f}")

    # list the groups that move bp by 0.5 mV or more, and the rest together
    rows = sorted(groups, key=lambda name: -abs(at_bp(name)))
    shown = [name for name in rows if abs(at_bp(name)) >= 0.5e-3]
    rest = [name for name in rows if name not in shown]
    for name in ["all", *shown]:
        row(name, currents[name]["bp"], currents[name]["lp"], at_bp(name))
    if rest:
        row(f"{len(rest)} others", sum(currents[name]["bp"] for name in rest),
            sum(currents[name]["lp"] for name in rest), sum(at_bp(name) for name in rest))
    summed = sum(at_bp(name) for name in groups)
    direct = transfer["supply"]["bp"][high]
    print(f"bp at 2 MHz: sum of groups {1000 * abs(summed):.3f} mV, held split {1000 * abs(at_bp('all')):.3f} mV, "
          f"direct {1000 * abs(direct):.3f} mV ({20 * numpy.log10(abs(direct)):.2f} dB), "
          f"vcm {1000 * abs(transfer['supply']['vcm'][high]):.3f} mV")


def bench():
    code = int(float(os.environ.get("SIGNOFF_CODE", 8)))
    pins = supply_pins()
    deck = spicedeck.write_deck("psrr", {"code": code, "test_at": 1, "vdd_start": 1}, spicedeck.DUT, CONTROL, pins)
    spicedeck.run(deck, ["done"])
    figures = supply_rejection(deck.parent / "psrr_signal.txt", deck.parent / "psrr_supply.txt", LOW_HZ, START_HZ, STOP_HZ)
    print(f"centre_mhz = {figures['centre_hz'] / 1e6:.5g}")
    print(f"psrr_centre_db = {figures['psrr_centre_db']:.4g}")
    print(f"psrr_100k_db = {figures['psrr_low_db']:.4g}")
    print(f"psrr_worst_db = {figures['psrr_worst_db']:.4g}")
    print(f"psrr_worst_mhz = {figures['psrr_worst_hz'] / 1e6:.5g}")
    print(f"bp_vdd_centre_db = {figures['bp_vdd_centre_db']:.4g}")
    print(f"bp_vdd_worst_db = {figures['bp_vdd_worst_db']:.4g}")
    print(f"bp_vdd_worst_mhz = {figures['bp_vdd_worst_hz'] / 1e6:.5g}")
    if PATHS:
        print_paths(code, pins)


spicedeck.main(bench)
