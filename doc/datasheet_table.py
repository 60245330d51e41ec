"""Datasheet results table"""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BEGIN = "<!-- results: written by doc/datasheet_table.py -->"
END = "<!-- end of results -->"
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
            other = f"{shown(value)} ({where}, {len(others)} runs)"
        bench = row["figure"].split(".")[0]
        source = SOURCES.get(bench, DEFAULT_SOURCE) if name == "mimbiq" else SOURCES["stage1"]
        if row.get("stretch"):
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


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("build", type=Path, help="the build folder of the signoff run")
    parser.add_argument("run", help="words that name the run, for the table's caption")
    parser.add_argument("--datasheet", type=Path, default=ROOT / "doc" / "datasheet.md")
    options = parser.parse_args()
    pending = pending_keys()

    # write the filter's rows, then stage1's
    print("datasheet table: reading the filter's values", flush=True)
    lines = [f"Figures from {options.run}.", ""]
    lines += table("signoff/mimbiq.toml", read_values(options.build / "signoff/mimbiq/spec/values.csv"), "mimbiq", pending)
    print("datasheet table: reading stage1's values", flush=True)
    lines += ["", "The drawn stage1 alone, with its own loads:", ""]
    lines += table("signoff/stage1.toml", read_values(options.build / "signoff/stage1/spec/values.csv"), "stage1", pending)

    # replace the block between the markers
    text = options.datasheet.read_text()
    pattern = re.compile(re.escape(BEGIN) + ".*?" + re.escape(END), re.S)
    if not pattern.search(text):
        sys.exit(f"datasheet table: no results markers in {options.datasheet}")
    block = BEGIN + "\n" + "\n".join(lines) + "\n" + END
    options.datasheet.write_text(pattern.sub(lambda _: block, text))
    print(f"datasheet table: wrote {len(lines)} lines into {options.datasheet}")


main()
