"""Datasheet results table"""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from mimbiq_meas import read_figures, read_trim_centres  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
SOURCES = {
    "model": "model against transistors",
    "counter": "RTL in Icarus and d_cosim",
    "counter_flow": "routed counter",
    "stage1": "stage1 extracted alone",
}
DEFAULT_SOURCE = "transistors, stage1 extracted"


def rows_of(config):
    """Every [[spec]] row of a configuration and the files it includes, in order."""
    data = tomllib.loads((ROOT / config).read_text())
    rows = []
    included = data.get("include")
    for path in [included] if isinstance(included, str) else included or []:
        rows += rows_of(path)
    return rows + data.get("spec", [])


def read_values(path):
    if not path.is_file():
        sys.exit(f"datasheet table: {path} is missing")
    values = {}
    with path.open() as stream:
        for record in csv.DictReader(stream):
            if record["value"] == "":
                continue
            values.setdefault(record["row"], []).append((record["where"], float(record["value"])))
    return values


def pending_keys():
    keys = {}
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.partition("  ")
            keys[key.strip()] = reason.strip()
    return keys


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    return " and ".join(parts) or "none"


def holds(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def margin(row, value):
    """Distance inside the nearer limit, negative outside it."""
    return min(value - row.get("min", -math.inf), row.get("max", math.inf) - value)


def shown(value):
    return f"{value:.4g}"


def table(config, values, name, pending):
    lines = [
        "| Row | Limit | Unit | tt | ss_cold | ff_hot | Other runs (worst) | Source | Status |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows_of(config):
        found = values.get(row["name"], [])
        at_corner = {where: value for where, value in found if where in CORNERS}
        others = [(where, value) for where, value in found if where not in CORNERS]
        cells = [shown(at_corner[corner]) if corner in at_corner else "" for corner in CORNERS]
        other = ""
        if others:
            where, value = min(others, key=lambda entry: margin(row, entry[1]))
            runs = "1 run" if len(others) == 1 else f"{len(others)} runs"
            other = f"{shown(value)} ({where}, {runs})"
        bench = row["figure"].split(".")[0]
        source = SOURCES.get(bench, DEFAULT_SOURCE) if name == "mimbiq" else SOURCES["stage1"]
        if "min" not in row and "max" not in row:
            status = "reported"
        elif row.get("stretch"):
            status = "stretch, " + ("met" if all(holds(row, value) for _, value in found) else "missed")
        elif not found:
            status = "not measured"
        elif all(holds(row, value) for _, value in found):
            status = "met"
        else:
            status = "missed"
        if f"{name}:spec:{row['name']}" in pending and status != "met":
            status += ", pending"
        about = row.get("about", row["name"])
        lines.append(
            f"| {about} (`{row['name']}`) | {limit_text(row)} | {row.get('unit', '')} | "
            + " | ".join(cells) + f" | {other} | {source} | {status} |"
        )
    return lines


def figures(path):
    if not path.is_file():
        sys.exit(f"datasheet table: {path} is missing")
    return read_figures(path.read_text(), path)


def sweeps(build, sweep_folder, run):
    """Tables of the model's trim sweep and THD against swing, beside the transistors' trim search."""
    model = {
        corner: figures(sweep_folder / corner / "spec" / "model" / f"{corner}_sweep_1.0" / "command.log")
        for corner in CORNERS
    }
    transistors = {}
    for corner in CORNERS:
        log = build / "signoff" / "mimbiq" / "spec" / "trim" / corner / "command.log"
        if not log.is_file():
            sys.exit(f"datasheet table: {log} is missing")
        transistors[corner] = read_trim_centres(log.read_text())
    lines = [f"Model figures from {run}. The transistor centres come from the trim bench of the results run.", ""]
    lines += ["| Code | " + " | ".join(f"{corner} model | {corner} transistors" for corner in CORNERS) + " |"]
    lines += ["|---" * (1 + 2 * len(CORNERS)) + "|"]
    for code in range(16):
        cells = []
        for corner in CORNERS:
            cells.append(f"{model[corner][f'model_centre_mhz_code{code}']:.4f}")
            cells.append(f"{transistors[corner][code]:.4f}")
        lines.append(f"| {code} | " + " | ".join(cells) + " |")
    lines += ["", "| Model figure (trim law limits) | " + " | ".join(CORNERS) + " |", "|---" * (1 + len(CORNERS)) + "|"]
    for name, label, limit in (
        ("model_best_code", "Code nearest 2.00 MHz", None),
        ("model_best_error_pct", "Centre error at that code, %", 3.0),
        ("model_largest_step_pct", "Largest step, %", 4.0),
        ("centre_error_pct", "Mid-code centre against the transistors, %", 3.0),
    ):
        cells = []
        for corner in CORNERS:
            value = model[corner][name]
            verdict = "" if limit is None else (" (met)" if value <= limit else " (missed)")
            cells.append(f"{value:.4g}{verdict}")
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    lines += ["", "| Target swing, mVpp | " + " | ".join(f"{corner} swing, mVpp | {corner} THD, %" for corner in CORNERS) + " |"]
    lines += ["|---" * (1 + 2 * len(CORNERS)) + "|"]
    for swing in (50, 100, 150, 200, 250, 300, 350, 400):
        cells = []
        for corner in CORNERS:
            cells.append(f"{model[corner][f'model_swing_mvpp_{swing}']:.1f}")
            value = model[corner][f"model_thd_pct_{swing}"]
            cells.append(f"{value:.3f}" + (" (over 1 %)" if value > 1.0 else ""))
        lines.append(f"| {swing} | " + " | ".join(cells) + " |")
    return lines


def open_rows():
    lines = ["| Key | Reason and best figure |", "|---|---|"]
    for key, reason in pending_keys().items():
        lines.append(f"| `{key}` | {reason} |")
    return lines


def replace(text, name, lines):
    begin = f"<!-- {name}: written by doc/datasheet_table.py -->"
    end = f"<!-- end of {name} -->"
    pattern = re.compile(re.escape(begin) + ".*?" + re.escape(end), re.S)
    if not pattern.search(text):
        sys.exit(f"datasheet table: no {name} markers in the datasheet")
    block = begin + "\n" + "\n".join(lines) + "\n" + end
    return pattern.sub(lambda _: block, text)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("build", type=Path, help="the build folder of the signoff run")
    parser.add_argument("run", help="words that name the signoff run")
    parser.add_argument("sweeps", type=Path, help="the folder of make model-sweeps")
    parser.add_argument("sweeps_run", help="words that name the model-sweeps run")
    parser.add_argument("--datasheet", type=Path, default=ROOT / "doc" / "datasheet.md")
    options = parser.parse_args()
    pending = pending_keys()

    # write the filter's rows, then stage1's
    print("datasheet table: reading the filter's values", flush=True)
    results = [f"Figures from {options.run}.", ""]
    results += table("signoff/mimbiq.toml", read_values(options.build / "signoff/mimbiq/spec/values.csv"), "mimbiq", pending)
    print("datasheet table: reading stage1's values", flush=True)
    results += ["", "The drawn stage1 alone, with its own loads:", ""]
    results += table("signoff/stage1.toml", read_values(options.build / "signoff/stage1/spec/values.csv"), "stage1", pending)

    # write the model sweeps and the open rows
    print("datasheet table: reading the model sweeps", flush=True)
    text = options.datasheet.read_text()
    text = replace(text, "results", results)
    text = replace(text, "sweeps", sweeps(options.build, options.sweeps, options.sweeps_run))
    text = replace(text, "pending", open_rows())
    options.datasheet.write_text(text)
    print(f"datasheet table: wrote {options.datasheet}")


main()
