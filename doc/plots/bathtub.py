"""Generates doc/bathtub.png, the link model's bathtub at the codes it trains to, from a lane run's parameter file."""

import re
import subprocess
import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
OUTPUT = ROOT / "doc" / "bathtub.png"
MODEL = ROOT / "build" / "bin" / "hibex-model"

BITS = 1 << 20
SEED = 1
FLOOR = -40  # log10 axis limit; the estimates at the centre lie far below it


def entries_of(parameters):
    for line in parameters.read_text().splitlines():
        words = line.split()
        if words and words[0] in ("corner", "noise_rms"):
            yield words[0], words[1]


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: bathtub.py LANE_RUN_FOLDER")
    parameters = Path(sys.argv[1]) / "model_parameters.txt"
    if not parameters.is_file():
        sys.exit(f"{parameters} is missing")
    if not MODEL.is_file():
        sys.exit(f"{MODEL} is missing: run make model")
    entries = dict(entries_of(parameters))

    with tempfile.TemporaryDirectory() as folder:
        table = Path(folder) / "bathtub.csv"
        command = [str(MODEL), "bathtub", "--parameters", str(parameters), "--out", str(table),
                   "--bits", str(BITS), "--seed", str(SEED)]
        result = subprocess.run(command, capture_output=True, text=True)
        if result.returncode != 0 or not table.is_file():
            sys.exit(f"hibex-model bathtub failed: {result.stderr.strip()}")
        data = np.loadtxt(table, delimiter=",", skiprows=1)
    print(result.stdout, end="")
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}
    offset, estimate = data[:, 0], data[:, 1]

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.plot(offset, np.maximum(estimate, FLOOR), "o-", color="tab:blue", markersize=3)
    axes.axhline(-12, color="tab:red", linewidth=0.8)
    opened = offset[estimate <= -12]
    if opened.size:
        axes.annotate("", (opened.min(), -12), (opened.max(), -12),
                      arrowprops=dict(arrowstyle="<->", color="tab:red"))
        axes.text(0, -10.5, f"{figures['eye_width_ui_at_1e12']:.3f} UI at 1e-12", color="tab:red", ha="center")
    axes.set_xlim(-0.5, 0.5)
    axes.set_ylim(FLOOR, 0)
    axes.set_xlabel("data sampling instant from the trained one (UI)")
    axes.set_ylabel(f"estimated log10 error rate (floor {FLOOR})")
    axes.set_title(f"Link model bathtub, {entries.get('corner', '?')}, PI code {figures['pi_code']:.0f}, "
                   f"2^20 bits a point\nnoise {float(entries['noise_rms']) * 1e3:.2f} mV rms, "
                   f"random jitter 1.5 ps rms, seed {SEED}", fontsize=9)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUTPUT)


if __name__ == "__main__":
    main()
