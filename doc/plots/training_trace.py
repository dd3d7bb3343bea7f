"""Generates doc/training_trace.png, the logic's bring-up from reset to READY on the link model, from a lane run's parameter file."""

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
OUTPUT = ROOT / "doc" / "training_trace.png"
MODEL = ROOT / "build" / "bin" / "hibex-model"

SEED = 1
STATES = ["RESET", "AGC", "CAL", "CDR", "READY", "FAIL"]
CODES = [("dac_code", "DAC", "black"), ("trim_d0", "trim d0", "tab:blue"), ("trim_d1", "trim d1", "tab:orange"),
         ("trim_e0", "trim e0", "tab:green"), ("trim_e1", "trim e1", "tab:purple")]


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: training_trace.py LANE_RUN_FOLDER")
    parameters = Path(sys.argv[1]) / "model_parameters.txt"
    if not parameters.is_file():
        sys.exit(f"{parameters} is missing")
    if not MODEL.is_file():
        sys.exit(f"{MODEL} is missing: run make model")
    corner = next((line.split()[1] for line in parameters.read_text().splitlines()
                   if line.startswith("corner ")), "?")

    with tempfile.TemporaryDirectory() as folder:
        trace = Path(folder) / "trace.csv"
        command = [str(MODEL), "train", "--parameters", str(parameters), "--trace", str(trace), "--seed", str(SEED)]
        result = subprocess.run(command, capture_output=True, text=True)
        if result.returncode != 0 or not trace.is_file():
            sys.exit(f"hibex-model train failed: {result.stderr.strip()}")
        data = np.genfromtxt(trace, delimiter=",", names=True)
    print(result.stdout, end="")
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}
    if figures.get("ready") != 1:
        sys.exit("hibex-model train did not reach READY")
    time = data["time_s"] * 1e6

    figure, (state, code, vctrl, trims) = plt.subplots(4, 1, figsize=(7, 7), dpi=100, sharex=True,
                                                        gridspec_kw=dict(height_ratios=[1, 1.3, 1, 1.3]))
    state.step(time, data["state"], where="post", color="black")
    state.set_yticks(range(5), STATES[:5], fontsize=8)
    state.set_ylim(-0.5, 4.5)

    code.step(time, data["pi_code"], where="post", color="tab:blue")
    code.set_ylabel("PI code")
    code.set_ylim(-2, 65)

    vctrl.plot(time, data["vctrl_v"] * 1e3, color="tab:red")
    vctrl.set_ylabel("vctrl (mV)")

    for column, label, colour in CODES:
        trims.step(time, data[column], where="post", color=colour, label=label, linewidth=1)
    trims.set_ylabel("signed code")
    trims.set_ylim(-33, 33)
    trims.legend(fontsize=7, ncol=5, loc="lower right")
    trims.set_xlabel("time from power-on reset (us)")

    for axes in (state, code, vctrl, trims):
        axes.grid(True, alpha=0.3)
    state.set_title(f"Bring-up on the link model, {corner}: READY at {figures['training_us']:.1f} us, "
                    f"PI code {figures['pi_code']:.0f}, DAC {figures['dac_code']:.0f}, seed {SEED}", fontsize=9)
    figure.tight_layout()
    figure.savefig(OUTPUT)


if __name__ == "__main__":
    main()
