"""Generates doc/lane_eye.png, the slicer-input eye of a lane run on transistors beside the model's, from the run's folder."""

import re
import subprocess
import sys
from io import BytesIO
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
OUTPUT = ROOT / "doc" / "lane_eye.png"
MEASURE = ROOT / "build" / "bin" / "hibex-measure"

UI = 625e-12
CLOCK_PERIOD = 2 * UI
MODEL_SHIFT = 70e-9  # the model carries the cable's 71 ns, the lane 1 ns


def measure(*arguments):
    result = subprocess.run([str(MEASURE), *map(str, arguments)], capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit(f"hibex-measure {arguments[0]} failed: {result.stderr.strip()}")
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}


def lane_timing(folder):
    log = (folder / "command.log").read_text()
    line = re.search(r"^lane timing \(ns\): (.*)$", log, re.M)
    corner = re.search(r"^lane at (\S+): vdd ([\d.]+) V", log, re.M)
    if not line or not corner:
        sys.exit(f"{folder / 'command.log'} holds no lane timing")
    timing = {name: float(value) * 1e-9 for name, value in re.findall(r"(\w+) ([-\d.]+)", line.group(1))}
    return corner.group(1), float(corner.group(2)), timing


def parameter(folder, name):
    for line in (folder / "model_parameters.txt").read_text().splitlines():
        words = line.split()
        if words and words[0] == name:
            return float(words[1])
    sys.exit(f"model_parameters.txt has no {name}")


def read_wave(path, columns):
    with open(path) as wave:
        names = wave.readline().split()
    missing = [column for column in columns if column not in names]
    if missing:
        sys.exit(f"{path} has no column {', '.join(missing)}")
    data = np.loadtxt(path, skiprows=1, usecols=[names.index("time")] + [names.index(c) for c in columns])
    return data[:, 0], data[:, 1:]


def fold(axes, time, signal, instant, start, stop, colour):
    """Overlays two UI of the signal about every sampling instant in the window."""
    first = int(np.ceil((start - instant) / UI)) + 1
    last = int(np.floor((stop - instant) / UI)) - 1
    for bit in range(first, last + 1):
        centre = instant + bit * UI
        inside = (time >= centre - UI) & (time <= centre + UI)
        axes.plot((time[inside] - centre) / UI, signal[inside] * 1e3, color=colour, linewidth=0.5, alpha=0.5)
    return last - first + 1


def eye_panel(axes, wave, pos, neg, clock, vdd, aperture, start, stop, colour, title):
    options = ["--start", f"{start:.6e}", "--stop", f"{stop:.6e}"]
    phase = measure("phase", "--wave", wave, "--signal", clock, "--threshold", vdd / 2, "--edge", "rise",
                    "--period", CLOCK_PERIOD, *options)["phase_ps"] * 1e-12 + aperture
    instant = phase + np.ceil((start - phase) / CLOCK_PERIOD) * CLOCK_PERIOD
    pair = ["--pos", pos] + (["--neg", neg] if neg else [])
    eye = measure("eye", "--wave", wave, *pair, "--ui", UI, "--instant", f"{instant:.6e}", *options)
    margin = measure("margin", "--wave", wave, *pair, "--ui", UI, "--instant", f"{instant:.6e}", *options)

    time, columns = read_wave(wave, [pos] + ([neg] if neg else []))
    signal = columns[:, 0] - columns[:, 1] if neg else columns[:, 0]
    bits = fold(axes, time, signal, instant, start, stop, colour)

    height = eye["eye_height_mv"]
    axes.axvline(0, color="black", linewidth=0.8, linestyle="--")
    axes.axhline(0, color="gray", linewidth=0.5, alpha=0.5)
    axes.annotate("", (0, -height / 2), (0, height / 2), arrowprops=dict(arrowstyle="<->", color="black"))
    axes.text(0.04, 0, f"{height:.0f} mV", color="black", va="center")
    axes.set_title(f"{title}\nheight {height:.0f} mV, margin {margin['sampling_margin_ps']:.0f} ps, "
                   f"{bits} bits", fontsize=9)
    axes.set_xlim(-1, 1)
    axes.set_xlabel("time from the sampling instant (UI)")
    axes.grid(True, alpha=0.3)


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: lane_eye.py LANE_RUN_FOLDER")
    folder = Path(sys.argv[1])
    for name in ("lane/lane.dat", "model_eye.dat", "command.log", "model_parameters.txt"):
        if not (folder / name).is_file():
            sys.exit(f"{folder / name} is missing")
    if not MEASURE.is_file():
        sys.exit(f"{MEASURE} is missing: run make measure")
    corner, vdd, timing = lane_timing(folder)
    aperture = parameter(folder, "aperture")
    start, stop = timing["hold_release"], timing["stop"] - UI

    figure, (lane, model) = plt.subplots(1, 2, figsize=(9, 4), dpi=100, sharey=True)
    eye_panel(lane, folder / "lane" / "lane.dat", "v(xslice.slc_p)", "v(xslice.slc_n)", "v(xslice.xclock.ck0)", vdd,
              aperture, start, stop, "tab:blue", f"Lane on transistors, {corner}")
    eye_panel(model, folder / "model_eye.dat", "v(slc)", None, "v(ck0)", vdd, aperture,
              start + MODEL_SHIFT, stop + MODEL_SHIFT, "tab:green", f"Link model, {corner}, noise and jitter off")
    lane.set_ylabel("slicer input, differential (mV)")
    figure.tight_layout()
    # A palette of 128 colours keeps the overlaid traces under 200 kB.
    buffer = BytesIO()
    figure.savefig(buffer, format="png")
    Image.open(buffer).convert("RGB").quantize(colors=128).save(OUTPUT, optimize=True)


if __name__ == "__main__":
    main()
