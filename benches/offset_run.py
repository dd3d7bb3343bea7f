#!/usr/bin/env python3
import argparse
import math
import re
import shutil
import statistics
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import benchlib
import decks
from benchlib import BenchError, inform

CONFIG = "signoff/hibex.toml"
SLICERS = ("d0", "d1", "e0", "e1")
CLOCK_PHASE = {"d0": 0.0, "e0": 0.25, "d1": 0.5, "e1": 0.75}  # of a clock period, as ck0, ck90, ck180, ck270
CLOCK_PERIOD = decks.CLOCK_PERIOD
CLOCK_EDGE = decks.CLOCK_EDGE
FIRST_RISE = 300e-12
DECISION_TIME = 500e-12
SLICER_SOURCE = 300

# SEARCHES
# Brackets are at the slicer input. The offset at code 0 takes a wide bracket, the
# codes around the cancelling point and the residual a narrow one.
OFFSET_BRACKET = 0.08
OFFSET_STEPS = 11
TRIM_STEPS = 9
TRIM_SPAN = 0.012
TRIM_ROUNDS = 4
CALIBRATION_ATTEMPTS = 3
NOISE_SEEDS = 8
RESIDUAL_BRACKET = 0.06
RESIDUAL_STEPS = 11
THIRD_BRACKET = 0.008
THIRD_STEPS = 7
DIRECT_STEPS = 11
RESIDUAL_LIMIT = 0.012  # DR-7

# CORNERS
# other_vctrl is the gain-loop bench's settled vctrl at the other temperature
# (doc/notes/gain_loop.md); where none was run, vctrl stays where the calibration held it.
CORNERS = {
    "tt": dict(signoff=["--corner", "tt"], other_temp=None, other_vctrl=None),
    "ss_hot": dict(signoff=["--corner", "ss_hot"], other_temp=-40.0, other_vctrl=0.7280),
    "ff_cold": dict(signoff=["--corner", "ff_cold"], other_temp=150.0, other_vctrl=1.0498),
    "ff_1v71_150": dict(signoff=["--corner", "ff_cold", "--at", "temp=150", "--at", "vdd=1.71"],
                        other_temp=-40.0, other_vctrl=None),
}


# SIGNOFF HEADERS

def signoff_sim(bench, corner, folder, samples=None):
    argv = ["signoff", "sim", CONFIG, bench, *CORNERS[corner]["signoff"], "--out", str(folder), "-j", "1"]
    if samples:
        argv += ["--samples", str(samples)]
    inform("$ " + " ".join(argv))
    Path(folder).parent.mkdir(parents=True, exist_ok=True)
    result = subprocess.run(argv, cwd=benchlib.ROOT, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    (Path(folder).parent / f"{bench}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"signoff sim {bench} at {corner} failed: {result.stderr.strip()[-400:]}")
    return result.stdout


def sample_headers(corner, folder, seeds):
    """The header that signoff writes for each mismatch sample, read from the pad bench's decks."""
    decks = sorted(Path(folder).glob("spec/pad/*_sample_*/run.sp"))
    if len(decks) < seeds:
        # signoff draws at least two samples
        signoff_sim("pad", corner, folder, samples=max(seeds, 2))
        decks = sorted(Path(folder).glob("spec/pad/*_sample_*/run.sp"))
    headers = {}
    for deck in decks:
        seed = int(deck.parent.name.rsplit("_", 1)[1])
        lines = deck.read_text().splitlines()
        end = next((index for index, line in enumerate(lines) if line.strip() == ".include cells.spice"), None)
        if end is None:
            raise BenchError(f"{deck} has no cells include")
        header = "\n".join(lines[:end]) + "\n"
        if not re.search(r"^\.param MC_MM_SWITCH=1\s*$", header, re.MULTILINE):
            raise BenchError(f"{deck} does not draw mismatch")
        if not re.search(rf"^\.option seed={seed}\s*$", header, re.MULTILINE):
            raise BenchError(f"{deck} does not carry seed {seed}")
        headers[seed] = (header, (deck.parent / "cells.spice").resolve())
    missing = [seed for seed in range(1, seeds + 1) if seed not in headers]
    if missing:
        raise BenchError(f"signoff wrote no sample decks for seeds {missing}")
    return headers


def header_value(header, pattern):
    match = re.search(pattern, header, re.MULTILINE)
    if not match:
        raise BenchError(f"the header gives no {pattern}")
    return float(match.group(1))


# BASE PARAMETERS

def base_parameters(corner, folder):
    """The blocks bench's parameter file at the corner, from its own run unless one is there."""
    found = sorted(Path(folder).glob("spec/blocks/*/model_parameters.txt"))
    if not found:
        signoff_sim("blocks", corner, folder)
        found = sorted(Path(folder).glob("spec/blocks/*/model_parameters.txt"))
    if len(found) != 1:
        raise BenchError(f"{folder} holds {len(found)} blocks parameter files")
    return found[0]


def read_parameters(path):
    entries = []
    for line in Path(path).read_text().splitlines():
        text = line.split("#", 1)[0].split()
        if text:
            entries.append((text[0], text[1:]))
    return entries


def write_parameters(path, entries, replaced):
    lines = ["# blocks parameters with the offsets of one mismatch sample (benches/offset_run.py)"]
    for name, values in entries:
        if name in replaced:
            values = [f"{value:.9g}" for value in replaced[name]]
        lines.append(f"{name} {' '.join(values)}")
    Path(path).write_text("\n".join(lines) + "\n")


def vga_gain(entries, vctrl):
    """The model's linear VGA gain at vctrl, interpolated in dB as the model does."""
    table = dict(entries)
    points = [float(value) for value in table["vga_vctrl"]]
    gains = [float(value) for value in table["vga_gain_db"]]
    if vctrl <= points[0]:
        return 10 ** (gains[0] / 20)
    if vctrl >= points[-1]:
        return 10 ** (gains[-1] / 20)
    for index in range(1, len(points)):
        if vctrl <= points[index]:
            share = (vctrl - points[index - 1]) / (points[index] - points[index - 1])
            return 10 ** ((gains[index - 1] + share * (gains[index] - gains[index - 1])) / 20)
    raise BenchError("vga_vctrl does not rise")


def train(folder, parameters, name, seed=1):
    tool = benchlib.MODEL_TOOL
    if not tool.is_file():
        raise BenchError(f"{tool} is missing (make model)")
    returncode, stdout, stderr, _ = benchlib.run_process(
        [str(tool), "train", "--parameters", str(parameters), "--seed", str(seed)], cwd=folder)
    (Path(folder) / f"{name}.log").write_text(stdout + stderr)
    if returncode != 0:
        raise BenchError(f"hibex-model train on {parameters} failed: {stderr.strip()[-300:]}")
    figures = benchlib.parse_figures(stdout)
    for key in ("ready", "cal_fail", "dac_code", "vctrl_v", *[f"trim_{slicer}" for slicer in SLICERS]):
        if key not in figures:
            raise BenchError(f"hibex-model train printed no {key} ({name})")
    return figures


# DECK PIECES

def trim_levels(code):
    return decks.trim_bits(code)


def control_lines(node, level=0):
    return f"V{node} {node}_source 0 {'{vdd}' if level else '0'}\nR{node} {node}_source {node} 1k\nCw_{node} {node} vss 5f"


def clock_source(name, phase):
    rise = FIRST_RISE + phase * CLOCK_PERIOD - CLOCK_EDGE / 2
    width = CLOCK_PERIOD / 2 - CLOCK_EDGE
    return (f"Vclock_{name} clock_{name}_source 0 pulse(0 {{vdd}} {rise:.4e} {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} "
            f"{width:.4e} {CLOCK_PERIOD:.4e})\nRclock_{name} clock_{name}_source clock_{name} 50\n"
            f"Cw_clock_{name} clock_{name} vss 15f")


def slicer_instances(inputs):
    """The four slicers, first in every deck of a sample so that the kit draws their
    mismatch first and the same in every deck; inputs maps a slicer to its input nets."""
    lines = []
    for name in SLICERS:
        positive, negative = inputs[name]
        trims = " ".join(f"trim_{name}{bit}" for bit in (4, 3, 2, 1, 0))
        lines.append(f"x{name} {positive} {negative} clock_{name} {trims} q_{name} vdd vss slicer")
    return "\n".join(lines)


def slicer_support(phased):
    lines = []
    for name in SLICERS:
        lines.append(clock_source(name, CLOCK_PHASE[name] if phased else 0.0))
        lines += [control_lines(f"trim_{name}{bit}") for bit in (4, 3, 2, 1, 0)]
        lines.append(f"Cw_q_{name} q_{name} vss 4f")
    return "\n".join(lines)


def set_trim_lines(name, code, vdd):
    return [f"alter vtrim_{name}{bit} dc = {level * vdd:.4f}"
            for bit, level in zip((4, 3, 2, 1, 0), trim_levels(code))]


def deck_text(header, cells, title, body, control):
    return (f"* offset run {title}\n{header}.include {cells}\n.include {benchlib.ROOT / 'analog' / 'rx_slice.sp'}\n"
            f".include {benchlib.BENCHES / 'bench_sources.sp'}\n"
            f"{body}\n.control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\noption numdgt=9\n"
            + "\n".join(control) + "\nrusage all\nquit\n.endc\n.end\n")


def chain_body(vctrl, phased=True):
    """Pads to slicers: the pads from a floating DC source behind 2 x 50 ohm, cal_en
    and the DAC from their own sources, vctrl held, the four slicers on the VGA."""
    dac = decks.dac_sweep_lines()
    return f"""
{slicer_instances({name: ("slc_p", "slc_n") for name in SLICERS})}
Vdd vdd 0 {{vdd}}
Vss vss 0 0
{decks.bias_lines(decks.FRONT_LOADS)}
Vinput input_p input_n dc 0
Rinput_p input_p pad_p 50
Rinput_n input_n pad_n 50
Cinput_p pad_p vss 200f
Cinput_n pad_n vss 200f
{control_lines("hold", 1)}
{control_lines("cal_en", 1)}
{dac}
xfront pad_p pad_n nb_ctle nb_vga nb_rect nb_loop hold cal_en
+ dac5 dac4 dac3 dac2 dac1 dac0 vctrl slc_p slc_n vdd vss rx_front
Vforce vctrl 0 {vctrl:.6f}
{slicer_support(phased)}
"""


def slicer_body(common_mode):
    """The same four slicers, each from its own source behind 300 ohm about the chain's
    slicer-input common mode, on in-phase clocks. The chain is left out, and its
    mismatch with it; the slicers keep theirs, since they come first."""
    inputs = {name: (f"in_{name}_p", f"in_{name}_n") for name in SLICERS}
    lines = [slicer_instances(inputs), "Vdd vdd 0 {vdd}", "Vss vss 0 0",
             f"Vcm input_cm 0 {common_mode:.6f}"]
    for name in SLICERS:
        lines += [f"Vhalf_{name}_p source_{name}_p input_cm 0",
                  f"Vhalf_{name}_n input_cm source_{name}_n 0",
                  f"Rin_{name}_p source_{name}_p in_{name}_p {SLICER_SOURCE}",
                  f"Rin_{name}_n source_{name}_n in_{name}_n {SLICER_SOURCE}",
                  f"Cw_in_{name}_p in_{name}_p vss 5f",
                  f"Cw_in_{name}_n in_{name}_n vss 5f"]
    return "\n".join(lines) + "\n" + slicer_support(phased=False) + "\n"


def decision_time(name, decision, phased):
    phase = CLOCK_PHASE[name] if phased else 0.0
    return FIRST_RISE + (phase + decision - 1) * CLOCK_PERIOD + DECISION_TIME


def parallel_bisection(tag, brackets, steps, decision):
    """One bisection for each slicer of the slicer deck, side by side, each on its own input.

    Every step is a fresh transient from the operating point with the inputs held,
    and each decision is read at the latch nodes 500 ps after the clock edge. Shell
    variables carry the brackets across the plots."""
    stop = decision_time("d0", decision, False) + 20e-12
    lines = []
    for name in SLICERS:
        low, high = brackets[name]
        lines += [f"set low_{name} = {low:.9g}", f"set high_{name} = {high:.9g}"]
    lines.append(f"repeat {steps}")
    for name in SLICERS:
        lines += [f"let middle = ($low_{name} + $high_{name}) / 2",
                  f'set middle_{name} = "$&middle"',
                  "let half = middle / 2",
                  f"alter vhalf_{name}_p dc = $&half",
                  f"alter vhalf_{name}_n dc = $&half"]
    lines.append(f"tran 5p {stop:.4e} 0 5p")
    for name in SLICERS:
        lines += [f"let latch = v(x{name}.latch_n) - v(x{name}.latch_p)",
                  f"meas tran decision_{name} find latch at={decision_time(name, decision, False):.5e}",
                  f"if decision_{name} > 0",
                  f"set high_{name} = $middle_{name}",
                  "else",
                  f"set low_{name} = $middle_{name}",
                  "end"]
    lines += ["destroy all", "end"]
    lines.append(f'echo "{tag} $low_d0 $high_d0 $low_d1 $high_d1 $low_e0 $high_e0 $low_e1 $high_e1"')
    return lines


def read_brackets(log, tag, brackets):
    """Thresholds of one parallel bisection; a threshold at the edge of its bracket fails."""
    rows = benchlib.echoed(log, tag)
    if len(rows) != 1 or len(rows[0]) != 8:
        raise BenchError(f"{log.name}: {len(rows)} '{tag}' lines")
    thresholds = {}
    for index, name in enumerate(SLICERS):
        low, high = rows[0][2 * index], rows[0][2 * index + 1]
        bracket_low, bracket_high = brackets[name]
        margin = 1e-3 * (bracket_high - bracket_low)
        if low - bracket_low < margin or bracket_high - high < margin:
            raise BenchError(f"{log.name}: slicer {name} of '{tag}' ends at the edge of its bracket "
                             f"({bracket_low * 1000:.2f} to {bracket_high * 1000:.2f} mV)")
        thresholds[name] = (low + high) / 2
    return thresholds


def run_deck(folder, name, text):
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(text)
    start = benchlib.thread_cpu_seconds()
    log = benchlib.run_ngspice(deck)
    return log, benchlib.thread_cpu_seconds() - start


# SAMPLE

class Sample:
    def __init__(self, corner, seed, header, cells, folder, vctrl, parameters, other_temp, other_vctrl):
        self.corner, self.seed, self.header, self.cells = corner, seed, header, cells
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text("set num_threads=1\n")
        self.vctrl, self.parameters = vctrl, parameters
        self.temp = header_value(header, r"^\.temp\s+(\S+)")
        self.vdd = header_value(header, r"^\.param vdd=(\S+)")
        self.other_temp, self.other_vctrl = other_temp, other_vctrl
        self.cpu = {}

    def deck(self, name, body, control):
        text = deck_text(self.header, self.cells, f"{self.corner} seed {self.seed} {name}", body, control)
        log, spent = run_deck(self.folder, name, text)
        self.cpu[name] = self.cpu.get(name, 0.0) + spent
        return log

    # CHAIN, CODE SWEEP
    def measure_chain(self):
        """v(ctle) and v(slc) differentials with cal_en set for every DAC code, one DC
        sweep, and the pads' DC gain to the slicer input with cal_en low."""
        codes = self.folder / "chain_codes.dat"
        pads = self.folder / "chain_pads.dat"
        control = ["dc vcode -31 31 1",
                   "let ctle = v(xfront.ctle_p) - v(xfront.ctle_n)",
                   "let slc = v(slc_p) - v(slc_n)",
                   "let cm = (v(slc_p) + v(slc_n)) / 2",
                   f"wrdata {codes.name} ctle slc cm",
                   "alter vcode dc = 0",
                   "alter vcal_en dc = 0",
                   "dc vinput -0.01 0.01 0.01",
                   "let slc = v(slc_p) - v(slc_n)",
                   f"wrdata {pads.name} slc"]
        self.deck("chain", chain_body(self.vctrl), control)
        sweep = benchlib.read_wave(codes)
        if [round(float(code)) for code in sweep["v-sweep"]] != list(range(-31, 32)):
            raise BenchError(f"{codes.name} does not hold every DAC code")
        self.ctle = [float(value) for value in sweep["ctle"]]
        self.slc = [float(value) for value in sweep["slc"]]
        self.common_mode = float(sweep["cm"][31])
        pad = benchlib.read_wave(pads)
        if len(pad["slc"]) != 3:
            raise BenchError(f"{pads.name} does not hold three points")
        self.pad_gain = float(pad["slc"][2] - pad["slc"][0]) / 0.02
        self.cal_low_zero = float(pad["slc"][1])
        inform(f"seed {self.seed}: chain {self.ctle[31] * 1000:.2f} mV at the CTLE, {self.slc[31] * 1000:.2f} mV "
               f"at the slicers ({self.cal_low_zero * 1000:.2f} mV with cal_en low), DAC +31 adds "
               f"{(self.slc[62] - self.slc[31]) * 1000:.1f} mV there, pad gain {self.pad_gain:.3f}")

    # SLICERS AT THE CALIBRATION TEMPERATURE
    def bisect_codes(self, tag, codes, expected_step):
        """Each slicer's threshold at its own trim code, all four in one run."""
        brackets, control = {}, []
        for name in SLICERS:
            code = codes[name]
            expected = self.thresholds[name][0] - code * expected_step
            span = TRIM_SPAN + 0.5 * abs(code) * expected_step
            brackets[name] = (expected - span, expected + span)
            control += set_trim_lines(name, code, self.vdd)
        control += parallel_bisection("trim", brackets, TRIM_STEPS, 2)
        log = self.deck(f"slicer_{tag}", slicer_body(self.common_mode), control)
        found = read_brackets(log, "trim", brackets)
        for name in SLICERS:
            self.thresholds[name][codes[name]] = found[name]

    def added(self, name):
        return {code: self.thresholds[name][0] - value for code, value in self.thresholds[name].items()}

    def measure_slicers(self, entries, base_table):
        """Each slicer's threshold at code 0, then the calibration on the model and trim
        codes measured until two adjacent codes bracket what each slicer sees at the
        DAC code that the logic chose. Noise in the model can move the DAC code by one
        when the trim table changes, so the two repeat until it holds."""
        self.thresholds = {name: {} for name in SLICERS}
        first = {name: (-OFFSET_BRACKET, OFFSET_BRACKET) for name in SLICERS}
        control = parallel_bisection("offset", first, OFFSET_STEPS, 2)
        log = self.deck("slicer_offset", slicer_body(self.common_mode), control)
        for name, value in read_brackets(log, "offset", first).items():
            self.thresholds[name][0] = value

        self.base_table = base_table
        base_step = (base_table[30] - base_table[0]) / 30
        self.dac_history = []
        measured_round = 0
        self.entries = entries
        for attempt in range(CALIBRATION_ATTEMPTS):
            dac, runs = self.train(entries, f"attempt_{attempt + 1}")
            self.dac_history.append(dac)
            needed = {name: self.thresholds[name][0] - self.slc[dac + 31] for name in SLICERS}
            measured_any = False
            for _ in range(TRIM_ROUNDS):
                codes, open_names = {}, []
                for name in SLICERS:
                    added = self.added(name)
                    code = next_trim_code(added, needed[name], base_step)
                    if code is None:
                        codes[name] = max(added, key=abs) if len(added) > 1 else (1 if needed[name] >= 0 else -1)
                    else:
                        codes[name] = code
                        open_names.append(name)
                if not open_names:
                    break
                measured_round += 1
                measured_any = True
                self.bisect_codes(f"trim_{measured_round}", codes, base_step)
            if not measured_any and attempt > 0:
                break
        self.final = runs
        inform(f"seed {self.seed}: slicer offsets " + ", ".join(
            f"{name} {-self.thresholds[name][0] * 1000:.2f}" for name in SLICERS) + " mV; DAC codes "
            f"{self.dac_history}; measured trims " + "; ".join(
                f"{name} " + " ".join(f"{code:+d}" for code in sorted(self.thresholds[name])) for name in SLICERS))

    def trim_table(self, name):
        """trim_offset for codes -15..+15 of one slicer: its measured codes, linear between
        them, and the blocks bench's increments beyond them, where only the sign counts."""
        added = self.added(name)
        codes = sorted(added)
        base_table = self.base_table
        table = []
        for code in range(-15, 16):
            if code in added:
                table.append(added[code])
            elif code > codes[-1]:
                table.append(added[codes[-1]] + base_table[code + 15] - base_table[codes[-1] + 15])
            elif code < codes[0]:
                table.append(added[codes[0]] + base_table[code + 15] - base_table[codes[0] + 15])
            else:
                below = max(point for point in codes if point < code)
                above = min(point for point in codes if point > code)
                share = (code - below) / (above - below)
                table.append(added[below] + share * (added[above] - added[below]))
        return table

    # CALIBRATION ON THE MODEL
    def train(self, entries, tag):
        """The logic's calibration on the model, once with each slicer's own trim table.

        The model takes one trim table for the four slicers, and the slicers' steps differ
        by up to a third at one code, so each run gives one slicer its own. The DAC search
        runs with every trim at code 0, but the trim searches before it shift the model's
        noise, so a run whose DAC code differs from the first run's is repeated with
        other noise seeds until it agrees."""
        gain = vga_gain(entries, self.vctrl)
        common = {"chain_offset": [self.slc[31] / gain],
                  "dac_offset": [(value - self.slc[31]) / gain for value in self.slc],
                  "slicer_offset": [-self.thresholds[name][0] for name in SLICERS]}
        runs, dac = {}, None
        for name in SLICERS:
            path = self.folder / f"parameters_{tag}_{name}.txt"
            write_parameters(path, self.entries, dict(common, trim_offset=self.trim_table(name)))
            for noise_seed in range(1, NOISE_SEEDS + 1):
                figures = train(self.folder, path, f"train_{tag}_{name}", noise_seed)
                figures["noise_seed"] = noise_seed
                if dac is None:
                    dac = round(figures["dac_code"])
                if round(figures["dac_code"]) == dac:
                    break
            else:
                raise BenchError(f"seed {self.seed}: slicer {name}'s calibration never chose DAC {dac} "
                                 f"in {NOISE_SEEDS} noise seeds")
            runs[name] = figures
        return dac, runs

    def calibrate(self):
        runs = self.final
        self.dac = round(runs["d0"]["dac_code"])
        self.trims = {name: round(runs[name][f"trim_{name}"]) for name in SLICERS}
        self.noise_seeds = {name: runs[name]["noise_seed"] for name in SLICERS}
        self.ready = all(figures["ready"] == 1 for figures in runs.values())
        self.cal_fail = any(figures["cal_fail"] != 0 for figures in runs.values())
        self.interpolated = [name for name in SLICERS if self.trims[name] not in self.thresholds[name]]
        inform(f"seed {self.seed}: logic chose DAC {self.dac}, trims " +
               ", ".join(f"{name} {self.trims[name]}" for name in SLICERS) +
               f"; ready {int(self.ready)}, cal_fail {int(self.cal_fail)}")

    # RESIDUAL AT FIXED CODES
    def residual(self, direct=False):
        """At the calibrated codes: the chain's slicer-input differential and each slicer's
        threshold at the calibration temperature and after the move to the other end."""
        temps = [self.temp] + ([self.other_temp] if self.other_temp is not None else [])
        control = [f"alter vcode dc = {self.dac}"]
        for temp in temps:
            vctrls = [self.vctrl]
            if temp != self.temp and self.other_vctrl is not None:
                vctrls.append(self.other_vctrl)
            control.append(f"option temp={temp}")
            for vctrl in vctrls:
                control += [f"alter vforce dc = {vctrl:.6f}", "op", "let slc = v(slc_p) - v(slc_n)",
                            f'echo "fixed {temp} {vctrl} $&slc"']
        log = self.deck("chain_fixed", chain_body(self.vctrl), control)
        self.fixed = {(row[0], round(row[1], 6)): row[2] for row in benchlib.echoed(log, "fixed")}

        control = []
        for name in SLICERS:
            control += set_trim_lines(name, self.trims[name], self.vdd)
        brackets_by_temp = {}
        for index, temp in enumerate(temps):
            second = {name: (-RESIDUAL_BRACKET + self.fixed[(temp, round(self.vctrl, 6))],
                             RESIDUAL_BRACKET + self.fixed[(temp, round(self.vctrl, 6))]) for name in SLICERS}
            brackets_by_temp[temp] = second
            control.append(f"option temp={temp}")
            control += parallel_bisection(f"second{index}", second, RESIDUAL_STEPS, 2)
            for name in SLICERS:
                control += [f"let centre = ($low_{name} + $high_{name}) / 2",
                            f"let third_low = centre - {THIRD_BRACKET}",
                            f"let third_high = centre + {THIRD_BRACKET}",
                            f'set third_low_{name} = "$&third_low"',
                            f'set third_high_{name} = "$&third_high"']
            control += [f'echo "third_bracket{index} ' + " ".join(
                f"$third_low_{name} $third_high_{name}" for name in SLICERS) + '"']
            control += third_bisection(index)
        log = self.deck("slicer_fixed", slicer_body(self.common_mode), control)

        self.residuals = {}
        for index, temp in enumerate(temps):
            second = read_brackets(log, f"second{index}", brackets_by_temp[temp])
            row = benchlib.echoed(log, f"third_bracket{index}")[0]
            third_brackets = {name: (row[2 * k], row[2 * k + 1]) for k, name in enumerate(SLICERS)}
            third = read_brackets(log, f"third{index}", third_brackets)
            vctrls = [self.vctrl] + ([self.other_vctrl] if temp != self.temp and self.other_vctrl is not None else [])
            for vctrl in vctrls:
                chain = self.fixed[(temp, round(vctrl, 6))]
                for name in SLICERS:
                    # q = 1 when v(slc) + offset + trim > 0, and the slicer deck's threshold is
                    # minus its own offset and trim, so the offset left is v(slc) less the threshold.
                    values = (chain - second[name], chain - third[name])
                    self.residuals[(temp, vctrl, name)] = max(values, key=abs)
        if direct:
            self.direct_check()

    def direct_check(self):
        """The residual at the calibration temperature read at once on the chain: the pads
        are bisected for each slicer's decision with cal_en low, the slicers on the VGA."""
        control = [f"alter vcode dc = {self.dac}", "alter vcal_en dc = 0"]
        for name in SLICERS:
            control += set_trim_lines(name, self.trims[name], self.vdd)
        span = RESIDUAL_BRACKET / abs(self.pad_gain)
        stop = max(decision_time(name, 2, True) for name in SLICERS) + 20e-12
        for name in SLICERS:
            expected = self.residuals[(self.temp, self.vctrl, name)] / self.pad_gain
            control += [f"set low = {-expected - span:.9g}", f"set high = {-expected + span:.9g}",
                        f"repeat {DIRECT_STEPS}",
                        "let middle = ($low + $high) / 2", 'set middle = "$&middle"',
                        "alter vinput dc = $&middle",
                        f"tran 5p {stop:.4e} 0 5p",
                        f"let latch = v(x{name}.latch_n) - v(x{name}.latch_p)",
                        f"meas tran decision find latch at={decision_time(name, 2, True):.5e}",
                        "if decision > 0", "set high = $middle", "else", "set low = $middle", "end",
                        "destroy all", "end",
                        f'echo "direct_{name} $low $high"']
        for level in (0.0, 0.01):
            control += [f"alter vinput dc = {level}", "op", "let slc = v(slc_p) - v(slc_n)",
                        f'echo "direct_pad {level} $&slc"']
        log = self.deck("chain_direct", chain_body(self.vctrl), control)
        pads = benchlib.echoed(log, "direct_pad")
        gain = (pads[1][1] - pads[0][1]) / 0.01
        self.direct = {}
        for name in SLICERS:
            low, high = benchlib.echoed(log, f"direct_{name}")[0]
            # the offset left is what the pads must cancel, carried to the slicer input
            self.direct[name] = -gain * (low + high) / 2
        inform(f"seed {self.seed}: direct residual " + ", ".join(
            f"{name} {self.direct[name] * 1000:.2f}" for name in SLICERS) + " mV against " + ", ".join(
            f"{self.residuals[(self.temp, self.vctrl, name)] * 1000:.2f}" for name in SLICERS))


def next_trim_code(added, needed, step):
    """The next trim code to measure, or None once two adjacent measured codes bracket needed."""
    codes = sorted(added)
    for low, high in zip(codes, codes[1:]):
        if high == low + 1 and added[low] <= needed <= added[high]:
            return None
    nearest = min(codes, key=lambda code: abs(added[code] - needed))
    if len(codes) > 1 and nearest != 0:
        local = [code for code in codes if code != nearest]
        other = min(local, key=lambda code: abs(code - nearest))
        if other != nearest and added[nearest] != added[other]:
            step = (added[nearest] - added[other]) / (nearest - other)
    move = (needed - added[nearest]) / step
    if abs(move) < 1:
        move = 1 if move >= 0 else -1
    code = nearest + round(move)
    code = max(-15, min(15, code))
    if code in added:
        code = code + (1 if needed > added[code] else -1)
    if code in added or abs(code) > 15:
        return None
    return code


def third_bisection(index):
    """The third decision of each slicer, bracketed about its second-decision threshold."""
    stop = decision_time("d0", 3, False) + 20e-12
    lines = []
    for name in SLICERS:
        lines += [f"set low_{name} = $third_low_{name}", f"set high_{name} = $third_high_{name}"]
    lines.append(f"repeat {THIRD_STEPS}")
    for name in SLICERS:
        lines += [f"let middle = ($low_{name} + $high_{name}) / 2",
                  f'set middle_{name} = "$&middle"',
                  "let half = middle / 2",
                  f"alter vhalf_{name}_p dc = $&half",
                  f"alter vhalf_{name}_n dc = $&half"]
    lines.append(f"tran 5p {stop:.4e} 0 5p")
    for name in SLICERS:
        lines += [f"let latch = v(x{name}.latch_n) - v(x{name}.latch_p)",
                  f"meas tran decision_{name} find latch at={decision_time(name, 3, False):.5e}",
                  f"if decision_{name} > 0",
                  f"set high_{name} = $middle_{name}",
                  "else",
                  f"set low_{name} = $middle_{name}",
                  "end"]
    lines += ["destroy all", "end"]
    lines.append(f'echo "third{index} $low_d0 $high_d0 $low_d1 $high_d1 $low_e0 $high_e0 $low_e1 $high_e1"')
    return lines


# CHAIN OFFSET ALONE

def chain_sample(corner, seed, header, cells, folder, vctrl):
    """benches/chain_offset.sp for one sample, with vctrl held at the given value."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    source = (benchlib.BENCHES / "chain_offset.sp").read_text()
    title, body = source.split("\n", 1)
    body, count = re.subn(r"^vvctrl vctrl 0 \S+$", f"vvctrl vctrl 0 {vctrl:.6f}", body, flags=re.MULTILINE)
    if count != 1:
        raise BenchError("benches/chain_offset.sp holds no vvctrl line")
    deck = folder / "chain_offset.sp"
    deck.write_text(f"{title}\n{header}.include {cells}\n{body}")
    start = benchlib.thread_cpu_seconds()
    log = benchlib.run_ngspice(deck)
    spent = benchlib.thread_cpu_seconds() - start
    text = log.read_text(errors="replace")
    figures = {}
    for name in ("chain_offset_mv", "reference_offset_mv", "slicer_input_offset_mv"):
        match = re.search(rf"^{name}\s*=\s*(\S+)", text, re.MULTILINE)
        if not match:
            raise BenchError(f"{log.name} holds no {name}")
        figures[name] = float(match.group(1))
    codes = {}
    for match in re.finditer(r"^code (\S+) added_mv (\S+) cm_v (\S+) slicer_added_mv (\S+)", text, re.MULTILINE):
        codes[int(match.group(1))] = (float(match.group(2)), float(match.group(4)))
    if len(codes) != 12:
        raise BenchError(f"{log.name} holds {len(codes)} of 12 codes")
    steps = [(codes[high][0] - codes[low][0]) / (high - low)
             for low, high in ((-31, -16), (-16, -15), (-15, -8), (-8, -7), (-7, -1), (-1, 1), (1, 7), (7, 8),
                               (8, 15), (15, 16), (16, 31))]
    figures["range_mv"] = min(abs(codes[31][0]), abs(codes[-31][0]))
    figures["largest_step_mv"] = max(steps)
    figures["smallest_step_mv"] = min(steps)
    figures["vga_gain_31"] = (codes[31][1] - codes[-31][1]) / (codes[31][0] - codes[-31][0])
    figures["vga_gain_1"] = (codes[1][1] - codes[-1][1]) / (codes[1][0] - codes[-1][0])

    # The offset that the DAC must cancel, at the CTLE output: the added differential
    # at which the slicer input crosses zero, between the measured codes. The VGA
    # compresses at full scale, so no single gain carries the slicer's offset back.
    points = sorted([(0.0, figures["slicer_input_offset_mv"])] +
                    [(added, figures["slicer_input_offset_mv"] + slicer) for added, slicer in codes.values()])
    figures["cancelled_mv"] = None
    for (added_low, total_low), (added_high, total_high) in zip(points, points[1:]):
        if total_low <= 0 <= total_high and total_high > total_low:
            figures["cancelled_mv"] = -(added_low - total_low * (added_high - added_low) / (total_high - total_low))
            break
    figures["cpu_s"] = spent
    return figures


def rms(values):
    return math.sqrt(sum(value * value for value in values) / len(values))


def chain_mode(args):
    corner = args.corner
    folder = Path(args.out) / corner
    headers = sample_headers(corner, folder / "headers", args.seeds)
    print(f"chain offset, {corner}, vctrl held at {args.vctrl:.4f} V, seeds 1 to {args.seeds}")
    print("seed chain_offset_mv slicer_input_offset_mv vga_gain_1 vga_gain_31 cancelled_mv range_mv largest_step_mv cpu_s")
    results, failed = [], 0
    for seed in range(1, args.seeds + 1):
        header, cells = headers[seed]
        try:
            figures = chain_sample(corner, seed, header, cells, folder / f"chain_seed_{seed}", args.vctrl)
        except BenchError as error:
            print(f"seed {seed} failed: {error}", flush=True)
            failed += 1
            continue
        results.append(figures)
        cancelled = figures["cancelled_mv"]
        print(f"{seed} {figures['chain_offset_mv']:.3f} {figures['slicer_input_offset_mv']:.3f} "
              f"{figures['vga_gain_1']:.3f} {figures['vga_gain_31']:.3f} "
              f"{'beyond' if cancelled is None else f'{cancelled:.3f}'} {figures['range_mv']:.2f} "
              f"{figures['largest_step_mv']:.3f} {figures['cpu_s']:.1f}", flush=True)
    if not results:
        return 1
    ctle = [figures["chain_offset_mv"] for figures in results]
    cancelled = [figures["cancelled_mv"] for figures in results if figures["cancelled_mv"] is not None]
    smallest_range = min(figures["range_mv"] for figures in results)
    print(f"chain_offset_rms_mv = {rms(ctle):.3f}")
    print(f"chain_offset_worst_mv = {max(ctle, key=abs):.3f}")
    print(f"chain_offset_4sigma_mv = {4 * rms(ctle):.3f}")
    print(f"slicer_input_rms_mv = {rms([figures['slicer_input_offset_mv'] for figures in results]):.3f}")
    print(f"beyond_range = {len(results) - len(cancelled)}")
    if cancelled:
        print(f"cancelled_rms_mv = {rms(cancelled):.3f}")
        print(f"cancelled_worst_mv = {max(cancelled, key=abs):.3f}")
        print(f"cancelled_4sigma_mv = {4 * rms(cancelled):.3f}")
        print(f"range_margin_mv = {smallest_range - 4 * rms(cancelled):.3f}")
    print(f"smallest_range_mv = {smallest_range:.3f}")
    print(f"largest_step_mv = {max(figures['largest_step_mv'] for figures in results):.3f}")
    print(f"smallest_step_mv = {min(figures['smallest_step_mv'] for figures in results):.3f}")
    print(f"samples = {len(results)}")
    print(f"failed_samples = {failed}")
    print(f"cpu_s = {sum(figures['cpu_s'] for figures in results):.1f}")
    return 1 if failed else 0


# OFFSET RUN

def run_mode(args):
    corner = args.corner
    settings = CORNERS[corner]
    folder = (Path(args.out) / corner).resolve()
    seeds = list(range(1, args.seeds + 1))
    headers = sample_headers(corner, folder / "headers", args.seeds)
    base = Path(args.parameters) if args.parameters else base_parameters(corner, folder / "blocks")
    base = base.resolve()
    entries = read_parameters(base)
    nominal = train(folder, base, "train_nominal")
    vctrl = nominal["vctrl_v"]
    base_table = [float(value) for value in dict(entries)["trim_offset"]]
    print(f"offset run, {corner}: {len(seeds)} seeds; base parameters {base}; "
          f"vctrl held at {vctrl:.4f} V (the model's, nominal devices); temperature move to "
          f"{settings['other_temp']} C" + (f", where vctrl also runs at {settings['other_vctrl']:.4f} V"
                                           if settings["other_vctrl"] else ""), flush=True)

    samples, failures = [], []
    for seed in seeds:
        header, cells = headers[seed]
        sample = Sample(corner, seed, header, cells, folder / f"seed_{seed}", vctrl, base,
                        settings["other_temp"], settings["other_vctrl"])
        try:
            sample.measure_chain()
            sample.measure_slicers(entries, base_table)
            sample.calibrate()
            sample.residual(direct=seed in args.direct)
        except BenchError as error:
            print(f"seed {seed} failed: {error}", flush=True)
            failures.append(seed)
            continue
        samples.append(sample)
        report_sample(sample)

    if samples:
        summary(samples, vctrl)
    print(f"samples = {len(samples)}")
    print(f"failed_samples = {len(failures)}")
    return 1 if failures or not samples else 0


def report_sample(sample):
    seed = sample.seed
    print(f"seed {seed}: chain {sample.ctle[31] * 1000:+.2f} mV at the CTLE and {sample.slc[31] * 1000:+.2f} mV "
          f"at the slicers; slicer offsets " + " ".join(f"{name} {-sample.thresholds[name][0] * 1000:+.2f}"
                                                        for name in SLICERS) + " mV")
    print(f"seed {seed}: trim added at the measured codes (mV) " + "; ".join(
        f"{name} " + " ".join(f"{code:+d}: {value * 1000:+.2f}" for code, value in sorted(sample.added(name).items()))
        for name in SLICERS))
    print(f"seed {seed}: logic's codes DAC {sample.dac:+d}, trims " + " ".join(
        f"{name} {sample.trims[name]:+d}" for name in SLICERS) + f"; ready {int(sample.ready)}, cal_fail "
          f"{int(sample.cal_fail)}; DAC codes of the attempts {sample.dac_history}; model noise seeds " +
          " ".join(f"{name} {sample.noise_seeds[name]}" for name in SLICERS) +
          (f"; trims off the measured codes: {' '.join(sample.interpolated)}" if sample.interpolated else ""))
    for (temp, vctrl) in sorted({(key[0], key[1]) for key in sample.residuals}, key=lambda key: (key[0] != sample.temp, key)):
        print(f"seed {seed}: residual at {temp:g} C, vctrl {vctrl:.4f} V (mV) " + " ".join(
            f"{name} {sample.residuals[(temp, vctrl, name)] * 1000:+.2f}" for name in SLICERS))
    if hasattr(sample, "direct"):
        print(f"seed {seed}: residual read on the chain at {sample.temp:g} C (mV) " + " ".join(
            f"{name} {sample.direct[name] * 1000:+.2f}" for name in SLICERS))
    print(f"seed {seed}: CPU (s) " + " ".join(f"{name} {spent:.0f}" for name, spent in sample.cpu.items()) +
          f", total {sum(sample.cpu.values()):.0f}", flush=True)


def summary(samples, vctrl):
    points = sorted({(key[0], key[1]) for sample in samples for key in sample.residuals},
                    key=lambda key: (key[0] != samples[0].temp, key))
    for temp, held in points:
        values = [sample.residuals[(temp, held, name)] for sample in samples for name in SLICERS]
        tag = f"{'calibration' if temp == samples[0].temp else 'moved'}_{temp:g}c_vctrl_{held * 1000:.0f}mv"
        tag = tag.replace("-", "m")
        print(f"residual_worst_mv_{tag} = {max(abs(value) for value in values) * 1000:.3f}")
        print(f"residual_rms_mv_{tag} = {rms(values) * 1000:.3f}")
        print(f"residual_over_12mv_{tag} = {sum(abs(value) > RESIDUAL_LIMIT for value in values)}")
    print(f"not_ready = {sum(not sample.ready for sample in samples)}")
    print(f"cal_fail = {sum(sample.cal_fail for sample in samples)}")
    print(f"cpu_s = {sum(sum(sample.cpu.values()) for sample in samples):.0f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=("run", "chain"))
    parser.add_argument("--corner", choices=sorted(CORNERS), required=True)
    parser.add_argument("--seeds", type=int, default=12)
    parser.add_argument("--out", default="build/offset_run")
    parser.add_argument("--vctrl", type=float, default=0.9, help="vctrl held in the chain mode (V)")
    parser.add_argument("--parameters", help="base parameter file in place of the blocks bench's own run")
    parser.add_argument("--direct", type=int, nargs="*", default=[],
                        help="seeds whose residual is also read on the chain itself")
    args = parser.parse_args()
    if not 1 <= args.seeds <= 12:
        parser.error("seeds runs from 1 to 12")
    start = time.monotonic()
    try:
        status = (run_mode if args.mode == "run" else chain_mode)(args)
    except BenchError as error:
        print(f"error: {error}", flush=True)
        status = 1
    print(f"ngspice and model CPU {benchlib.total_cpu_seconds():.0f} s, wall {time.monotonic() - start:.0f} s")
    return status


if __name__ == "__main__":
    sys.exit(main())
