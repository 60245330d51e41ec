"""Band-pass, low-pass and notch response with the quiescent margins"""

import math
import os
import re
import sys

import spicedeck

sys.path.insert(0, str(spicedeck.ROOT))
from mimbiq_meas import notch_minimum, read_wrdata_complex, saturation_margin  # noqa: E402

MIN_CURRENT_A = 0.5e-6

# With plot = 1 the bench also writes the three responses from 100 kHz to 20 MHz for the datasheet.
PLOT = float(os.environ.get("SIGNOFF_PLOT", "0")) != 0
RESPONSE = """
* responses for the datasheet
ac dec 100 100k 20meg
wrdata response.txt v(bp)/v(vin) v(lp)/v(vin) v(notch)/v(vin)
"""
OPERATING = re.compile(r"^@(\S+)\[(vds|vdsat|id)\]\s*=\s*(\S+)$")

CONTROL = """set num_threads=1
save vin bp lp notch vcm
op
let bp_offset_mv = 1000*(v(bp) - v(vcm))
let lp_offset_mv = 1000*(v(lp) - v(vcm))
echo "bp_offset_mv = $&bp_offset_mv"
echo "lp_offset_mv = $&lp_offset_mv"
{prints}

* centre, Q and the phase at the peak, 0.04 % steps
ac lin 4001 1meg 4meg
let hbp = abs(v(bp)/v(vin))
let pbp = 180/pi*cph(v(bp)/v(vin))
meas ac peak max hbp
let slope = deriv(hbp)
meas ac f0 when slope=0 fall=1
meas ac bp_phase_at_peak_deg find pbp at=f0
let edge = peak/sqrt(2)
meas ac flow when hbp=edge rise=1
meas ac fhigh when hbp=edge fall=1
let f0_mhz = f0/1e6
let q = f0/(fhigh - flow)
let bp_peak_db = 20*log10(peak)
echo "f0_mhz = $&f0_mhz"
echo "q = $&q"
wrdata notch.txt v(notch)/v(vin)
echo "bp_peak_db = $&bp_peak_db"
echo "bp_phase_at_peak_deg = $&bp_phase_at_peak_deg"

* low-pass gain in the pass band, band-pass rejection at 100 kHz
ac dec 10 1k 100k
let hlp = abs(v(lp)/v(vin))
let hbplow = abs(v(bp)/v(vin))
let lp_dc_db = 20*log10(hlp[0])
let bp_100k_db = 20*log10(hbplow[length(hbplow) - 1])
echo "lp_dc_db = $&lp_dc_db"
echo "bp_100k_db = $&bp_100k_db"
"""
FIGURES = [
    "bp_offset_mv",
    "lp_offset_mv",
    "f0_mhz",
    "q",
    "bp_peak_db",
    "bp_phase_at_peak_deg",
    "lp_dc_db",
    "bp_100k_db",
]


def operating_points(log_text):
    """vds, vdsat and id of each printed device."""
    values = {}
    for line in log_text.splitlines():
        match = OPERATING.match(line.strip())
        if match:
            device, name, value = match.groups()
            values.setdefault(device, {})[name] = float(value)
    return {
        device: (entry["vds"], entry["vdsat"], entry["id"])
        for device, entry in values.items()
        if len(entry) == 3
    }


def bench():
    code = int(float(os.environ.get("SIGNOFF_CODE", 8)))
    text = spicedeck.netlist_text()
    devices = spicedeck.mos_devices(text, "xdut", "mimbiq")
    prints = "\n".join(f"print @{device}[vds] @{device}[vdsat] @{device}[id]" for device in devices)
    control = CONTROL.format(prints=prints) + (RESPONSE if PLOT else "")
    deck = spicedeck.write_deck("ac", {"code": code, "test_at": 1, "vdd_start": 1}, spicedeck.DUT, control)
    figures = spicedeck.run(deck, FIGURES)
    for name in FIGURES:
        print(f"{name} = {figures[name]:.6g}")

    # notch depth and its frequency against the centre, from the centre sweep
    notch = read_wrdata_complex(deck.parent / "notch.txt", ["notch"])
    frequency, depth = notch_minimum(notch["x"], notch["notch"])
    print(f"notch_depth_db = {20 * math.log10(depth):.3f}")
    print(f"notch_offset_pct = {100 * (frequency / (1e6 * figures['f0_mhz']) - 1):.3f}")

    # judge the quiescent point of every device that carries current
    points = operating_points(deck.with_suffix(".log").read_text())
    if len(points) != len(devices):
        raise spicedeck.BenchError(f"{len(points)} of {len(devices)} devices printed their operating point")
    margins = sorted(
        (abs(vds) - abs(vdsat), device) for device, (vds, vdsat, current) in points.items()
        if abs(current) >= MIN_CURRENT_A
    )
    names = spicedeck.schematic_names(text, "xdut", "mimbiq")
    for margin, device in margins[:5]:
        print(f"margin {1000 * margin:8.1f} mV  {spicedeck.renamed(device, names)}", file=sys.stderr)
    device, margin = saturation_margin(points, MIN_CURRENT_A)
    print(f"sat_margin_device: {spicedeck.renamed(device, names)}", file=sys.stderr)
    print(f"sat_margin_mv = {1000 * margin:.2f}")


spicedeck.main(bench)
