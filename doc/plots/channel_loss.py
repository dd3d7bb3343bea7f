"""Generates doc/channel_loss.png, the channel's differential insertion loss from an ngspice AC run."""

import subprocess
import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
OUTPUT = ROOT / "doc" / "channel_loss.png"

DECK = """* channel insertion loss
.include {channel}
Vsource pattern_p pattern_n dc 0 ac 1
Rsource_p pattern_p in_p 50
Rsource_n pattern_n in_n 50
Xchannel in_p in_n out_p out_n 0 channel flight=1n
Rload_p out_p 0 50
Rload_n out_n 0 50
.control
set num_threads=1
ac lin 400 5e6 2e9
let s21 = 2 * mag(v(out_p) - v(out_n))
wrdata loss.dat s21
.endc
.end
"""


def main():
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        (folder / "loss.sp").write_text(DECK.format(channel=ROOT / "benches" / "channel.sp"))
        result = subprocess.run(["ngspice", "-b", "loss.sp"], cwd=folder, capture_output=True, text=True)
        if result.returncode != 0 or not (folder / "loss.dat").is_file():
            sys.exit(f"ngspice failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
        data = np.loadtxt(folder / "loss.dat")
    frequency, loss = data[:, 0], -20 * np.log10(data[:, 1])
    nyquist = np.interp(800e6, frequency, loss)

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.plot(frequency / 1e9, loss, color="tab:blue")
    axes.plot([0.8], [nyquist], "o", color="tab:red")
    axes.annotate(f"{nyquist:.1f} dB at 800 MHz", (0.8, nyquist), textcoords="offset points", xytext=(12, -16))
    axes.set_xlim(0, 2)
    axes.set_ylim(0, max(35, loss.max() + 1))
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("differential insertion loss (dB)")
    axes.set_title("Channel, flight 1 ns, 100 ohm matched (ngspice AC)")
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUTPUT)


if __name__ == "__main__":
    main()
