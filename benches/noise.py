"""Band-pass output noise bench"""

import re

import spicedeck
import trimsearch

# terms of the noise budget, first match wins
DDA = r"x(m\d|mt\d|mpa|mpb2|mca|mcb|mnca|mncb|mna|mnb2|rpa|rpb)"
ZCOPY = r"x(mxb|mf|mns|rs|mcg|mzs|rzs)"

# a kit resistor adds its own instance to the path
KIT_PART = r"(\.x\w+)?"
GROUPS = [
    ("r1", r"xstage1\.xr1_"),
    ("r2", r"xstage2\.xr2_"),
    ("ota1", r"xstage1\.xcore\.xmo"),
    ("dda1", rf"xstage1\.xcore\.{DDA}{KIT_PART}$"),
    ("dda2", rf"xstage2\.xcore\.{DDA}{KIT_PART}$"),
    ("zcopy1", rf"xstage1\.xcore\.{ZCOPY}{KIT_PART}$"),
    ("zcopy2", rf"xstage2\.xcore\.{ZCOPY}{KIT_PART}$"),
    ("ota2", r"xstage2\.xcore\.xmo"),
    ("dvccta1_bias", r"xstage1\.xcore\."),
    ("dvccta2_bias", r"xstage2\.xcore\."),
    ("mode_switch", r"xmodes\.xsc"),
    ("modes", r"xmodes\."),
    ("vref", r"xvref\."),
    ("bias", r"xbias\."),
]
MOS_TOTAL = re.compile(r"^onoise_total\.m\.(\S+?)\.msky130_fd_pr__\w+\s*=\s*(\S+)$")
RESISTOR_PART = re.compile(r"^onoise_total_r\.(\S+?)\.(rbody|rhead)\s*=\s*(\S+)$")

CONTROL = """set num_threads=1
noise v(bp) Vsig dec 40 10k 20meg 1
setplot noise2
let output_uv = 1e6*onoise_total
echo "output_uv = $&output_uv"
print all
"""


def contributions(log_text):
    """Device paths and their integrated output noise power."""
    for line in log_text.splitlines():
        line = line.strip()
        match = MOS_TOTAL.match(line)
        if match:
            yield match.group(1).lower(), float(match.group(2)) ** 2
            continue
        match = RESISTOR_PART.match(line)
        if match:
            yield match.group(1).lower(), float(match.group(3)) ** 2


def bench():
    _, _, code, _ = trimsearch.search()
    print(f"code = {code}")
    deck = spicedeck.write_deck(
        "noise", {"code": code, "test_at": 1, "vdd_start": 1}, spicedeck.DUT, CONTROL
    )
    total_uv = spicedeck.run(deck, ["output_uv"])["output_uv"]
    print(f"output_uv = {total_uv:.3f}")

    # group the device contributions
    shares = {name: 0.0 for name, _ in GROUPS}
    shares["other"] = 0.0
    names = spicedeck.schematic_names(spicedeck.netlist_text(), "xdut", "mimbiq")
    for path, power in contributions(deck.with_suffix(".log").read_text()):
        path = spicedeck.renamed(path, names)
        for name, pattern in GROUPS:
            if re.search(pattern, path):
                shares[name] += power
                break
        else:
            shares["other"] += power
    total = sum(shares.values())
    if total <= 0:
        raise spicedeck.BenchError("no noise contributions found in the log")
    print(f"sum_of_devices_uv = {1e6 * total ** 0.5:.3f}")
    if shares["r1"] <= 0:
        raise spicedeck.BenchError("R1 made no noise in the log")
    for name, power in shares.items():
        print(f"term_{name} = {power / shares['r1']:.3f}")
    print(f"total_over_r1 = {total / shares['r1']:.3f}")


spicedeck.main(bench)
