"""Deck assembly for command benches"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
LISTED = {"dvccta", "bias", "vref", "modes", "comparator"}
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"


class BenchError(RuntimeError):
    pass


def upper_levels():
    """Stage and top-level netlists, less the listed leaf cells that signoff supplies."""
    lines = []
    for line in (CELLS / "mimbiq.spice").read_text().splitlines():
        match = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if not match:
            lines.append(line)
            continue
        name = Path(match.group(1)).stem
        if name not in LISTED:
            lines.append((CELLS / match.group(1)).read_text())
    return "\n".join(lines)


def fixture():
    return (ROOT / "benches" / "fixture.sp").read_text()


def write_deck(name, params, body, control):
    """Write a deck into the run folder and return its path."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    deck = folder / f"{name}.sp"
    text = [
        f"* {name}",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        upper_levels(),
        ".param " + " ".join(f"{key}={value}" for key, value in params.items()),
        fixture(),
        body,
        ".control",
        control,
        ".endc",
        ".end",
    ]
    deck.write_text("\n".join(text) + "\n")
    (folder / ".spiceinit").write_text(SPICEINIT)
    return deck


def run(deck, expected):
    """Run ngspice on a deck and return the named figures it printed."""
    print(f"running {deck.name}", file=sys.stderr, flush=True)
    result = subprocess.run(
        ["ngspice", "-b", str(deck)],
        cwd=deck.parent,
        capture_output=True,
        text=True,
        timeout=1800,
    )
    log = deck.with_suffix(".log")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}, see {log}")
    for line in result.stdout.splitlines() + result.stderr.splitlines():
        if re.search(r"\berror\b", line, re.I) and "error_pct" not in line:
            raise BenchError(f"ngspice reported '{line.strip()}', see {log}")
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"unreadable figure line '{line.strip()}' in {log}")
    missing = [name for name in expected if name not in figures]
    if missing:
        raise BenchError(f"ngspice printed no {', '.join(missing)}, see {log}")
    return figures


def main(bench):
    """Run a bench function and turn any failure into a non-zero exit."""
    try:
        bench()
    except Exception as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
