"""Datasheet plots"""

import argparse
import csv
import io
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402
from matplotlib.ticker import FuncFormatter  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from mimbiq_meas import (  # noqa: E402
    MeasurementError,
    read_figures,
    read_trim_centres,
    read_wrdata,
    read_wrdata_complex,
)

CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:green", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
CODES = range(16)
SWINGS_MVPP = [50, 100, 150, 200, 250, 300, 350, 400]
TARGET_MHZ = 2.00
TRIM_TOLERANCE_PCT = 3.0
THD_LIMIT_PCT = 1.0
THD_SWING_MVPP = 200
TEST_ENABLE_US = 1.0
ZOOM_US = (27.0, 28.5)

TRANSISTORS = "transistors, stage1 extracted"
MODEL = "model DVCCTA cores, rest transistors"
SIGNOFF_RUN = "CI run 2026-12-26 (8d4f383)"
AC_RUN = "signoff sim ac --at plot=1, 2026-12-26 (cells of 8d4f383)"
MODEL_RUN = "make model-sweeps 2026-12-26 (cells of 8d4f383)"


class PlotError(Exception):
    pass


# input paths

def response_path(build, corner):
    return build / "plots" / corner / "spec" / "ac" / f"{corner}_plot_1.0" / "response.txt"


def trim_log_path(build, corner):
    return build / "signoff" / "mimbiq" / "spec" / "trim" / corner / "command.log"


def model_log_path(build, corner):
    return build / "model-sweeps" / corner / "spec" / "model" / f"{corner}_sweep_1.0" / "command.log"


def values_path(build):
    return build / "signoff" / "mimbiq" / "spec" / "values.csv"


def wave_path(build):
    return build / "signoff" / "mimbiq" / "spec" / "osc" / "tt" / "osc_wave.txt"


# readers

def check_file(path):
    if not path.exists():
        raise PlotError(f"{path}: no such file")
    if not path.is_file():
        raise PlotError(f"{path}: not a regular file")


def read_text(path):
    check_file(path)
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise PlotError(f"{path}: cannot read: {error}") from None


def read_transistor_trim(path):
    text = read_text(path)
    centres = read_trim_centres(text)
    best = figures_of(text, path).get("code")
    missing = [code for code in CODES if code not in centres]
    if missing:
        raise PlotError(f"{path}: no centre for codes {missing}")
    if best is None:
        raise PlotError(f"{path}: no best code")
    return {"centres": np.array([centres[code] for code in CODES]), "best_code": int(best)}


def figures_of(text, path):
    try:
        return read_figures(text, path)
    except MeasurementError as error:
        raise PlotError(str(error)) from None


def read_model_figures(path):
    figures = figures_of(read_text(path), path)
    names = [f"model_centre_mhz_code{code}" for code in CODES] + ["model_best_code"]
    for swing in SWINGS_MVPP:
        names += [f"model_swing_mvpp_{swing}", f"model_thd_pct_{swing}"]
    missing = [name for name in names if name not in figures]
    if missing:
        more = f" and {len(missing) - 3} more" if len(missing) > 3 else ""
        raise PlotError(f"{path}: no {', '.join(missing[:3])}{more}")
    return {
        "centres": np.array([figures[f"model_centre_mhz_code{code}"] for code in CODES]),
        "best_code": int(figures["model_best_code"]),
        "swing": np.array([figures[f"model_swing_mvpp_{swing}"] for swing in SWINGS_MVPP]),
        "thd": np.array([figures[f"model_thd_pct_{swing}"] for swing in SWINGS_MVPP]),
    }


def read_transistor_thd(path):
    values = {}
    for row in csv.DictReader(read_text(path).splitlines()):
        if row.get("row") == "thd":
            try:
                values[row["where"]] = float(row["value"])
            except (TypeError, ValueError):
                raise PlotError(f"{path}: thd at {row.get('where')} is not a number") from None
    missing = [corner for corner in CORNERS if corner not in values]
    if missing:
        raise PlotError(f"{path}: no thd row for {', '.join(missing)}")
    return values


def read_wave(path, names, complex_values=False):
    check_file(path)
    reader = read_wrdata_complex if complex_values else read_wrdata
    try:
        return reader(str(path), names)
    except (MeasurementError, OSError) as error:
        raise PlotError(str(error)) from None


# figure helpers

def new_figure(rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=(8, 5), dpi=100, layout="constrained")
    figure.get_layout_engine().set(rect=(0, 0.06, 1, 0.94))
    return figure, axes


def footnote(figure, text):
    figure.text(0.01, 0.012, text, fontsize=7.5, color="0.35", ha="left", va="bottom")


def save(figure, out, name):
    path = out / f"{name}.png"
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100)
    plt.close(figure)

    # Store a 256-colour palette, because the dense oscillator traces come to over 150 kB in full colour.
    buffer.seek(0)
    with Image.open(buffer) as image:
        image.convert("RGB").quantize(colors=256).save(path, optimize=True)
    print(f"{name}: wrote {path} ({path.stat().st_size / 1024:.0f} kB)")


def legend(axes, order):
    handles = dict(zip(*reversed(axes.get_legend_handles_labels())))
    axes.legend([handles[label] for label in order], order, loc="upper left", fontsize=9, ncol=2)


def megahertz(value, position):
    return f"{value:g}"


# band-pass, low-pass and notch responses

def plot_responses(build, out):
    responses = {}
    for corner in CORNERS:
        responses[corner] = read_wave(response_path(build, corner), ["bp", "lp", "notch"], complex_values=True)

    figure, axes = new_figure()
    outputs = [("bp", "band-pass", "tab:blue"), ("lp", "low-pass", "tab:orange"), ("notch", "notch", "tab:purple")]
    styles = {"tt": "-", "ss_cold": "--", "ff_hot": ":"}
    for corner in CORNERS:
        data = responses[corner]
        frequency = data["x"] / 1e6
        for name, label, colour in outputs:
            gain = 20 * np.log10(np.maximum(np.abs(data[name]), 1e-12))
            axes.semilogx(frequency, gain, color=colour, linestyle=styles[corner], linewidth=1.3)

    axes.set_xlim(0.1, 20)
    axes.set_ylim(-45, 10)
    axes.xaxis.set_major_formatter(FuncFormatter(megahertz))
    axes.axvline(TARGET_MHZ, color="0.5", linewidth=0.8, linestyle="-.")
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Gain from vin (dB)")
    axes.set_title("Band-pass, low-pass and notch responses at trim code 8")
    axes.grid(True, which="major", alpha=0.6)
    axes.grid(True, which="minor", alpha=0.2)

    # show outputs and corners in legends of their own
    output_handles = [Line2D([], [], color=colour, label=label) for _, label, colour in outputs]
    corner_handles = [Line2D([], [], color="0.2", linestyle=styles[corner], label=corner) for corner in CORNERS]
    first = axes.legend(handles=output_handles, loc="lower left", title="Output", fontsize=9)
    axes.add_artist(first)
    axes.legend(handles=corner_handles, loc="lower right", title="Corner", fontsize=9)

    footnote(figure, f"Source: {TRANSISTORS}, {AC_RUN}")
    save(figure, out, "responses")


# centre against trim code

def plot_trim(build, out):
    transistors = {corner: read_transistor_trim(trim_log_path(build, corner)) for corner in CORNERS}
    models = {corner: read_model_figures(model_log_path(build, corner)) for corner in CORNERS}

    figure, axes = new_figure()
    low = TARGET_MHZ * (1 - TRIM_TOLERANCE_PCT / 100)
    high = TARGET_MHZ * (1 + TRIM_TOLERANCE_PCT / 100)
    band_label = f"{TARGET_MHZ:.2f} MHz ±{TRIM_TOLERANCE_PCT:g} %"
    band = axes.axhspan(low, high, color="0.85", zorder=0, label=band_label)
    axes.axhline(TARGET_MHZ, color="0.3", linewidth=0.9, zorder=1)
    for corner in CORNERS:
        colour = COLOURS[corner]
        axes.plot(CODES, transistors[corner]["centres"], color=colour, marker="o", markersize=4,
                  label=f"{corner}, transistors")
        axes.plot(CODES, models[corner]["centres"], color=colour, linestyle="--", linewidth=1.2,
                  label=f"{corner}, model")

    axes.set_xlim(-0.5, 15.5)
    axes.set_xticks(list(CODES))
    axes.set_xlabel("Trim code")
    axes.set_ylabel("Band-pass centre (MHz)")
    axes.set_title("Band-pass centre against trim code")
    axes.grid(True, alpha=0.6)
    legend(axes, [f"{corner}, transistors" for corner in CORNERS] + [band.get_label()]
           + [f"{corner}, model" for corner in CORNERS])

    footnote(figure, f"Solid: {TRANSISTORS}, {SIGNOFF_RUN}.\nDashed: {MODEL}, {MODEL_RUN}.")
    save(figure, out, "trim")


# THD against swing

def plot_thd(build, out):
    models = {corner: read_model_figures(model_log_path(build, corner)) for corner in CORNERS}
    transistors = read_transistor_thd(values_path(build))

    # take the code the transistor THD ran at from the trim search, which the THD bench repeats
    codes = {corner: read_transistor_trim(trim_log_path(build, corner))["best_code"] for corner in CORNERS}

    figure, axes = new_figure()
    for corner in CORNERS:
        colour = COLOURS[corner]
        model = models[corner]
        axes.plot(model["swing"], model["thd"], color=colour, linestyle="--", marker="o", markersize=4,
                  markerfacecolor="white", label=f"{corner}, model at code {model['best_code']}")
        axes.plot([THD_SWING_MVPP], [transistors[corner]], color=colour, linestyle="none", marker="D",
                  markersize=7, label=f"{corner}, transistors at code {codes[corner]}")
    axes.axhline(THD_LIMIT_PCT, color="tab:red", linewidth=1.0, linestyle="-.", label=f"{THD_LIMIT_PCT:g} % limit")

    axes.set_xlim(0, 450)
    highest = max(max(model["thd"].max() for model in models.values()), max(transistors.values()))
    axes.set_ylim(0, 1.25 * max(highest, THD_LIMIT_PCT))
    axes.set_xlabel("Band-pass output swing (mVpp)")
    axes.set_ylabel("THD (%)")
    axes.set_title(f"Band-pass THD against output swing at {TARGET_MHZ:.2f} MHz")
    axes.grid(True, alpha=0.6)
    legend(axes, [f"{corner}, model at code {models[corner]['best_code']}" for corner in CORNERS]
           + [f"{THD_LIMIT_PCT:g} % limit"]
           + [f"{corner}, transistors at code {codes[corner]}" for corner in CORNERS])

    footnote(figure, f"Dashed: {MODEL}, {MODEL_RUN}.\nDiamonds: {TRANSISTORS}, {SIGNOFF_RUN}.")
    save(figure, out, "thd")


# test-mode oscillator start-up

def plot_startup(build, out):
    wave = read_wave(wave_path(build), ["bp", "lp", "osc_out", "vcm"])
    time = wave["x"] * 1e6
    if time[0] > 0 or time[-1] < ZOOM_US[1]:
        raise PlotError(f"{wave_path(build)}: runs {time[0]:g} to {time[-1]:g} us, short of 0 to {ZOOM_US[1]:g} us")

    figure, panels = new_figure(rows=2)
    windows = [(0.0, time[-1]), ZOOM_US]
    for panel, (start, stop) in zip(panels, windows):
        inside = (time >= start) & (time <= stop)

        # keep osc_out in the lower third, below bp and lp
        digital = panel.twinx()
        digital.plot(time[inside], wave["osc_out"][inside], color="0.55", linewidth=0.8, label="osc_out")
        digital.set_ylim(-0.1, 6.0)
        digital.set_yticks([0, 0.9, 1.8])
        digital.set_ylabel("osc_out (V)", color="0.4", loc="bottom")
        digital.tick_params(axis="y", colors="0.4")
        panel.plot(time[inside], wave["bp"][inside], color="tab:blue", linewidth=1.0, label="bp")
        panel.plot(time[inside], wave["lp"][inside], color="tab:orange", linewidth=1.0, label="lp")
        analogue = np.concatenate([wave["bp"][inside], wave["lp"][inside]])
        low, high = analogue.min(), analogue.max()
        span = high - low
        ticks = [tick for tick in np.arange(np.floor(low * 20), np.ceil(high * 20) + 1) / 20
                 if low - 0.1 * span <= tick <= high + 0.1 * span]
        panel.set_yticks(ticks)
        panel.set_ylim(low - 0.8 * span, high + 0.4 * span)
        panel.set_zorder(digital.get_zorder() + 1)
        panel.patch.set_visible(False)
        panel.set_xlim(start, stop)
        panel.set_ylabel("bp, lp (V)", loc="top")
        panel.grid(True, alpha=0.6)
        handles = panel.get_legend_handles_labels()[0] + digital.get_legend_handles_labels()[0]
        panel.legend(handles=handles, loc="upper right", fontsize=8, ncol=3)

    whole, zoom = panels
    whole.axvline(TEST_ENABLE_US, color="0.3", linewidth=0.8, linestyle="--")
    whole.annotate("test_en", (TEST_ENABLE_US, 1.0), xycoords=("data", "axes fraction"),
                   xytext=(3, -12), textcoords="offset points", fontsize=8, color="0.3")
    whole.set_title("Test-mode oscillator start-up at tt")
    zoom.set_title(f"Zoom {ZOOM_US[0]:g} to {ZOOM_US[1]:g} us, bp leads lp by 90°", fontsize=10)
    zoom.set_xlabel("Time (us)")

    footnote(figure, f"Source: {TRANSISTORS}, {SIGNOFF_RUN}")
    save(figure, out, "startup")


PLOTS = {"responses": plot_responses, "trim": plot_trim, "thd": plot_thd, "startup": plot_startup}


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet plots from simulation results.")
    parser.add_argument("build", type=Path, help="build folder holding the simulation results")
    parser.add_argument("out", type=Path, help="folder for the PNG files")
    parser.add_argument("--only", action="append", choices=sorted(PLOTS), metavar="NAME",
                        help=f"draw this plot alone, can repeat ({', '.join(PLOTS)})")
    options = parser.parse_args()

    if not options.build.is_dir():
        sys.exit(f"plot.py: {options.build}: no such folder")
    options.out.mkdir(parents=True, exist_ok=True)
    for name in options.only or list(PLOTS):
        try:
            PLOTS[name](options.build, options.out)
        except PlotError as error:
            sys.exit(f"plot.py: {name}: {error}")


if __name__ == "__main__":
    main()
