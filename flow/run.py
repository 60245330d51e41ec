#!/usr/bin/env python3
# Period counter flow
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
CORES = 3
STAGE_PATH = Path("sky130hd") / "period_counter" / "base"
FLOW_FOLDERS = ("logs", "objects", "reports", "results")

# One corner a session, with the SDC read on the built tree as at sign-off
TIMING = """\
read_liberty {liberty}
read_db {odb}
{parasitics}
set ::clock_tree_built 1
read_sdc {sdc}
set_propagated_clock [all_clocks]
foreach {{side factor}} {{early 0.95 late 1.05}} {{
    set_timing_derate -$side $factor -cell_delay
    set_timing_derate -$side $factor -net_delay
}}
report_parasitic_annotation -report_unannotated
check_setup -verbose
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
puts "worst setup [worst_slack -max]"
puts "worst hold [worst_slack -min]"
"""

EXTRACTION = """\
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file {rules}
write_spef {spef}
read_spef {spef}"""


class FlowError(Exception):
    pass


def work_folder():
    # signoff keeps its own netlist and log in SIGNOFF_DIR, so only the flow's folders are removed there
    if "SIGNOFF_DIR" in os.environ:
        work = Path(os.environ["SIGNOFF_DIR"]).resolve()
        for name in FLOW_FOLDERS:
            shutil.rmtree(work / name, ignore_errors=True)
    else:
        work = ROOT / "build" / "flow"
        shutil.rmtree(work, ignore_errors=True)
    (work / "logs").mkdir(parents=True, exist_ok=True)
    return work


def run(command, log):
    with open(log, "w") as stream:
        done = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if done.returncode != 0:
        raise FlowError(f"{Path(command[0]).name} exited with {done.returncode}, see {log}")


def require(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path


def read_text(path):
    return require(path).read_text()


def find_number(pattern, text, source):
    found = re.findall(pattern, text, re.MULTILINE)
    if not found:
        raise FlowError(f"no match for '{pattern}' in {source}")
    try:
        value = float(found[-1])
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise FlowError(f"'{found[-1]}' in {source} is not a number")
    return value


def metric(path, key):
    value = json.loads(read_text(path)).get(key)
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{key} in {path} is not a number")
    return value


def flow_variables(make, names):
    done = subprocess.run(make + [f"print-{name}" for name in names], capture_output=True, text=True)
    found = dict(re.findall(r"^(\w+): (.*)$", done.stdout, re.MULTILINE))
    if done.returncode != 0 or not all(found.get(name) for name in names):
        raise FlowError(f"the flow did not give {', '.join(names)}: {done.stderr.strip()}")
    return found


def time_corner(corner, liberty, work, rules):
    results = work / "results" / STAGE_PATH
    odb = require(results / "6_final.odb")

    # Read the flow's parasitics, or extract them where it wrote none
    spef = results / "6_final.spef"
    if spef.is_file():
        parasitics = f"read_spef {spef}"
    else:
        print(f"{corner} corner: no 6_final.spef, extracting parasitics from the routed database")
        parasitics = EXTRACTION.format(rules=rules, spef=work / "objects" / f"timing_{corner}.spef")

    # Time the corner in a session of its own
    script = work / "logs" / f"timing_{corner}.tcl"
    script.write_text(TIMING.format(liberty=liberty, odb=odb, parasitics=parasitics, sdc=SDC))
    log = work / "logs" / f"timing_{corner}.log"
    run(["openroad", "-no_init", "-no_splash", "-threads", str(CORES), "-exit", str(script)], log)

    # Read the worst slacks
    # OpenSTA reports 1e39 where no path is constrained.
    text = read_text(log)
    setup = find_number(r"^worst setup (\S+)$", text, log)
    hold = find_number(r"^worst hold (\S+)$", text, log)
    if max(abs(setup), abs(hold)) > 1e6:
        raise FlowError(f"no constrained path in {log}")
    print(f"{corner} corner: worst setup {setup:.3f} ns, worst hold {hold:.3f} ns")
    return min(setup, hold)


def main():
    start = time.monotonic()
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or "PDK_ROOT" not in os.environ:
        raise FlowError("FLOW_HOME and PDK_ROOT must be set")
    work = work_folder()
    make = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={CORES}"]

    # Run the stock flow to the final routed design
    print(f"running the flow in {work}", flush=True)
    run(make + ["finish"], work / "logs" / "flow.log")
    print(f"flow done after {time.monotonic() - start:.0f} s", flush=True)

    # Count the cells
    stats = work / "reports" / STAGE_PATH / "synth_stat.txt"
    synthesised = find_number(r"^\s*(\d+)\s+\S+\s+cells$", read_text(stats), stats)
    tapcell = work / "logs" / STAGE_PATH / "2_3_floorplan_tapcell.log"
    taps = find_number(r"Inserted (\d+) tapcells", read_text(tapcell), tapcell)
    placed = work / "logs" / STAGE_PATH / "3_5_place_dp.json"
    cells = metric(placed, "detailedplace__design__instance__count__stdcell") - taps
    print(f"cells: {synthesised:.0f} after synthesis, {cells:.0f} after placement and {taps:.0f} tap cells")

    # Read the routing violations, from the report and the router's metric
    report = work / "reports" / STAGE_PATH / "5_route_drc.rpt"
    violations = len(re.findall(r"^violation type:", read_text(report), re.MULTILINE))
    routed = work / "logs" / STAGE_PATH / "5_2_route.json"
    if metric(routed, "detailedroute__route__drc_errors") != violations:
        raise FlowError(f"{report} and {routed} disagree on the violation count")

    # Time each corner on its own
    variables = flow_variables(make, ["SLOW_LIB_FILES", "FAST_LIB_FILES", "RCX_RULES"])
    slack = {corner: time_corner(corner, variables[f"{corner.upper()}_LIB_FILES"], work, variables["RCX_RULES"])
             for corner in ("slow", "fast")}
    print(f"flow and timing took {time.monotonic() - start:.0f} s")

    print(f"slack_slow_ns = {slack['slow']:.3f}")
    print(f"slack_fast_ns = {slack['fast']:.3f}")
    print(f"drc_violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow failed: {error}", file=sys.stderr)
        sys.exit(1)
