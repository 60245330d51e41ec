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
# ripple current that each group drives into bp and lp, held by 1 F, at 200 kHz, 2 MHz
# and the centre, with what each current makes of bp.
PATHS = float(os.environ.get("SIGNOFF_PATHS", "0")) != 0
PATH_FREQUENCIES = (200e3, 2e6)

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


def path_sweeps(frequencies, write):
    """Control lines that run one point at each frequency and append it to the same files."""
    lines = []
    for index, frequency in enumerate(frequencies):
        first = "" if index else "unset appendwrite\n"
        lines += [f"ac lin 1 {frequency:g} {frequency:g}", first + write, "set appendwrite"]
    return "\n".join(lines)


def transfers(code, pins, frequencies):
    """Supply response at bp and vcm, and the transfer of a current into bp and lp to them."""
    control = ["set num_threads=1", "save bp vcm", "op"]
    control.append(path_sweeps(frequencies, "wrdata paths_supply.txt v(bp) v(vcm)"))
    control += ["alter @vdd[acmag]=0", "alter @iinject_bp[acmag]=1"]
    control.append(path_sweeps(frequencies, "wrdata paths_from_bp.txt v(bp) v(vcm)"))
    control += ["alter @iinject_bp[acmag]=0", "alter @iinject_lp[acmag]=1"]
    control.append(path_sweeps(frequencies, "wrdata paths_from_lp.txt v(bp) v(vcm)"))
    control.append('echo "done = 1"')
    body = "Vsig sig 0 dc 0\n" + spicedeck.DUT.splitlines()[1] + "\n" + INJECTIONS
    params = {"code": code, "test_at": 1, "vdd_start": 1}
    deck = spicedeck.write_deck("paths_transfer", params, body, "\n".join(control), pins)
    spicedeck.run(deck, ["done"])
    return {
        name: read_wrdata_complex(deck.parent / f"paths_{name}.txt", ["bp", "vcm"])
        for name in ("supply", "from_bp", "from_lp")
    }


def split_currents(code, pins, frequencies):
    """Current into the held bp and lp from each supply group alone, and from all together."""
    text = spicedeck.netlist_text()
    netlist, groups = ripplepaths.split_supply(text, drawn_groups(text))
    write = "wrdata paths/{}.txt vhold_bp#branch vhold_lp#branch"
    control = ["set num_threads=1", "save vhold_bp#branch vhold_lp#branch", "op"]
    control += [path_sweeps(frequencies, write.format("all")), "alter @vdd[acmag]=0"]
    for group in groups:
        source = ripplepaths.source_name(group)
        control += [f"alter @{source}[acmag]=1", path_sweeps(frequencies, write.format(group))]
        control.append(f"alter @{source}[acmag]=0")
    control.append('echo "done = 1"')
    body = "Vsig sig 0 dc 0\n" + spicedeck.DUT.splitlines()[1] + "\n" + HOLDS
    body += ripplepaths.sources(groups)
    params = {"code": code, "test_at": 1, "vdd_start": 1}
    deck = spicedeck.write_deck("paths_split", params, body, "\n".join(control), pins, netlist=netlist)
    (deck.parent / "paths").mkdir(exist_ok=True)
    spicedeck.run(deck, ["done"])
    currents = {
        name: read_wrdata_complex(deck.parent / "paths" / f"{name}.txt", ["bp", "lp"]) for name in ["all", *groups]
    }
    return groups, currents


def print_paths(code, pins, centre_hz):
    """Print each group's ripple current into bp and lp at 2 MHz and what it makes of bp."""
    frequencies = sorted({*PATH_FREQUENCIES, centre_hz})
    transfer = transfers(code, pins, frequencies)
    groups, currents = split_currents(code, pins, frequencies)
    low, high, centre = (frequencies.index(frequency) for frequency in (*PATH_FREQUENCIES, centre_hz))

    def at_bp(name, index):
        return (transfer["from_bp"]["bp"][index] * currents[name]["bp"][index]
                + transfer["from_lp"]["bp"][index] * currents[name]["lp"][index])

    def polar(value, scale):
        return f"{scale * abs(value):9.3f} {numpy.degrees(numpy.angle(value)):7.1f}"

    for index, label in ((high, "2 MHz"), (centre, f"the centre, {centre_hz / 1e6:.4f} MHz")):
        print(f"transfer to bp at {label}: from bp {polar(transfer['from_bp']['bp'][index], 1)} Ohm deg, "
              f"from lp {polar(transfer['from_lp']['bp'][index], 1)} Ohm deg")
    print("group                       bp 200k uA  bp 2M re uA  bp 2M im uA  lp 2M re uA  lp 2M im uA"
          "   bp 2M mV     deg bp centre mV  deg")

    def row(name, bp, lp, share, at_centre):
        print(f"{name:27s} {1e6 * abs(bp[low]):11.3f} {1e6 * bp[high].real:12.3f} {1e6 * bp[high].imag:12.3f} "
              f"{1e6 * lp[high].real:12.3f} {1e6 * lp[high].imag:12.3f} "
              f"{polar(share, 1000)} {polar(at_centre, 1000)}")

    # list the groups that move bp by 0.5 mV or more at 2 MHz or the centre, and the rest together
    rows = sorted(groups, key=lambda name: -abs(at_bp(name, high)))
    shown = [name for name in rows if max(abs(at_bp(name, high)), abs(at_bp(name, centre))) >= 0.5e-3]
    rest = [name for name in rows if name not in shown]
    for name in ["all", *shown]:
        row(name, currents[name]["bp"], currents[name]["lp"], at_bp(name, high), at_bp(name, centre))
    if rest:
        row(f"{len(rest)} others", sum(currents[name]["bp"] for name in rest),
            sum(currents[name]["lp"] for name in rest), sum(at_bp(name, high) for name in rest),
            sum(at_bp(name, centre) for name in rest))

    # check the split against the supply run
    for index, label in ((high, "2 MHz"), (centre, "the centre")):
        summed = sum(at_bp(name, index) for name in groups)
        direct = transfer["supply"]["bp"][index]
        if abs(summed - direct) > 0.01 * abs(direct):
            raise spicedeck.BenchError(
                f"the groups add up to {abs(summed):.4g} V at {label} against {abs(direct):.4g} V run direct"
            )
        print(f"bp at {label}: sum of groups {polar(summed, 1000)} mV deg, "
              f"held together {polar(at_bp('all', index), 1000)}, direct {polar(direct, 1000)}, "
              f"vcm pin {polar(transfer['supply']['vcm'][index], 1000)}")


def bench():
    code = int(float(os.environ.get("SIGNOFF_CODE", 8)))
    pins = supply_pins()
    deck = spicedeck.write_deck("psrr", {"code": code, "test_at": 1, "vdd_start": 1}, spicedeck.DUT, CONTROL, pins)
    spicedeck.run(deck, ["done"])
    figures = supply_rejection(
        deck.parent / "psrr_signal.txt", deck.parent / "psrr_supply.txt", LOW_HZ, START_HZ, STOP_HZ
    )
    print(f"centre_mhz = {figures['centre_hz'] / 1e6:.5g}")
    print(f"psrr_centre_db = {figures['psrr_centre_db']:.4g}")
    print(f"psrr_100k_db = {figures['psrr_low_db']:.4g}")
    print(f"psrr_worst_db = {figures['psrr_worst_db']:.4g}")
    print(f"psrr_worst_mhz = {figures['psrr_worst_hz'] / 1e6:.5g}")
    print(f"bp_vdd_centre_db = {figures['bp_vdd_centre_db']:.4g}")
    print(f"bp_vdd_worst_db = {figures['bp_vdd_worst_db']:.4g}")
    print(f"bp_vdd_worst_mhz = {figures['bp_vdd_worst_hz'] / 1e6:.5g}")
    if PATHS:
        print_paths(code, pins, figures["centre_hz"])


spicedeck.main(bench)
