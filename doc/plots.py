#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py  datasheet figures from fresh bench runs
# ----------------------------------------------------------------------------
import argparse
import re
import sys
from io import BytesIO
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image, PngImagePlugin  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import spice  # noqa: E402
from model.monte_carlo import reference_curve  # noqa: E402

# corner: temperature (C), colour
CORNERS = {
    "typ":       (27.0, "tab:blue"),
    "slow_cold": (0.0,  "tab:green"),
    "fast_hot":  (70.0, "tab:red"),
}
SIZE        = (6.4, 4.0)    # inches
DPI         = 100
HOLD_MS     = 0.4           # last part of a loop run, as in benches/loop.sp
ENABLE_MS   = 0.1           # EN edge of benches/loop.sp
SWEEP_MV    = (0.0, 500.0)
READY_V     = 0.5           # under half of the lowest corner VDD
FOOTER      = "doc/plots.py, fresh runs"


class PlotError(RuntimeError):
    pass


# ---- run folders -----------------------------------------------------------
def run_folder(root, bench, corner, middle, after=""):
    """The run folder of a bench and corner under a signoff sim output, at the
    corner's own temperature."""
    base = Path(root) / "spec" / bench
    if not base.is_dir():
        raise PlotError(f"no {bench} runs under {root} (no folder {base})")
    pattern = rf"{corner}{middle}(_temp_(?P<temp>[0-9.]+))?{after}"
    found = {}
    for folder in sorted(base.iterdir()):
        match = re.fullmatch(pattern, folder.name)
        if folder.is_dir() and match:
            found[folder] = match.group("temp")

    # signoff sim adds a run at a row's own temperature (temp_70) beside each
    # corner's plain run, so a folder that names no temperature is taken first.
    own = [f for f, temp in found.items() if temp is None]
    own = own or [f for f, temp in found.items() if float(temp) == CORNERS[corner][0]]
    if len(own) != 1:
        names = ", ".join(f.name for f in own or found) or "none"
        raise PlotError(f"{len(own)} {bench} runs of {corner} at {CORNERS[corner][0]:.0f} C under {base}, "
                        f"where one is due (candidates: {names})")
    return own[0]


def loop_folder(root, corner):
    return run_folder(root, "loop", corner, r"_ibias_scale_1\.0_junction_0\.0_stop_[0-9.]+", r"_wave_1\.0")


def model_folder(root, corner):
    return run_folder(root, "model", corner, r"_junction_0\.0_loop_0\.0")


def ota_folder(root, corner):
    return run_folder(root, "ota_loop", corner, "", r"_wave_1\.0")


def figure(folder, name):
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise PlotError(f"no log {log}")
    found = spice.figures(log.read_text(errors="replace"))
    if name not in found:
        raise PlotError(f"{log}: no figure {name}")
    return found[name]


def columns(path, count):
    """The columns of an ngspice wrdata file that has count of them."""
    if not path.is_file():
        raise PlotError(f"no wave file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as failure:
        raise PlotError(f"{path}: unreadable ({failure})")
    if data.shape[0] < 2 or data.shape[1] != count:
        raise PlotError(f"{path}: {data.shape[1]} columns and {data.shape[0]} rows, where {count} columns are due")
    return data.T


# ---- figure output ---------------------------------------------------------
def save(fig, out, name, title, sources):
    """Writes one figure with its footer and PNG text naming the runs."""
    note = f"{FOOTER}: {', '.join(str(s) for s in sources)}"
    fig.text(0.01, 0.01, note, fontsize=6, color="0.4", ha="left", va="bottom")
    buffer = BytesIO()
    fig.savefig(buffer, format="png", dpi=DPI)
    plt.close(fig)

    # A palette of 128 colours keeps a figure at about a quarter of its
    # full-colour size, with no visible change to the lines.
    image = Image.open(buffer).convert("RGB").quantize(colors=128)
    text = PngImagePlugin.PngInfo()
    for key, value in (("Title", title), ("Software", "doc/plots.py"), ("Source", note)):
        text.add_text(key, value)
    path = Path(out) / name
    image.save(path, pnginfo=text, optimize=True, dpi=(DPI, DPI))
    print(f"wrote {path} ({path.stat().st_size / 1000:.0f} kB), {note}")
    return path


def label(corner):
    return f"{corner}, {CORNERS[corner][0]:.0f} C"


# ---- loop from enable to hold ----------------------------------------------
def loop_runs(root):
    """Bias wave and settled bias of each corner's loop run."""
    runs = {}
    for corner in CORNERS:
        folder = loop_folder(root, corner)
        time, bias, time_done, _, time_ready, ready = columns(folder / "loop_wave.txt", 6)
        if not (np.array_equal(time, time_done) and np.array_equal(time, time_ready)):
            raise PlotError(f"{folder / 'loop_wave.txt'}: the time columns differ")
        runs[corner] = {"folder": folder, "time_ms": time * 1e3, "bias_mv": bias * 1e3,
                        "ready": ready, "settled_mv": figure(folder, "bias_mv")}
    return runs


def plot_loop(runs, root, out):
    fig, axes = plt.subplots(figsize=SIZE)
    stop_ms = max(run["time_ms"][-1] for run in runs.values())
    hold_ms = (stop_ms - HOLD_MS, stop_ms)
    axes.axvspan(*hold_ms, color="0.9", label=f"hold window, last {HOLD_MS} ms")

    # hold window enlarged, where the corners lie within a few mV
    zoom = axes.inset_axes((0.52, 0.1, 0.45, 0.42))
    zoom.axvspan(*hold_ms, color="0.9")
    held = []

    for corner, run in runs.items():
        colour = CORNERS[corner][1]
        time, bias, settled = run["time_ms"], run["bias_mv"], run["settled_mv"]
        shown = time >= ENABLE_MS
        axes.plot(time[shown], bias[shown], color=colour, linewidth=1,
                  label=f"{label(corner)}, held {settled:.1f} mV")
        window = time >= hold_ms[0]
        zoom.plot(time[window], bias[window], color=colour, linewidth=0.8)
        zoom.hlines(settled, *hold_ms, color=colour, linestyle="--", linewidth=1)
        held.extend(bias[window])

        rising = np.flatnonzero(run["ready"] > READY_V)
        if rising.size:
            first = rising[0]
            axes.plot(time[first], bias[first], marker="^", color=colour, markersize=6)
            print(f"  loop {corner}: READY at {time[first]:.3f} ms, held bias {settled:.2f} mV")
        else:
            print(f"  loop {corner}: READY never rises, held bias {settled:.2f} mV")

    axes.plot([], [], marker="^", color="0.3", linestyle="none", label="READY rises")
    axes.plot([], [], color="0.3", linestyle="--", label="held bias (inset)")
    axes.set_xlim(ENABLE_MS, stop_ms)
    axes.set_xlabel(f"Time (ms), EN asserted at {ENABLE_MS} ms")
    axes.set_ylabel("VNW - VDD (mV)")
    title = "Well bias from enable to hold, natural case (junction = 0)"
    axes.set_title(title, fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="upper left")

    zoom.set_xlim(*hold_ms)
    zoom.set_ylim(min(held) - 2, max(held) + 2)
    zoom.tick_params(labelsize=6)
    zoom.grid(True, linewidth=0.3)
    axes.indicate_inset_zoom(zoom, edgecolor="0.5")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    return save(fig, out, "loop_enable_to_hold.png", title, [root])


# ---- reference leakage -----------------------------------------------------
def plot_reference(runs, loop_root, model_root, out):
    fig, axes = plt.subplots(figsize=SIZE)
    lowest_leakage = np.inf
    for corner in CORNERS:
        folder = model_folder(model_root, corner)
        try:
            bias, leakage = reference_curve(folder)
        except KeyError as missing:
            raise PlotError(f"{folder / 'reference.raw'}: no vector {missing}")
        if bias.min() > SWEEP_MV[0] + 1 or bias.max() < SWEEP_MV[1] - 1:
            raise PlotError(f"{folder / 'reference.raw'}: sweep {bias.min():.0f} to {bias.max():.0f} mV "
                            f"does not cover {SWEEP_MV[0]:.0f} to {SWEEP_MV[1]:.0f} mV")
        if np.any(leakage <= 0):
            worst = bias[np.argmin(leakage)]
            raise PlotError(f"{folder / 'reference.raw'}: leakage is not positive at {worst:.1f} mV, "
                            "so it cannot go on a log axis")

        colour = CORNERS[corner][1]
        held = runs[corner]["settled_mv"]
        at_held = np.exp(np.interp(held, bias, np.log(leakage)))
        lowest = np.argmin(leakage)
        lowest_leakage = min(lowest_leakage, leakage[lowest])
        axes.semilogy(bias, leakage, color=colour, linewidth=1.2, label=label(corner))
        axes.plot(held, at_held, marker="o", color=colour, markersize=6, markerfacecolor="white")
        axes.annotate(f"{held:.0f} mV", (held, at_held), xytext=(-4, 6), textcoords="offset points",
                      fontsize=7, color=colour, ha="right")
        print(f"  reference {corner}: leakage {at_held:.3e} A at the held {held:.1f} mV, "
              f"minimum {leakage[lowest]:.3e} A at {bias[lowest]:.1f} mV")

    axes.plot([], [], marker="o", color="0.3", markerfacecolor="white", linestyle="none",
              label="bias held by the loop")
    axes.set_xlim(*SWEEP_MV)
    axes.set_xlabel("VNW - VDD (mV)")
    axes.set_ylabel("Leakage (A)")
    title = "Reference-device leakage against well bias, natural case"
    axes.set_title(title, fontsize=10)
    axes.grid(True, which="major", linewidth=0.4)
    axes.grid(True, which="minor", linewidth=0.2, color="0.9")
    # a decade of room under the lowest curve for the legend
    axes.set_ylim(bottom=lowest_leakage / 10)
    axes.legend(fontsize=7, loc="lower right", ncol=2)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    return save(fig, out, "reference_leakage.png", title, [model_root, loop_root])


# ---- ota loop gains --------------------------------------------------------
def ota_runs(root):
    """Frequency and the two loop gains of each corner's ota_loop run."""
    runs = {}
    for corner in CORNERS:
        folder = ota_folder(root, corner)
        path = folder / "ota_loop_wave.txt"
        # wrdata puts the frequency (real, as the vectors are) ahead of
        # every vector: gain_dm, phase_dm, gain_cm and phase_cm
        data = columns(path, 8)
        frequency = data[0]
        if any(not np.array_equal(data[2 * k], frequency) for k in range(1, 4)):
            raise PlotError(f"{path}: the frequency columns differ")
        if np.any(frequency <= 0):
            raise PlotError(f"{path}: frequency is not positive")
        runs[corner] = {"folder": folder, "frequency": frequency,
                        "gain_dm": data[1], "phase_dm": data[3], "gain_cm": data[5], "phase_cm": data[7]}
    return runs


def unity_crossing(frequency, gain, phase):
    """First downward 0 dB crossing, interpolated in log frequency."""
    below = np.flatnonzero((gain[:-1] > 0) & (gain[1:] <= 0))
    if not below.size:
        return None
    k = below[0]
    share = gain[k] / (gain[k] - gain[k + 1])
    log_f = np.log10(frequency[k]) + share * (np.log10(frequency[k + 1]) - np.log10(frequency[k]))
    return 10 ** log_f, phase[k] + share * (phase[k + 1] - phase[k])


def plot_ota(runs, root, out):
    fig, (magnitude, phase) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    margins = ["Phase margin, differential / common mode"]
    for corner, run in runs.items():
        colour = CORNERS[corner][1]
        margin = {}
        for loop, style in (("dm", "-"), ("cm", "--")):
            frequency, gain, angle = run["frequency"], run[f"gain_{loop}"], run[f"phase_{loop}"]
            magnitude.semilogx(frequency, gain, color=colour, linestyle=style, linewidth=1)
            phase.semilogx(frequency, angle, color=colour, linestyle=style, linewidth=1)
            crossing = unity_crossing(frequency, gain, angle)
            if crossing is None:
                raise PlotError(f"{run['folder'] / 'ota_loop_wave.txt'}: gain_{loop} never falls through 0 dB")
            unity, angle_at = crossing
            magnitude.plot(unity, 0, marker="o", color=colour, markersize=4)
            phase.plot(unity, angle_at, marker="o", color=colour, markersize=4)
            margin[loop] = 180 + angle_at
            printed = figure(run["folder"], f"pm_{loop}_deg")
            print(f"  ota_loop {corner} {loop}: unity gain at {unity / 1e3:.1f} kHz, "
                  f"phase margin {margin[loop]:.1f} deg (run.log {printed:.1f} deg)")
        margins.append(f"{label(corner)}: {margin['dm']:.1f} / {margin['cm']:.1f} deg")

    for corner in CORNERS:
        magnitude.plot([], [], color=CORNERS[corner][1], label=label(corner))
    magnitude.plot([], [], color="0.3", label="differential")
    magnitude.plot([], [], color="0.3", linestyle="--", label="common mode")
    magnitude.plot([], [], color="0.3", marker="o", markersize=4, linestyle="none", label="unity gain")
    magnitude.axhline(0, color="0.5", linewidth=0.6)
    phase.axhline(-180, color="0.5", linewidth=0.6)
    phase.text(0.02, 0.05, "\n".join(margins), transform=phase.transAxes, fontsize=6,
               va="bottom", bbox={"facecolor": "white", "edgecolor": "0.8", "linewidth": 0.5})
    magnitude.set_ylabel("Loop gain (dB)")
    phase.set_ylabel("Phase (deg)")
    phase.set_xlabel("Frequency (Hz)")
    title = "Transimpedance OTA differential and common-mode loop gains"
    magnitude.set_title(title, fontsize=10)
    magnitude.legend(fontsize=6, ncol=2, loc="upper right")
    for axes in (magnitude, phase):
        axes.grid(True, which="major", linewidth=0.4)
        axes.grid(True, which="minor", linewidth=0.2, color="0.9")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    return save(fig, out, "ota_loop_gains.png", title, [root])


# ---- model bias error ------------------------------------------------------
CASES = {
    "natural":  "Natural case, 0 to 70 C",
    "junction": "Junction case, 70 C",
}


def bias_errors(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"no Monte Carlo file {path}")
    errors = {}
    with np.load(path) as data:
        for case in CASES:
            for corner in CORNERS:
                key = f"{corner}_{case}"
                if key not in data.files:
                    raise PlotError(f"{path}: no array {key} (has {', '.join(data.files)})")
                values = np.asarray(data[key], dtype=float).ravel()
                if values.size == 0 or not np.all(np.isfinite(values)):
                    raise PlotError(f"{path}: {key} is empty or not finite")
                errors[key] = values
    return errors


def plot_bias_error(errors, path, out):
    fig, panels = plt.subplots(1, 2, figsize=SIZE)
    for axes, (case, heading) in zip(panels, CASES.items()):
        values = [errors[f"{corner}_{case}"] for corner in CORNERS]
        edges = np.linspace(min(v.min() for v in values), max(v.max() for v in values), 81)
        for corner, error in zip(CORNERS, values):
            mean, sigma = np.mean(error), np.std(error)
            axes.hist(error, bins=edges, histtype="step", color=CORNERS[corner][1], linewidth=1,
                      density=True, label=f"{corner}, mean {mean:+.1f}, sigma {sigma:.1f} mV")
            print(f"  bias error {corner} {case}: {error.size} draws, mean {mean:+.2f} mV, sigma {sigma:.2f} mV")
        axes.set_title(heading, fontsize=9)
        axes.set_xlabel("Bias error (mV)")
        axes.grid(True, linewidth=0.3)
        axes.set_ylim(0, axes.get_ylim()[1] * 1.35)
        axes.legend(fontsize=6, loc="upper left")
    panels[0].set_ylabel("Density (1/mV)")
    count = min(v.size for v in errors.values())
    title = f"Model bias error, {count:,} draws a corner and case"
    fig.suptitle(title, fontsize=10)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    return save(fig, out, "model_bias_error.png", title, [path])


# ---- command line ----------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet figures from fresh signoff sim runs")
    parser.add_argument("--loop", required=True, help="signoff sim output of the loop bench with wave=1")
    parser.add_argument("--model", required=True, help="signoff sim output holding the nominal model runs")
    parser.add_argument("--ota", required=True, help="signoff sim output of the ota_loop bench with wave=1")
    parser.add_argument("--monte-carlo", required=True, help="bias_error.npz of model.monte_carlo")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    args = parser.parse_args(argv)

    out = Path(args.out)
    if not out.is_dir():
        print(f"plots: no output folder {out}", file=sys.stderr)
        return 1
    try:
        loop = loop_runs(args.loop)
        plot_loop(loop, args.loop, out)
        plot_reference(loop, args.loop, args.model, out)
        plot_ota(ota_runs(args.ota), args.ota, out)
        plot_bias_error(bias_errors(args.monte_carlo), args.monte_carlo, out)
    except (PlotError, spice.SimulationError) as failure:
        print(f"plots: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
