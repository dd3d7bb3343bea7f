#!/usr/bin/env python3
"""Writes the made-up analog parameter file that the model's tests and the logic bench use.

The values are round numbers chosen so that the answers can be worked by hand; they are
no corner's measurement. The pulse is a 0.2 V bit with 0.5 UI linear edges, so PRBS7
through it is NRZ at +-0.2 V with straight transitions that cross zero 0.25 UI after
each bit starts (bench flight and pulse_start included)."""
import sys

UI = 625e-12
PERIOD = 2 * UI
STEP = UI / 8


def phases(offset):
    return [(offset + code * PERIOD / 64) % PERIOD for code in range(64)]


def entries():
    pulse = [0.0, 0.05, 0.1, 0.15, 0.2, 0.2, 0.2, 0.2, 0.2, 0.15, 0.1, 0.05, 0.0, 0.0]
    ck0 = 100e-12
    return [
        ("corner", ["test"]),
        ("vdd", [1.8]),
        ("temp", [27]),
        ("ui", [UI]),
        ("clock_period", [PERIOD]),
        ("tx_start", [2e-9]),
        ("tx_vppd", [0.8]),
        ("bench_flight", [1e-9]),
        ("pulse_vctrl", [0.9]),
        ("pulse_step", [STEP]),
        ("pulse_start", [1.1e-9]),
        ("pulse", pulse),
        ("vga_vctrl", [0.5, 0.7, 0.9, 1.1, 1.3]),
        ("vga_gain_db", [-6, -1.5, 3, 7.5, 12]),
        ("rect_swing", [0, 0.2, 0.4, 0.6, 0.8]),
        ("rect_error", [-0.1, -0.05, 0, 0.05, 0.1]),
        ("rect_tau", [24e-9]),
        ("ota_input", [-0.1, -0.01, 0, 0.01, 0.1]),
        ("ota_current", [4e-6, 2e-7, 0, -2e-7, -4e-6]),
        ("loop_cap", [1e-12]),
        ("vctrl_range", [0.5, 1.3]),
        ("chain_offset", [0.010]),
        ("dac_offset", [code * 1e-3 for code in range(-31, 32)]),
        ("slicer_offset", [0.003, -0.003, 0.001, -0.001]),
        ("trim_offset", [code * 4e-3 for code in range(-15, 16)]),
        ("aperture", [20e-12]),
        ("sensitivity", [2e-3]),
        ("noise_rms", [1e-3]),
        ("phase_d0", phases(ck0)),
        ("phase_e0", phases(ck0 + PERIOD / 4)),
        ("phase_d1", phases(ck0 + PERIOD / 2)),
        ("phase_e1", phases(ck0 + 3 * PERIOD / 4)),
    ]


def write(path):
    lines = ["# Own test input, written by tests/cases/model/make_parameters.py: made-up round",
             "# numbers for the model's tests and the logic bench, not a corner's measurement."]
    for name, values in entries():
        lines.append(name + " " + " ".join(value if isinstance(value, str) else f"{value:.9g}" for value in values))
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: make_parameters.py OUTPUT...")
    for output in sys.argv[1:]:
        write(output)
