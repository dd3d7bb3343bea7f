import dataclasses
import math
import os
import re
from concurrent.futures import ThreadPoolExecutor

import agc
import benchlib
import blocks
import decks
import lane
import slicers
from benchlib import BenchError, inform, print_figure, run_model
from decks import CLOCK_EDGE, CLOCK_PERIOD, SLICERS

RESIDUAL_LIMIT = 0.012  # DR-7
MOVE_TEMPS = (-40.0, 150.0)

# CHAIN DECK
CLOCK_PHASE = {"d0": 0.0, "e0": 0.25, "d1": 0.5, "e1": 0.75}  # of a clock period, as ck0, ck90, ck180, ck270
FIRST_RISE = 300e-12

# SEARCHES
# Brackets are at the slicer input. The offset at code 0 takes a wide bracket, the
# codes around the cancelling point and the residual a narrow one.
OFFSET_BRACKET = 0.08
TRIM_SPAN = 0.012
TRIM_ROUNDS = 4
CALIBRATION_ATTEMPTS = 3
NOISE_SEEDS = 8
RESIDUAL_BRACKET = 0.06


# MISMATCH SAMPLES

def sample_count():
    """Seeds 1 to N; HIBEX_SEEDS lowers N from 12 for a trial."""
    count = int(os.environ.get("HIBEX_SEEDS") or 12)
    if not 1 <= count <= 12:
        raise BenchError(f"HIBEX_SEEDS {count} is not 1 to 12")
    return count


def sample_environment(env, seed, folder):
    """The run's environment for one mismatch sample, in a folder of its own.

    The header is the corner's with the kit's mismatch switched on and ngspice's seed
    set, as signoff writes it for `--samples`, so seed N draws what signoff's sample N
    draws on the same netlist."""
    text = env.header_text()
    text, switched = re.subn(r"^(\s*\.param\s+MC_MM_SWITCH\s*=\s*)\S+", r"\g<1>1", text,
                             flags=re.MULTILINE | re.IGNORECASE)
    text, seeded = re.subn(r"^\s*\.option\s+seed\s*=.*$", f".option seed={seed}", text,
                           flags=re.MULTILINE | re.IGNORECASE)
    if switched != 1 or seeded != 1:
        raise BenchError(f"{env.header} has {switched} MC_MM_SWITCH and {seeded} seed lines, not one of each")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    header = folder / "header.spice"
    header.write_text(f"* {env.corner} seed {seed}\n" + text)
    return dataclasses.replace(env, header=header, folder=folder, corner=f"{env.corner}_seed_{seed}")


def each_sample(function, seeds):
    """function(seed) for each seed in threads of their own; their ngspice runs keep
    within the bench's limit."""
    with ThreadPoolExecutor(max_workers=benchlib.SIMULATIONS) as pool:
        return list(pool.map(function, seeds))


def environment_value(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set")
    try:
        return float(value)
    except ValueError:
        raise BenchError(f"${name} {value} is not a number")


def steady(halves):
    """The threshold that calibration sees: its count of ones is half where the input
    lies midway between the threshold after a zero and after a one (slicers.py)."""
    return sum(halves) / 2


def rms(values):
    return math.sqrt(sum(value * value for value in values) / len(values))


def timed(function, *args):
    """(function(*args), CPU of the runs that it made in the calling thread)."""
    before = benchlib.thread_cpu_seconds()
    result = function(*args)
    return result, benchlib.thread_cpu_seconds() - before


# MODEL PARAMETERS

def write_parameters(path, entries, replaced, comment):
    """entries (lane.read_parameters) with the names in replaced given new values."""
    lines = [f"# {comment}"]
    for name, values in entries.items():
        if name in replaced:
            values = [f"{value:.9g}" for value in replaced[name]]
        lines.append(f"{name} {' '.join(values)}")
    path.write_text("\n".join(lines) + "\n")
    return path


def vga_gain(entries, vctrl):
    """The model's linear VGA gain at vctrl."""
    return 10 ** (lane.gain_db(entries, vctrl) / 20)


def required_codes(figures, command):
    for key in ("ready", "cal_fail", "dac_code", "vctrl_v", *[f"trim_{slicer}" for slicer in SLICERS]):
        benchlib.required(figures, key, command)
    return figures


# CHAIN OFFSET

def chain_figures(log):
    """The chain's offset at the CTLE output and at the slicer input, the DAC's range and
    steps, and the offset that the DAC must cancel, from benches/chain_offset.sp."""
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

    # The added differential at the CTLE output for which the slicer input crosses
    # zero, between the measured codes. The VGA compresses at full scale, so no single
    # gain carries the slicer's offset back.
    points = sorted([(0.0, figures["slicer_input_offset_mv"])] +
                    [(added, figures["slicer_input_offset_mv"] + slicer) for added, slicer in codes.values()])
    figures["cancelled_mv"] = None
    for (added_low, total_low), (added_high, total_high) in zip(points, points[1:]):
        if total_low <= 0 <= total_high and total_high > total_low:
            figures["cancelled_mv"] = -(added_low - total_low * (added_high - added_low) / (total_high - total_low))
            break
    return figures


def chain(env):
    """benches/chain_offset.sp for each mismatch sample, vctrl held at $HIBEX_VCTRL."""
    vctrl = environment_value("HIBEX_VCTRL")
    title, body = (benchlib.BENCHES / "chain_offset.sp").read_text().split("\n", 1)
    body, count = re.subn(r"^vvctrl vctrl 0 \S+$", f"vvctrl vctrl 0 {vctrl:.6f}", body, flags=re.MULTILINE)
    if count != 1:
        raise BenchError("benches/chain_offset.sp holds no vvctrl line")
    seeds = range(1, sample_count() + 1)

    def one(seed):
        sample = sample_environment(env, seed, env.folder / f"seed_{seed}")
        deck = decks.Deck(sample, "chain_offset")
        deck.path.write_text(f"{title}\n.include {sample.header}\n.include {sample.netlist}\n{body}")
        try:
            figures, figures_cpu = timed(lambda: chain_figures(deck.run()))
        except BenchError as error:
            inform(f"seed {seed} failed: {error}")
            return None
        figures["cpu_s"] = figures_cpu
        cancelled = figures["cancelled_mv"]
        inform(f"seed {seed}: {figures['chain_offset_mv']:.3f} {figures['slicer_input_offset_mv']:.3f} "
               f"{figures['vga_gain_1']:.3f} {figures['vga_gain_31']:.3f} "
               f"{'beyond' if cancelled is None else f'{cancelled:.3f}'} {figures['range_mv']:.2f} "
               f"{figures['largest_step_mv']:.3f} {figures['cpu_s']:.1f}")
        return figures

    inform(f"chain offset at {env.corner}, vctrl held at {vctrl:.4f} V, seeds 1 to {len(seeds)}; each seed's "
           "chain_offset_mv slicer_input_offset_mv vga_gain_1 vga_gain_31 cancelled_mv range_mv "
           "largest_step_mv cpu_s follow")
    found = each_sample(one, seeds)
    failed = [seed for seed, figures in zip(seeds, found) if figures is None]
    if failed:
        raise BenchError(f"seeds {failed} failed")

    ctle = [figures["chain_offset_mv"] for figures in found]
    cancelled = [figures["cancelled_mv"] for figures in found if figures["cancelled_mv"] is not None]
    smallest_range = min(figures["range_mv"] for figures in found)
    print_figure("vctrl_held_mv", vctrl * 1000)
    print_figure("chain_offset_rms_mv", rms(ctle))
    print_figure("chain_offset_worst_mv", max(ctle, key=abs))
    print_figure("chain_offset_4sigma_mv", 4 * rms(ctle))
    print_figure("slicer_input_rms_mv", rms([figures["slicer_input_offset_mv"] for figures in found]))
    print_figure("beyond_range", len(found) - len(cancelled))
    if cancelled:
        print_figure("cancelled_rms_mv", rms(cancelled))
        print_figure("cancelled_worst_mv", max(cancelled, key=abs))
        print_figure("cancelled_4sigma_mv", 4 * rms(cancelled))
        print_figure("range_margin_mv", smallest_range - 4 * rms(cancelled))
    print_figure("smallest_range_mv", smallest_range)
    print_figure("largest_step_mv", max(figures["largest_step_mv"] for figures in found))
    print_figure("smallest_step_mv", min(figures["smallest_step_mv"] for figures in found))
    print_figure("samples", len(found))


# OFFSET RUN: DECK PIECES

def wired_control(node, level=0):
    return decks.control_source(node, level) + f"\nCw_{node} {node} vss 5f"


def clock_source(name, phase):
    rise = FIRST_RISE + phase * CLOCK_PERIOD - CLOCK_EDGE / 2
    width = CLOCK_PERIOD / 2 - CLOCK_EDGE
    return (f"Vclock_{name} clock_{name}_source 0 pulse(0 {{vdd}} {rise:.4e} {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} "
            f"{width:.4e} {CLOCK_PERIOD:.4e})\nRclock_{name} clock_{name}_source clock_{name} 50\n"
            f"Cw_clock_{name} clock_{name} vss 15f")


def slicer_instances(inputs):
    """The four slicers, first in the chain deck so that the kit draws their mismatch
    first, as it does for the four units of slicers.py's deck; inputs maps a slicer to
    its input nets."""
    lines = []
    for name in SLICERS:
        positive, negative = inputs[name]
        trims = " ".join(f"trim_{name}{bit}" for bit in (4, 3, 2, 1, 0))
        lines.append(f"x{name} {positive} {negative} clock_{name} {trims} q_{name} vdd vss slicer")
    return "\n".join(lines)


def slicer_support():
    lines = []
    for name in SLICERS:
        lines.append(clock_source(name, CLOCK_PHASE[name]))
        lines += [wired_control(f"trim_{name}{bit}") for bit in (4, 3, 2, 1, 0)]
        lines.append(f"Cw_q_{name} q_{name} vss 4f")
    return "\n".join(lines)


def chain_body(vctrl):
    """Pads to slicers: the pads from a floating DC source behind 2 x 50 ohm, cal_en
    and the DAC from their own sources, vctrl held, the four slicers on the VGA on
    clocks in quadrature."""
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
{wired_control("hold", 1)}
{wired_control("cal_en", 1)}
{decks.dac_sweep_lines()}
xfront pad_p pad_n nb_ctle nb_vga nb_rect nb_loop hold cal_en
+ dac5 dac4 dac3 dac2 dac1 dac0 vctrl slc_p slc_n vdd vss rx_front
Vforce vctrl 0 {vctrl:.6f}
{slicer_support()}
"""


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
    code = max(-15, min(15, nearest + round(move)))
    if code in added:
        code = code + (1 if needed > added[code] else -1)
    if code in added or abs(code) > 15:
        return None
    return code


# OFFSET RUN: SAMPLE

class Sample:
    """One mismatch sample through the chain's and slicers' offsets, the logic's
    calibration on the model and the residual at fixed codes."""

    def __init__(self, env, seed, vctrl, entries, move):
        self.env = sample_environment(env, seed, env.folder / f"seed_{seed}")
        self.seed, self.vctrl, self.entries = seed, vctrl, entries
        self.temp, self.vdd = env.temp, env.vdd
        self.move = move  # (temperature, settled vctrl there)
        self.base_table = [float(value) for value in entries["trim_offset"]]
        self.cpu = {}

    def deck(self, name, body, control):
        deck = decks.Deck(self.env, name)
        deck.write(body, control)
        log, spent = timed(deck.run)
        self.cpu[name] = self.cpu.get(name, 0.0) + spent
        return log

    # CHAIN, CODE SWEEP
    def measure_chain(self):
        """v(ctle) and v(slc) differentials with cal_en set for every DAC code, one DC sweep."""
        control = ["dc vcode -31 31 1",
                   "let ctle = v(xfront.ctle_p) - v(xfront.ctle_n)",
                   "let slc = v(slc_p) - v(slc_n)",
                   "let cm = (v(slc_p) + v(slc_n)) / 2",
                   "wrdata chain_codes.dat ctle slc cm"]
        self.deck("chain", chain_body(self.vctrl), control)
        sweep = benchlib.read_wave(self.env.folder / "chain" / "chain_codes.dat")
        if [round(float(code)) for code in sweep["v-sweep"]] != list(range(-31, 32)):
            raise BenchError(f"seed {self.seed}: the chain's sweep does not hold every DAC code")
        self.ctle = [float(value) for value in sweep["ctle"]]
        self.slc = [float(value) for value in sweep["slc"]]
        self.common_mode = float(sweep["cm"][31])
        inform(f"seed {self.seed}: chain {self.ctle[31] * 1000:.2f} mV at the CTLE, {self.slc[31] * 1000:.2f} mV "
               f"at the slicers, DAC +31 adds {(self.slc[62] - self.slc[31]) * 1000:.1f} mV there")

    # SLICERS
    def thresholds_at(self, env, tag, codes, brackets):
        """Each slicer's thresholds at its code in codes, after a zero and after a one, as
        slicers.py reads them on its four units in one run. Unit k is slicer k of SLICERS
        in every pass, so that it takes that slicer's draws."""
        searches = [slicers.Search(f"{name}_h{history}", codes[name], history, brackets[name])
                    for history in (0, 1) for name in SLICERS]
        (found, _), spent = timed(slicers.run_session, env, tag, self.common_mode,
                                  slicers.in_passes(searches, units=len(SLICERS), ordered=False))
        self.cpu[tag] = self.cpu.get(tag, 0.0) + spent
        return {name: (found[f"{name}_h0"], found[f"{name}_h1"]) for name in SLICERS}

    def bisect_codes(self, tag, codes, expected_step):
        """Each slicer's threshold at its own trim code, all four in one run."""
        brackets = {}
        for name in SLICERS:
            code = codes[name]
            expected = self.thresholds[name][0] - code * expected_step
            span = TRIM_SPAN + 0.5 * abs(code) * expected_step
            brackets[name] = (expected - span, expected + span)
        for name, halves in self.thresholds_at(self.env, f"slicer_{tag}", codes, brackets).items():
            self.thresholds[name][codes[name]] = steady(halves)

    def added(self, name):
        return {code: self.thresholds[name][0] - value for code, value in self.thresholds[name].items()}

    def measure_slicers(self):
        """Each slicer's threshold at code 0, then the calibration on the model and trim
        codes measured until two adjacent codes bracket what each slicer sees at the
        DAC code that the logic chose. Noise in the model can move the DAC code by one
        when the trim table changes, so the two repeat until it holds."""
        self.thresholds = {name: {} for name in SLICERS}
        first = {name: (-OFFSET_BRACKET, OFFSET_BRACKET) for name in SLICERS}
        for name, halves in self.thresholds_at(self.env, "slicer_offset", {name: 0 for name in SLICERS},
                                               first).items():
            self.thresholds[name][0] = steady(halves)

        base_step = (self.base_table[30] - self.base_table[0]) / 30
        self.dac_history = []
        measured_round = 0
        for attempt in range(CALIBRATION_ATTEMPTS):
            dac, runs = self.train(f"attempt_{attempt + 1}")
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

    def trim_table(self, name):
        """trim_offset for codes -15..+15 of one slicer: its measured codes, linear between
        them, and the blocks measurement's increments beyond them, where only the sign counts."""
        added = self.added(name)
        codes = sorted(added)
        table = []
        for code in range(-15, 16):
            if code in added:
                table.append(added[code])
            elif code > codes[-1]:
                table.append(added[codes[-1]] + self.base_table[code + 15] - self.base_table[codes[-1] + 15])
            elif code < codes[0]:
                table.append(added[codes[0]] + self.base_table[code + 15] - self.base_table[codes[0] + 15])
            else:
                below = max(point for point in codes if point < code)
                above = min(point for point in codes if point > code)
                share = (code - below) / (above - below)
                table.append(added[below] + share * (added[above] - added[below]))
        return table

    # CALIBRATION ON THE MODEL
    def train(self, tag):
        """The logic's calibration on the model, once with each slicer's own trim table.

        The model takes one trim table for the four slicers, and the slicers' steps differ
        by up to a third at one code, so each run gives one slicer its own. The DAC search
        runs with every trim at code 0, but the trim searches before it shift the model's
        noise, so a run whose DAC code differs from the first run's is repeated with
        other noise seeds until it agrees."""
        gain = vga_gain(self.entries, self.vctrl)
        common = {"chain_offset": [self.slc[31] / gain],
                  "dac_offset": [(value - self.slc[31]) / gain for value in self.slc],
                  "slicer_offset": [-self.thresholds[name][0] for name in SLICERS]}
        runs, dac = {}, None
        for name in SLICERS:
            folder = self.env.folder / f"model_{tag}_{name}"
            folder.mkdir(exist_ok=True)
            path = write_parameters(folder / "parameters.txt", self.entries,
                                    dict(common, trim_offset=self.trim_table(name)),
                                    f"block measurements with the offsets of seed {self.seed}, slicer {name}'s trims")
            model_env = dataclasses.replace(self.env, folder=folder)
            for noise_seed in range(1, NOISE_SEEDS + 1):
                figures = required_codes(run_model(model_env, "train", path, "--seed", noise_seed), "train")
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

    # RESIDUAL AT FIXED CODES
    def points(self):
        """(temperature, vctrl) of every residual: calibration, then the move with vctrl
        held and with vctrl at the gain loop's settled value there."""
        other_temp, other_vctrl = self.move
        return [(self.temp, self.vctrl), (other_temp, self.vctrl), (other_temp, other_vctrl)]

    def residual(self):
        """At the calibrated codes: the chain's slicer-input differential and each slicer's
        thresholds at the calibration temperature and after the move to the other end.
        The residual is the differential less the threshold that calibration sees,
        midway between the thresholds after a zero and after a one; the worse of the
        two halves is kept beside it."""
        control = [f"alter vcode dc = {self.dac}"]
        for temp, vctrl in self.points():
            control += [f"option temp={temp}", f"alter vforce dc = {vctrl:.6f}", "op",
                        "let slc = v(slc_p) - v(slc_n)", f'echo "fixed {temp} {vctrl} $&slc"']
        log = self.deck("chain_fixed", chain_body(self.vctrl), control)
        self.fixed = {(row[0], round(row[1], 6)): row[2] for row in benchlib.echoed(log, "fixed")}

        self.residuals, self.halves = {}, {}
        for temp in (self.temp, self.move[0]):
            env = self.env if temp == self.temp else moved_environment(self.env, temp)
            centre = self.fixed[(temp, round(self.vctrl, 6))]
            brackets = {name: (centre - RESIDUAL_BRACKET, centre + RESIDUAL_BRACKET) for name in SLICERS}
            found = self.thresholds_at(env, f"slicer_fixed_{temp:g}c".replace("-", "m"), self.trims, brackets)
            for point in self.points():
                if point[0] != temp:
                    continue
                chain_slc = self.fixed[(point[0], round(point[1], 6))]
                for name in SLICERS:
                    # q = 1 when v(slc) + offset + trim > 0, and the threshold is minus the
                    # slicer's own offset and trim, so the offset left is v(slc) less it.
                    self.residuals[(point, name)] = chain_slc - steady(found[name])
                    self.halves[(point, name)] = max((chain_slc - half for half in found[name]), key=abs)

    def report(self):
        seed = self.seed
        inform(f"seed {seed}: chain {self.ctle[31] * 1000:+.2f} mV at the CTLE and {self.slc[31] * 1000:+.2f} mV "
               f"at the slicers; slicer offsets " + " ".join(f"{name} {-self.thresholds[name][0] * 1000:+.2f}"
                                                             for name in SLICERS) + " mV")
        inform(f"seed {seed}: trim added at the measured codes (mV) " + "; ".join(
            f"{name} " + " ".join(f"{code:+d}: {value * 1000:+.2f}" for code, value in sorted(self.added(name).items()))
            for name in SLICERS))
        interpolated = [name for name in SLICERS if self.trims[name] not in self.thresholds[name]]
        inform(f"seed {seed}: logic's codes DAC {self.dac:+d}, trims " + " ".join(
            f"{name} {self.trims[name]:+d}" for name in SLICERS) + f"; ready {int(self.ready)}, cal_fail "
            f"{int(self.cal_fail)}; DAC codes of the attempts {self.dac_history}; model noise seeds " +
            " ".join(f"{name} {self.noise_seeds[name]}" for name in SLICERS) +
            (f"; trims off the measured codes: {' '.join(interpolated)}" if interpolated else ""))
        for point in self.points():
            inform(f"seed {seed}: residual at {point[0]:g} C, vctrl {point[1]:.4f} V (mV) " + " ".join(
                f"{name} {self.residuals[(point, name)] * 1000:+.2f}" for name in SLICERS) + "; worse half " +
                " ".join(f"{name} {self.halves[(point, name)] * 1000:+.2f}" for name in SLICERS))
        inform(f"seed {seed}: CPU (s) " + " ".join(f"{name} {spent:.0f}" for name, spent in self.cpu.items()) +
               f", total {sum(self.cpu.values()):.0f}")


# OFFSET RUN: MODE

def moved_environment(env, temp):
    """The run's environment at another temperature, in a folder of its own."""
    folder = env.folder / f"moved_{temp:g}c".replace("-", "m")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    header = folder / "header.spice"
    text, count = re.subn(r"^(\s*\.temp\s+).*$", rf"\g<1>{temp}", env.header_text(), flags=re.MULTILINE)
    if count != 1:
        raise BenchError(f"{env.header} has {count} .temp lines, not one")
    header.write_text(text)
    return dataclasses.replace(env, header=header, folder=folder, temp=temp, corner=f"{env.corner}_{temp:g}c")


def offset_run(env):
    """Pads to slicers with each mismatch sample: the chain's and each slicer's offsets on
    transistors, the logic's calibration on the model, then the calibrated codes held
    while the temperature moves to the other end of -40 to 150 C. The model's other
    parameters are the block measurements at the corner, on nominal devices."""
    other_temp = MOVE_TEMPS[0] if env.temp > 27 else MOVE_TEMPS[1]
    moved = benchlib.in_thread("moved", agc.settle_vctrl, moved_environment(env, other_temp), "moved_agc_held")
    clock = blocks.start_sweep(env)
    found = blocks.measure_all(env, clock, blocks.first_vctrl(env)[0], informative=False)
    entries = lane.read_parameters(found.parameters)
    nominal = required_codes(run_model(env, "train", found.parameters), "train")
    vctrl = nominal["vctrl_v"]
    move = (other_temp, moved.result().vctrl)
    inform(f"offset run at {env.corner}: vctrl held at {vctrl:.4f} V (the model's, nominal devices); "
           f"move to {other_temp:g} C, where the gain loop settles at {move[1]:.4f} V")

    def one(seed):
        sample = Sample(env, seed, vctrl, entries, move)
        try:
            sample.measure_chain()
            sample.measure_slicers()
            sample.calibrate()
            sample.residual()
        except BenchError as error:
            inform(f"seed {seed} failed: {error}")
            return None
        sample.report()
        return sample

    seeds = list(range(1, sample_count() + 1))
    samples = each_sample(one, seeds)
    failed = [seed for seed, sample in zip(seeds, samples) if sample is None]
    if failed:
        raise BenchError(f"seeds {failed} failed")

    print_figure("calibration_temp_c", env.temp)
    print_figure("moved_temp_c", other_temp)
    print_figure("vctrl_held_mv", vctrl * 1000)
    print_figure("vctrl_moved_mv", move[1] * 1000)
    for tag, index in (("calibration", 0), ("moved_held", 1), ("moved_settled", 2)):
        values = [sample.residuals[(sample.points()[index], name)] for sample in samples for name in SLICERS]
        print_figure(f"{tag}_residual_worst_mv", max(abs(value) for value in values) * 1000)
        print_figure(f"{tag}_residual_rms_mv", rms(values) * 1000)
        print_figure(f"{tag}_residual_over_12mv", sum(abs(value) > RESIDUAL_LIMIT for value in values))
        halves = [sample.halves[(sample.points()[index], name)] for sample in samples for name in SLICERS]
        print_figure(f"{tag}_worse_half_worst_mv", max(abs(value) for value in halves) * 1000)
    print_figure("not_ready", sum(not sample.ready for sample in samples))
    print_figure("cal_fail", sum(sample.cal_fail for sample in samples))
    print_figure("samples", len(samples))
    print_figure("samples_cpu_s", sum(sum(sample.cpu.values()) for sample in samples))
