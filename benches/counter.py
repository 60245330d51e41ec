"""Period counter bench"""

import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import dvcctamodel
import spicedeck
from mimbiq_meas import FIGURE_LINE
from spicedeck import BenchError

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "period_counter.sv"
BENCHES = ROOT / "benches"
ERROR = re.compile(r"\berror\b", re.I)
# ivlng warns and runs on with no model when the .vvp is missing or its ports do not
# match the instance line
COSIM_FAULT = re.compile(r"co-simulator|unable to open", re.I)

# ivlng loads the libvvp of Icarus 13, and a model compiled by an older iverilog
# does not match it.
ICARUS_MAJOR = 13
IVERILOG = os.environ.get("IVERILOG", "iverilog")
VVP = os.environ.get("VVP", "vvp")
TIMEOUT_S = 1800

CLOCK_HZ = 20e6
WINDOW_PERIODS = 16
COUNT_LOW = 153
COUNT_HIGH = 168
VDD = 1.8
RESET_S = 200e-9
ENABLE_S = 1.0137e-6
# Start-up may take 15 us after enable, and 33 periods at 1.9 MHz take 17.4 us more.
STOP_S = 40e-6
# Done rises on the third clock edge after the rise that closes the window, 100 to
# 150 ns later plus the bridge delays, so the closing rise is the last one more than
# 90 ns before done.
DONE_LAG_S = 90e-9
# The mid code lands inside the window at tt, and code 15 about 9 % above the mid-code centre.
CODES = {"mid": 8, "out": 15}


def run_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "counter")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def run(command, folder, log_name):
    """Run one tool in the run folder, keep its output in a log and return its stdout."""
    log = folder / log_name
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"{command[0]} did not run: {error}")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def one_figure(text, name, log):
    """The integer of the one 'name = N' line in a tool's output."""
    matches = map(FIGURE_LINE.match, text.splitlines())
    values = [match.group(2) for match in matches if match and match.group(1) == name]
    if len(values) != 1:
        raise BenchError(f"{log} holds {len(values)} '{name} = N' lines, not one")
    if not re.fullmatch(r"\d+", values[0]):
        raise BenchError(f"unreadable '{name} = {values[0]}' in {log}")
    return int(values[0])


def check_icarus():
    """Fail early when the iverilog on PATH is older than the libvvp that ivlng loads."""
    if not shutil.which(IVERILOG) or not shutil.which(VVP):
        raise BenchError(f"{IVERILOG} or {VVP} is not on PATH")
    version = subprocess.run([IVERILOG, "-V"], capture_output=True, text=True).stdout
    match = re.search(r"Icarus Verilog version (\d+)", version)
    if not match or int(match.group(1)) < ICARUS_MAJOR:
        raise BenchError(f"{shutil.which(IVERILOG)} is not Icarus Verilog {ICARUS_MAJOR} or later")


def compile_sv(folder, top, name):
    """Compile one top file with the RTL; the top comes first so its timescale covers the RTL."""
    output = folder / f"{name}.vvp"
    output.unlink(missing_ok=True)
    command = [IVERILOG, "-g2012", "-Wall", "-Wno-timescale", "-o", str(output), str(top), str(RTL)]
    run(command, folder, f"{name}_iverilog.log")
    if not output.is_file():
        raise BenchError(f"iverilog wrote no {output}")
    return output


def icarus_failures(folder):
    print("counter: icarus cases", flush=True)
    model = compile_sv(folder, BENCHES / "counter_tb.sv", "counter_tb")
    text = run([VVP, "-n", str(model)], folder, "counter_tb.log")
    # one progress line for each case with a failed check
    failed = {}
    heading = "before the first case"
    for line in text.splitlines():
        if line.startswith("case "):
            heading = line.strip()
        elif line.lstrip().startswith("FAIL"):
            failed.setdefault(heading, []).append(line.strip()[5:])
    for heading, checks in failed.items():
        print(f"counter: {heading}: FAIL {'; '.join(checks)}", flush=True)
    return one_figure(text, "failures", folder / "counter_tb.log")


def icarus_unknown_outputs(folder):
    print("counter: icarus reset test", flush=True)
    model = compile_sv(folder, BENCHES / "counter_reset_tb.sv", "counter_reset_tb")
    text = run([VVP, "-n", str(model)], folder, "counter_reset_tb.log")
    for line in text.splitlines():
        if line.lstrip().startswith("unknown outputs"):
            print(f"counter: reset test, {line.strip()}", flush=True)
    return one_figure(text, "unknown_outputs", folder / "counter_reset_tb.log")


COUNT_BITS = [f"count{bit}" for bit in range(7, -1, -1)]
INPUTS = ["osc_out", "enable", "rst_n", "clk"]
NODES = ["osc_out", "test_en", "rst_n", "clk"]
OUTPUTS = ["pass", "done"] + COUNT_BITS


def cosim_body(model):
    """The counter on the filter's test enable and osc_out, against a 20 MHz clock with real edges."""
    digital_in = " ".join(f"d_{name}" for name in INPUTS)
    digital_out = " ".join(f"d_{name}" for name in OUTPUTS)
    lines = [
        "* 20 MHz clock, 2 ns edges, through 1 kOhm into 20 fF",
        f"Vclock clock_source 0 PULSE(0 {VDD} 0 2n 2n 23n 50n)",
        "Rclock clock_source clk 1k",
        "Cclock clk 0 20f",
        f"Vreset rst_n 0 PWL(0 0 {RESET_S:.6e} 0 {RESET_S + 2e-9:.6e} {VDD})",
        "",
        "* one input vector {osc_out, enable, rst_n, clk} and one output vector {pass, done, count}",
        f"abridge [{' '.join(NODES)}] [{digital_in}] threshold",
        f".model threshold adc_bridge in_low={VDD / 2} in_high={VDD / 2}",
        f"acounter [{digital_in}] [{digital_out}] counter",
        f'.model counter d_cosim simulation="ivlng" sim_args=["{model.name}"]',
        f"aback [{digital_out}] [{' '.join(OUTPUTS)}] level",
        f".model level dac_bridge out_low=0 out_high={VDD} out_undef={VDD / 2} t_rise=1n t_fall=1n",
    ]
    return "\n".join(lines) + "\n"


def cosim_control():
    end = STOP_S - 10e-9
    finals = [f"meas tran {name}_end find v({name}) at={end:.6e}" for name in OUTPUTS]
    lines = [
        "set num_threads=1",
        f"save osc_out {' '.join(OUTPUTS)}",
        f"tran 1n {STOP_S:.6e} 0 2n",
        *finals,
        # the counted window, walked back from done over 16 periods of osc_out
        f"if done_end > {VDD / 2}",
        f"  meas tran done_at when v(done)={VDD / 2} rise=1",
        f"  let close_before = done_at - {DONE_LAG_S:.6e}",
        f"  meas tran window_close when v(osc_out)={VDD / 2} rise=last to=$&close_before",
        "  let window_edge = window_close",
        f"  repeat {WINDOW_PERIODS}",
        "    let before = window_edge - 1n",
        f"    meas tran window_edge when v(osc_out)={VDD / 2} rise=last to=$&before",
        "  end",
        "end",
        "echo cosim finished",
    ]
    return "\n".join(lines) + "\n"


def level(value):
    """0 or 1 for a settled dac_bridge output, None for anything in between."""
    if value < 0.2 * VDD:
        return 0
    if value > 0.8 * VDD:
        return 1
    return None


def shown(value):
    return "unknown" if value is None else str(value)


def cosim_failures(folder, model, case, params):
    """Run one case on the oscillator built from the model and return the number of failed checks."""
    code = CODES[case]
    print(f"counter: cosim {case}, code {code}", flush=True)
    deck = dvcctamodel.write_model_deck(
        f"counter_cosim_{case}", params[code], {"code": code, "test_at": ENABLE_S, "vdd_start": 1},
        spicedeck.DUT + cosim_body(model), cosim_control(),
    )
    log = deck.with_suffix(".log")
    text = run(["ngspice", "-b", deck.name], folder, log.name)
    full = log.read_text()
    window_missing = False
    for line in full.splitlines():
        if COSIM_FAULT.search(line):
            raise BenchError(f"the co-simulated counter did not run: '{line.strip()}', see {log}")
        if ERROR.search(line):
            if "window_" not in line:
                raise BenchError(f"ngspice reported '{line.strip()}', see {log}")
            window_missing = True
    if "cosim finished" not in text:
        raise BenchError(f"ngspice stopped before the end of the control section, see {log}")
    figures = {}
    edges = []
    for match in map(FIGURE_LINE.match, text.splitlines()):
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        if match.group(1) == "window_edge":
            edges.append(value)
        else:
            figures[match.group(1)] = value
    missing = [f"{name}_end" for name in OUTPUTS if f"{name}_end" not in figures]
    if missing:
        raise BenchError(f"ngspice printed no {', '.join(missing)}, see {log}")

    failures = 0
    done = level(figures["done_end"])
    passed = level(figures["pass_end"])
    bits = [level(figures[f"{name}_end"]) for name in COUNT_BITS]
    count = None if None in bits else int("".join(map(str, bits)), 2)
    if done != 1:
        print(f"counter: cosim {case}: FAIL done is {shown(done)} at the end of the run", flush=True)
        failures += 1
    if window_missing or "window_close" not in figures or len(edges) != WINDOW_PERIODS:
        print(f"counter: cosim {case}: FAIL no counted window of {WINDOW_PERIODS} periods on osc_out before done", flush=True)
        return failures + 2
    frequency = WINDOW_PERIODS / (figures["window_close"] - edges[-1])
    ideal = WINDOW_PERIODS * CLOCK_HZ / frequency
    print(
        f"counter: cosim {case}: osc_out at {frequency / 1e6:.5f} MHz over the counted window, "
        f"ideal count {ideal:.2f}, count {shown(count)}, pass {shown(passed)}",
        flush=True,
    )
    if count is None or abs(count - ideal) > 1:
        print(f"counter: cosim {case}: FAIL count {shown(count)} is more than 1 from {ideal:.2f}", flush=True)
        failures += 1
    # next to a band edge the count may read either way, and pass must follow it
    in_window = [COUNT_LOW <= value <= COUNT_HIGH for value in (ideal - 1, ideal + 1)]
    if in_window[0] == in_window[1]:
        expected = int(in_window[0])
    else:
        expected = None if count is None else int(COUNT_LOW <= count <= COUNT_HIGH)
    if passed is None or passed != expected:
        print(f"counter: cosim {case}: FAIL pass is {shown(passed)}, the window gives {shown(expected)}", flush=True)
        failures += 1
    return failures


def bench():
    folder = run_folder()
    check_icarus()
    failures = icarus_failures(folder)
    unknown = icarus_unknown_outputs(folder)
    model = compile_sv(folder, BENCHES / "counter_cosim.sv", "counter_cosim")
    print("counter: model blocks", flush=True)
    params = dvcctamodel.block_parameters(sorted(CODES.values()), workers=len(CODES))
    with ThreadPoolExecutor(max_workers=len(CODES)) as pool:
        failures += sum(pool.map(lambda case: cosim_failures(folder, model, case, params), CODES))
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    spicedeck.main(bench)
