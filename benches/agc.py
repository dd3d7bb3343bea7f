import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

import benchlib
from benchlib import BenchError, PRBS7_BITS, UI, inform, measure, print_figure
from decks import (CLOCK_EDGE, CLOCK_PERIOD, FRONT_LOADS, PATTERN, TX_RISE, TX_START, TX_VPPD, Deck,
                   bias_lines, control_source, front_lines, slicer_load_lines, supply_lines, transmitter_lines)
from prbs7_pwl import bits_pwl_points, prbs7

PREROLL = 10e-9
PERIOD = PRBS7_BITS * UI
STOP = PREROLL + PERIOD
STEP_LIMIT = 40e-12

VCTRL_START = 0.9
RESTORING_OFFSET = 0.02
REACH_DRIVE = 0.1  # rect - ref that drives loop_amp to either end
SURVEY_LOW = 0.3
SURVEY_STEP = 0.02
SHAPE_LEVELS = (0.6, 1.2)  # vctrl of the survey's AC runs
SHAPE_HARMONICS = 127  # of the PRBS7 repetition rate, up to the bit rate
SHAPE_SAMPLES = 16  # a bit, for the pattern's response
SEED_RESIDUAL_DB = -0.69  # held-data root against the rectified response's estimate
ROOT_WIDTH = 0.04  # widest pair of runs either side of the root that the search accepts
CENTRE_TOLERANCE = 0.001  # widest miss of a fixed restoring point that a search run may take
PAIR_LIMIT = 5

REPLICA_NODES = ("xfront.xrect.rep_p", "xfront.xrect.rep_n")

# A bias leg whose cell a deck leaves out carries that cell's input device.
LEG_LOADS = {"nb_ctle": (6, 0.5), "nb_vga": (8, 1), "nb_rect": (32, 4)}


# The slicers are only a load on the VGA here. With their clocks held a held run
# takes about half the CPU time, and no figure moves by a tenth of its margin
# (comparison in the gain loop notes).
CLOCKED_SLICERS = os.environ.get("HIBEX_AGC_CLOCKED_SLICERS", "") == "1"

# Clocked slicers' regeneration sets the time step, and a looser truncation tolerance
# halves the CPU time while moving the mean loop current by about 1 % and the swing by
# 0.04 dB. With held clocks the step limit sets every time point and it changes nothing.
CLOCKED_OPTIONS = "trtol=20"


@dataclass
class HeldRun:
    vctrl: float
    loop_current: float  # A, positive drives vctrl up
    rectifier_error: float  # V, mean rect - ref
    swing_mvppd: float
    vga_input_mvppd: float
    vga_input_common_mode: float
    replica_input_mv: float
    rect: float  # V, mean
    ref: float  # V, mean
    slicer_common_mode: float = None  # V, mean of the slicer inputs' common mode
    wave: Path = None


@dataclass
class Settled:
    vctrl: float
    swing_mvppd: float
    rect_start: float
    runs: list = field(default_factory=list)
    riders: dict = field(default_factory=dict)  # held runs by name that rode in the search's sessions
    ref_start: float = None  # V, ref at the settled vctrl
    rect_settled: float = None  # V, mean rect at the settled vctrl
    slicer_common_mode: float = None  # V, slicer inputs' common mode at the settled vctrl
    limits: tuple = None  # V, the lowest and highest vctrl that loop_amp reaches

    def nearest_run(self):
        return min(self.runs, key=lambda run: abs(run.vctrl - self.vctrl))


# HELD RUN DECK

def clocked_slicer_lines():
    lines = ["* SLICERS", "Vtrim trim_source 0 0", "Rtrim trim_source trim 1k", "Cw_trim trim vss 20f"]
    # every phase also runs to the divider in the lane
    wires = {"d0": 30, "e0": 25, "d1": 25, "e1": 25}
    for position, name in enumerate(("d0", "e0", "d1", "e1")):
        clock = f"ck{90 * position}"
        delay = PREROLL / 2 + position / 4 * CLOCK_PERIOD
        high = CLOCK_PERIOD / 2 - CLOCK_EDGE
        lines += [
            f"V{clock} {clock}_source 0 pulse(0 {{vdd}} {delay:.6e} {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} {high:.6e} {CLOCK_PERIOD:.6e})",
            f"R{clock} {clock}_source {clock} 50",
            f"Cw_{clock} {clock} vss {wires[name]}f",
            f"x{name} slc_p slc_n {clock} trim trim trim trim trim {name} vdd vss slicer",
            f"Cw_{name} {name} vss 3f",
        ]
    return "\n".join(lines)


def pattern_points():
    bits = math.ceil((STOP - TX_START) / UI) + 8
    return bits_pwl_points(prbs7(bits), UI, TX_START, TX_VPPD, TX_RISE)


def held_deck(env, runs, rect_start):
    """Held runs at each (name, vctrl) of runs in turn, in one ngspice run, each written
    to its name.dat. A run after the first skips the netlist's expansion, about 11 CPU
    seconds, but waits for the one before it."""
    first_name, first_vctrl = runs[0]
    deck = Deck(env, first_name)
    body = f"""
{supply_lines()}
{bias_lines(FRONT_LOADS)}
{transmitter_lines(deck, pattern_points(), breakpoints=False)}
{front_lines(first_vctrl, hold=0)}
{clocked_slicer_lines() if CLOCKED_SLICERS else slicer_load_lines()}
.save v(slc_p) v(slc_n) i(vforce) v(xfront.rect) v(xfront.ref) v(xfront.ctle_p) v(xfront.ctle_n)
.save v({REPLICA_NODES[0]}) v({REPLICA_NODES[1]})
.ic v(xfront.rect)={rect_start:.6f}
.options klu {CLOCKED_OPTIONS if CLOCKED_SLICERS else ""}
"""
    control = []
    for index, (name, vctrl) in enumerate(runs):
        if index:
            control += ["destroy all", f"alter vforce dc = {vctrl:.6f}"]
        control += [
            f"tran 10p {STOP:.6e} 0 {STEP_LIMIT:.1e}",
            "let loop_current = i(vforce)",
            "let vga_input = v(xfront.ctle_p) - v(xfront.ctle_n)",
            "let vga_input_cm = (v(xfront.ctle_p) + v(xfront.ctle_n)) / 2",
            "let rectifier_error = v(xfront.rect) - v(xfront.ref)",
            f"let replica_input = v({REPLICA_NODES[0]}) - v({REPLICA_NODES[1]})",
            f"wrdata {name}.dat v(slc_p) v(slc_n) loop_current rectifier_error vga_input vga_input_cm replica_input"
            " v(xfront.rect) v(xfront.ref)",
        ]
    return deck.write(body, control)


def survey_deck(env, name, levels):
    """Operating point with the pattern at rest, then vctrl swept over levels with the
    pattern held at its high and at its low level, then the small-signal response from
    the pattern source to the slicer input at each of SHAPE_LEVELS."""
    deck = Deck(env, name)
    control = ["op", "print v(xfront.ref)"]
    for sign, side in ((1, "high"), (-1, "low")):
        control += [
            f"alter {PATTERN} dc = {sign * TX_VPPD / 2:.6f}",
            f"dc vforce {levels[0]:.6f} {levels[1]:.6f} {levels[2]:.6f}",
            "let level = v(slc_p) - v(slc_n)",
            "let loop_current = i(vforce)",
            f"wrdata {side}.dat level loop_current",
            "destroy all",
        ]
    control.append(f"alter {PATTERN} dc = 0")
    for index, vctrl in enumerate(SHAPE_LEVELS):
        control += [
            f"alter vforce dc = {vctrl:.6f}",
            f"ac lin {SHAPE_HARMONICS + 1} 0 {SHAPE_HARMONICS / PERIOD:.6e}",
            "let response = v(slc_p) - v(slc_n)",
            f"wrdata shape_{index}.dat response",
            "destroy all",
        ]
    body = f"""
{supply_lines()}
{bias_lines(FRONT_LOADS)}
{transmitter_lines(deck, [(0.0, 0.0)], ac=1)}
{front_lines(VCTRL_START, hold=0)}
{slicer_load_lines()}
"""
    return deck.write(body, control)


def shape_files():
    return [f"shape_{index}.dat" for index in range(len(SHAPE_LEVELS))]


# MEASUREMENTS

def window_mean(wave, column):
    return measure("mean", wave=wave, pos=column, start=PREROLL, stop=STOP)["mean_mv"] / 1000.0


@dataclass
class Survey:
    ref: float  # V, at the operating point
    levels: list  # vctrl, V
    gains_db: list  # slicer input over pattern source, at the pattern's DC levels
    currents: list  # A, loop current with the pattern at a DC level
    losses_db: list  # rectified_loss_db at each of SHAPE_LEVELS

    def gain_db(self, vctrl):
        return _piecewise(self.levels, self.gains_db, vctrl)

    def loss_db(self, vctrl):
        vctrl = min(max(vctrl, SHAPE_LEVELS[0]), SHAPE_LEVELS[-1])
        return _piecewise(list(SHAPE_LEVELS), self.losses_db, vctrl)

    def vctrl_at(self, gain_db, span):
        """The lowest vctrl inside span where the gain crosses gain_db, or the end of
        span nearer in gain."""
        levels = [span[0]] + [level for level in self.levels if span[0] < level < span[1]] + [span[1]]
        gains = [self.gain_db(level) for level in levels]
        for index in range(1, len(levels)):
            low, high = gains[index - 1], gains[index]
            if (low - gain_db) * (high - gain_db) <= 0 and low != high:
                return _piecewise([low, high], levels[index - 1:index + 1], gain_db)
        return span[0] if abs(gains[0] - gain_db) < abs(gains[-1] - gain_db) else span[1]

    def seed(self, span):
        """The held-data root: the vctrl where the loop current crosses zero with the
        pattern held at a DC level, raised by the pattern's rectified loss there and
        SEED_RESIDUAL_DB of surveyed gain. The loss depends a little on vctrl, so it is
        taken again at the first estimate."""
        for index in range(1, len(self.levels)):
            low, high = self.currents[index - 1], self.currents[index]
            if low > 0 >= high:
                root = _piecewise([low, high], self.levels[index - 1:index + 1], 0.0) if low != high else self.levels[index]
                vctrl = root
                for _ in range(2):
                    vctrl = self.vctrl_at(self.gain_db(root) + self.loss_db(vctrl) + SEED_RESIDUAL_DB, span)
                return vctrl
        raise BenchError("the loop current with the pattern at a DC level has no zero")


def rectified_loss_db(response):
    """How far the mean of the rectified PRBS7 waveform at the slicer input lies below the
    level of the pattern held high, in dB, from the small-signal response at the
    harmonics of the PRBS7 period (response[0] at DC).

    The held-data root lies 3 to 5 dB of gain above the DC root, as much as the front
    end's response takes off the rectified PRBS7, and that changes with the corner.
    The rectifier's own compression and speed do not enter, and SEED_RESIDUAL_DB
    stands for them."""
    import numpy

    samples = PRBS7_BITS * SHAPE_SAMPLES
    points = bits_pwl_points(prbs7(3 * PRBS7_BITS), UI, TX_START, TX_VPPD, TX_RISE)
    times = TX_START + PERIOD + numpy.arange(samples) * (PERIOD / samples)
    pattern = numpy.interp(times, [point[0] for point in points], [point[1] for point in points])
    spectrum = numpy.fft.rfft(pattern)
    spectrum[len(response):] = 0
    spectrum[:len(response)] *= response
    waveform = numpy.fft.irfft(spectrum, samples)
    return 20 * math.log10(abs(response[0]) * TX_VPPD / 2 / numpy.mean(numpy.abs(waveform)))


def _piecewise(xs, ys, x):
    if xs[0] > xs[-1]:
        xs, ys = xs[::-1], ys[::-1]
    if x <= xs[0]:
        index = 1
    elif x >= xs[-1]:
        index = len(xs) - 1
    else:
        index = next(index for index in range(1, len(xs)) if xs[index] >= x)
    fraction = (x - xs[index - 1]) / (xs[index] - xs[index - 1])
    return ys[index - 1] + fraction * (ys[index] - ys[index - 1])


def survey(env, name):
    """rect at balance, which is ref at the operating point, since ref sees only a DC
    input, and the front end's gain and loop current from SURVEY_LOW to vdd."""
    import numpy

    count = math.ceil((env.vdd - SURVEY_LOW) / SURVEY_STEP)
    step = (env.vdd - SURVEY_LOW) / count
    deck = survey_deck(env, name, (SURVEY_LOW, env.vdd + step / 2, step))
    log = deck.run(["high.dat", "low.dat"] + shape_files()).read_text()
    waves = [deck.file("high.dat"), deck.file("low.dat")]
    ref = re.search(r"^v\(xfront\.ref\)\s*=\s*(\S+)", log, re.MULTILINE)
    if not ref:
        raise BenchError(f"{deck.name} printed no operating point for ref")
    high, low = (numpy.loadtxt(wave, skiprows=1, ndmin=2) for wave in waves)
    if high.shape != low.shape or high.shape[0] < 2 or high.shape[1] != 3:
        raise BenchError(f"{deck.name} wrote sweeps of {high.shape} and {low.shape}")
    gains = 20 * numpy.log10(numpy.abs(high[:, 1] - low[:, 1]) / TX_VPPD)

    losses = []
    for wave in shape_files():
        shape = numpy.loadtxt(deck.file(wave), skiprows=1, ndmin=2)
        if shape.shape != (SHAPE_HARMONICS + 1, 3) or shape[0, 0] != 0:
            raise BenchError(f"{deck.name} wrote a response of {shape.shape} from {shape[0, 0]:g} Hz in {wave}")
        losses.append(rectified_loss_db(shape[:, 1] + 1j * shape[:, 2]))
    inform(f"{env.corner}: rectified PRBS7 loss {', '.join(f'{loss:.2f}' for loss in losses)} dB at vctrl "
           f"{', '.join(f'{level * 1000:.0f}' for level in SHAPE_LEVELS)} mV")
    return Survey(ref=float(ref.group(1)), levels=list(high[:, 0]), gains_db=list(gains),
                  currents=list((high[:, 2] + low[:, 2]) / 2), losses_db=losses)


def held_runs(env, sessions, rect_start):
    """Held runs by name, from sessions of (name, vctrl) runs: each session one ngspice
    run, its runs in turn, the sessions side by side."""
    decks = [held_deck(env, runs, rect_start) for runs in sessions]
    benchlib.run_all([(deck, [f"{name}.dat" for name, _ in runs]) for deck, runs in zip(decks, sessions)])
    return {name: _held_result(env, vctrl, name, deck.file(f"{name}.dat"))
            for deck, runs in zip(decks, sessions) for name, vctrl in runs}


def _held_result(env, vctrl, name, wave):
    run = HeldRun(
        vctrl=vctrl,
        loop_current=window_mean(wave, "loop_current"),
        rectifier_error=window_mean(wave, "rectifier_error"),
        swing_mvppd=benchlib.eye_amplitude(wave, PREROLL, STOP) * 1000.0,
        vga_input_mvppd=benchlib.eye_amplitude(wave, PREROLL, STOP, "vga_input", None) * 1000.0,
        vga_input_common_mode=window_mean(wave, "vga_input_cm"),
        replica_input_mv=window_mean(wave, "replica_input") * 1000.0,
        rect=window_mean(wave, "v(xfront.rect)"),
        ref=window_mean(wave, "v(xfront.ref)"),
        slicer_common_mode=(window_mean(wave, "v(slc_p)") + window_mean(wave, "v(slc_n)")) / 2,
        wave=wave,
    )
    inform(f"{env.corner} {name}: vctrl {vctrl * 1000:.1f} mV, loop current {run.loop_current * 1e9:.2f} nA, "
           f"rect - ref {run.rectifier_error * 1000:.2f} mV, swing {run.swing_mvppd:.1f} mVppd, "
           f"VGA input {run.vga_input_mvppd:.1f} mVppd")
    return run


# REACH

def vctrl_range(env, ref):
    """The lowest and highest vctrl that loop_amp drives on its own, with rect held
    REACH_DRIVE above and below ref, from two operating points of the cell alone."""
    body = f"""
{supply_lines()}
{bias_lines(FRONT_LOADS + tuple(LEG_LOADS), LEG_LOADS)}
Vref ref_source 0 {ref:.6f}
Rref_source ref_source ref 1k
Vrect rect_source 0 {ref + REACH_DRIVE:.6f}
Rrect_source rect_source rect 1k
{control_source("hold", 0)}
xloop rect ref vctrl hold nb_loop vdd vss loop_amp
Cw_vctrl vctrl vss 5f
Cw_nb_ctle nb_ctle vss 20f
Cw_nb_vga nb_vga vss 20f
Cw_nb_rect nb_rect vss 20f
"""
    deck = Deck(env, "agc_reach").write(body, ["op", "print v(vctrl)", f"alter vrect dc = {ref - REACH_DRIVE:.6f}",
                                               "op", "print v(vctrl)"])
    log = deck.run()
    values = [float(value) for value in re.findall(r"^v\(vctrl\)\s*=\s*(\S+)", log.read_text(), re.MULTILINE)]
    if len(values) != 2:
        raise BenchError(f"{deck.name} printed {len(values)} values of vctrl, not 2")
    low, high = sorted(values)
    inform(f"{env.corner}: loop_amp reaches {low * 1000:.1f} to {high * 1000:.1f} mV")
    return low, high


# SEARCH

def _clamp(vctrl, limits):
    return min(max(vctrl, limits[0]), limits[1])


def _sign_change_pair(runs):
    ordered = sorted(runs, key=lambda run: run.vctrl)
    pairs = [(a, b) for a, b in zip(ordered, ordered[1:])
             if (a.loop_current > 0) != (b.loop_current > 0)]
    return min(pairs, key=lambda pair: pair[1].vctrl - pair[0].vctrl) if pairs else None


def _root(found, first, second):
    """vctrl where the loop current crosses zero between two held runs, and the
    fraction of the way from the first. The current is interpolated against the
    surveyed gain in dB, since over 40 mV the gain law bends enough to move a
    straight secant in vctrl by 1.5 mV at tt."""
    if first.loop_current == second.loop_current:
        raise BenchError("the loop current does not change with vctrl")
    fraction = first.loop_current / (first.loop_current - second.loop_current)
    low_db, high_db = found.gain_db(first.vctrl), found.gain_db(second.vctrl)
    if low_db == high_db:
        return first.vctrl + fraction * (second.vctrl - first.vctrl), fraction
    gain_db = low_db + fraction * (high_db - low_db)
    span = sorted((first.vctrl, second.vctrl))
    if not 0 <= fraction <= 1:
        span = [min(span[0], found.levels[0]), max(span[1], found.levels[-1])]
    vctrl = found.vctrl_at(gain_db, span)
    return vctrl, fraction


def _interpolated_swing(first, second, fraction):
    """The eye amplitude in dB follows the surveyed gain, so it is interpolated in dB."""
    low_db = 20 * math.log10(first.swing_mvppd)
    high_db = 20 * math.log10(second.swing_mvppd)
    return 10 ** ((low_db + fraction * (high_db - low_db)) / 20)


def _interpolated(first, second, fraction, quantity):
    low, high = getattr(first, quantity), getattr(second, quantity)
    return low + fraction * (high - low)


@dataclass
class Start:
    found: Survey
    rect_start: float  # V, rect at balance, where every held run starts it
    limits: tuple  # V, the lowest and highest vctrl that loop_amp reaches
    inner: tuple  # V, the centres that keep a pair inside limits
    seed: float  # V, the first pair's centre


def search_start(env, prefix):
    found = survey(env, f"{prefix}_survey")

    # The rectifier's output filter is far slower than the pre-roll, so every held
    # run starts rect at balance, where it ends near the settled vctrl anyway.
    rect_start = found.ref
    limits = vctrl_range(env, rect_start)
    inner = (limits[0] + RESTORING_OFFSET, limits[1] - RESTORING_OFFSET)
    seed = found.seed(inner)
    inform(f"{env.corner}: seed {seed * 1000:.1f} mV from the survey")
    return Start(found=found, rect_start=rect_start, limits=limits, inner=inner, seed=seed)


def settle_vctrl(env, prefix="agc_held", start=None, recentre=False, riders=(), split=True):
    """vctrl where the loop amplifier's mean current over one PRBS7 period is zero.

    Held runs go in pairs, RESTORING_OFFSET either side of a centre, until a pair
    within ROOT_WIDTH lies either side of the root. With recentre, a pair whose root
    lies further than CENTRE_TOLERANCE from every pair's centre is followed by one
    pair centred on that root, which narrows the bracket and, where the root then
    stays within CENTRE_TOLERANCE of its centre, gives the restoring points 20 mV
    either side. riders, (name, vctrl) runs, ride in the first pair's ngspice runs.
    split puts a pair's runs side by side, except a pair centred on the root: that pair
    always ends the search, so its runs share one ngspice run and one expansion.
    """
    start = start or search_start(env, prefix)
    found, inner = start.found, start.inner
    centre = start.seed

    runs, riding = [], {}
    recentred = False
    for attempt in range(PAIR_LIMIT):
        pair_runs = [(f"{prefix}_{len(runs) + 1}", centre - RESTORING_OFFSET),
                     (f"{prefix}_{len(runs) + 2}", centre + RESTORING_OFFSET)]
        sessions = [[run] for run in pair_runs] if split and not recentred else [list(pair_runs)]
        if attempt == 0:
            for index, rider in enumerate(riders):
                sessions[index % len(sessions)].append(rider)
        results = held_runs(env, sessions, start.rect_start)
        latest = [results[name] for name, _ in pair_runs]
        riding.update((name, results[name]) for name, _ in riders if name in results)
        runs += latest

        pair = _sign_change_pair(runs)
        if pair is None:
            centre = _gain_secant(found, *latest, inner)
            recentred = False
            continue
        vctrl, fraction = _root(found, *pair)
        if _narrow(pair) and (not recentre or recentred or _restoring_pair(vctrl, runs)):
            break
        if _narrow(pair):
            inform(f"{env.corner}: root {vctrl * 1000:.1f} mV, {abs(vctrl - centre) * 1000:.1f} mV from the pair's "
                   "centre, so a pair centred on it follows")
            centre, recentred = _clamp(vctrl, inner), True
            continue
        secant = _side_secant(runs, pair)
        centre = _clamp(vctrl if secant is None else secant, inner)
        recentred = False

    pair = _sign_change_pair(runs)
    if pair is None or not _narrow(pair):
        raise BenchError(f"{len(runs) // 2} pairs of held runs left the root without a pair "
                         f"of runs within {ROOT_WIDTH * 1000:.0f} mV around it")
    settled = _settled_from(found, pair, start.rect_start, start.limits)
    settled.runs = list(runs)
    settled.riders = riding
    inform(f"{env.corner}: settled vctrl {settled.vctrl * 1000:.1f} mV, swing {settled.swing_mvppd:.1f} mVppd "
           f"from {len(runs)} held runs")
    return settled


def _side_secant(runs, pair):
    """Zero of the loop current on the line through the two runs nearest a wide bracket's
    root on one side: the side whose nearest run carries the smaller current, which is
    further from the loop amplifier's saturation. A straight line across the whole bracket
    lands near its unsaturated end, and the runs then creep towards the root a pair at a
    time (the CTLE fault at ff_cold). None where that side has one run or the line leaves
    the bracket."""
    low, high = pair
    ordered = sorted(runs, key=lambda run: run.vctrl)
    position = {id(run): index for index, run in enumerate(ordered)}
    if abs(low.loop_current) <= abs(high.loop_current):
        near, index = low, position[id(low)] - 1
    else:
        near, index = high, position[id(high)] + 1
    if not 0 <= index < len(ordered):
        return None
    other = ordered[index]
    if other.loop_current == near.loop_current or other.vctrl == near.vctrl:
        return None
    zero = near.vctrl - near.loop_current * (other.vctrl - near.vctrl) / (other.loop_current - near.loop_current)
    return zero if low.vctrl < zero < high.vctrl else None


def _narrow(pair):
    return pair[1].vctrl - pair[0].vctrl <= ROOT_WIDTH + 1e-6


def _gain_secant(found, first, second, span):
    """Next centre from two runs on one side of the root. The secant of rect - ref
    is taken against the surveyed gain in dB, which is far closer to linear than vctrl,
    and rect - ref stays smooth where the loop amplifier's current saturates."""
    first_db, second_db = found.gain_db(first.vctrl), found.gain_db(second.vctrl)
    change = second.rectifier_error - first.rectifier_error
    if change == 0 or first_db == second_db:
        raise BenchError("rect - ref does not change between the held runs")
    target_db = second_db - second.rectifier_error * (second_db - first_db) / change
    return found.vctrl_at(target_db, span)


def _restoring_pair(vctrl, runs):
    """Runs at vctrl -+ RESTORING_OFFSET, within CENTRE_TOLERANCE, or None."""
    pair = []
    for offset in (-RESTORING_OFFSET, RESTORING_OFFSET):
        near = [run for run in runs if abs(run.vctrl - (vctrl + offset)) <= CENTRE_TOLERANCE]
        if not near:
            return None
        pair.append(min(near, key=lambda run: abs(run.vctrl - (vctrl + offset))))
    return pair


def _settled_from(found, pair, rect_start, limits):
    first, second = pair
    vctrl, fraction = _root(found, first, second)
    if not limits[0] <= vctrl <= limits[1]:
        raise BenchError(f"the loop current has no zero inside loop_amp's range (root at {vctrl:.3f} V)")
    return Settled(vctrl=vctrl, swing_mvppd=_interpolated_swing(first, second, fraction), rect_start=rect_start,
                   limits=limits, ref_start=_interpolated(first, second, fraction, "ref"),
                   rect_settled=_interpolated(first, second, fraction, "rect"),
                   slicer_common_mode=_interpolated(first, second, fraction, "slicer_common_mode"))


# LOOP BANDWIDTH

def bandwidth_deck(env, settled):
    run = settled.nearest_run()
    half_swing = run.vga_input_mvppd / 2000.0
    common_mode = run.vga_input_common_mode
    # A full-wave rectifier sees NRZ as a DC level, so the VGA input is held at a
    # DC differential of half the settled eye amplitude at its input.
    body = f"""
{supply_lines()}
{bias_lines(FRONT_LOADS + ("nb_ctle",), {"nb_ctle": LEG_LOADS["nb_ctle"]})}
* VGA INPUT
Vin_p in_p_source 0 {common_mode + half_swing / 2:.6f}
Vin_n in_n_source 0 {common_mode - half_swing / 2:.6f}
Rin_p in_p_source ctle_p 1k
Rin_n in_n_source ctle_n 1k
Cw_ctle_p ctle_p vss 5f
Cw_ctle_n ctle_n vss 5f

* LOOP
{control_source("hold", 0)}
xvga ctle_p ctle_n slc_p slc_n vctrl_vga nb_vga vdd vss vga
xrect slc_p slc_n rect ref nb_rect vdd vss rectifier
xloop rect ref vctrl_loop hold nb_loop vdd vss loop_amp
Cw_slc_p slc_p vss 20f
Cw_slc_n slc_n vss 20f
Cw_rect rect vss 5f
Cw_ref ref vss 5f
Cw_vctrl_loop vctrl_loop vss 5f
Cw_nb_ctle nb_ctle vss 20f

* The loop closes through the inductor at DC, so it finds its own operating
* point, and opens above a few hundred hertz, where the capacitor injects.
Lbreak vctrl_loop vctrl_vga 1e6
Cbreak vctrl_vga drive 1
Vdrive drive 0 dc 0 ac 1

{slicer_load_lines()}
.save v(vctrl_loop) v(vctrl_vga)
"""
    return Deck(env, "agc_loop").write(body, ["ac dec 40 1e4 1e9", "let loop_gain = -v(vctrl_loop) / v(vctrl_vga)",
                                              "wrdata loop.dat loop_gain"])


def loop_bandwidth_hz(env, settled):
    deck = bandwidth_deck(env, settled)
    deck.run(["loop.dat"])
    return measure("crossover", wave=deck.file("loop.dat"), signal="loop_gain", level=1.0)["crossover_hz"]


# RESTORING CHECK

def restoring_runs(env, settled):
    """Held runs at the ends of loop_amp's range and 20 mV either side of the settled
    vctrl, taken from the search's runs and riders where it has run them, the others in
    one ngspice run."""
    low, high = settled.limits
    found = dict(settled.riders)
    pair = _restoring_pair(settled.vctrl, settled.runs)
    if pair:
        found.update(agc_below=pair[0], agc_above=pair[1])
        inform(f"restoring points from the search at {pair[0].vctrl * 1000:.1f} and {pair[1].vctrl * 1000:.1f} mV")
    points = (("agc_low_end", low), ("agc_below", settled.vctrl - RESTORING_OFFSET),
              ("agc_above", settled.vctrl + RESTORING_OFFSET), ("agc_high_end", high))
    missing = [(name, vctrl) for name, vctrl in points if name not in found]
    if missing:
        found.update(held_runs(env, [missing], settled.rect_start))
    return [found[name] for name, vctrl in points]


def typical_reference(env):
    """The typical 27 C search that every point is compared with, in a folder of its own.
    It needs no restoring points, so it stops at the first pair within ROOT_WIDTH of the
    root, and a pair is one ngspice run, since it runs beside the point's own search."""
    reference_env = benchlib.reference_environment(env)
    reference = settle_vctrl(reference_env, "reference_held", split=False)
    return dict(vctrl=reference.vctrl, swing_mvppd=reference.swing_mvppd, vdd=benchlib.header_vdd(reference_env))


def restoring_current(settled, run):
    """The run's mean loop current, signed toward the settled vctrl."""
    return (1.0 if settled.vctrl > run.vctrl else -1.0) * run.loop_current


# MODE

def run(env):
    # Away from the typical point the reference search runs beside the point's own.
    typical = env.is_typical_reference()
    pending_reference = None if typical else benchlib.in_thread("reference", typical_reference, env)

    # The first pair and the range ends go in one ngspice run, which expands the netlist
    # once for four held runs, for about two held runs more of wall time than four side
    # by side.
    start = search_start(env, "agc_held")
    ends = (("agc_low_end", start.limits[0]), ("agc_high_end", start.limits[1]))
    settled = settle_vctrl(env, "agc_held", start, recentre=True, riders=ends, split=False)
    bandwidth = loop_bandwidth_hz(env, settled)
    restoring = restoring_runs(env, settled)

    if typical:
        reference_swing = settled.swing_mvppd
        reference_vdd = benchlib.header_vdd(env)
        inform("the corner is the typical reference, so its own search is reused")
    else:
        reference = pending_reference.result()
        reference_swing, reference_vdd = reference["swing_mvppd"], reference["vdd"]
        inform(f"reference: vctrl {reference['vctrl'] * 1000:.1f} mV, swing {reference_swing:.1f} mVppd")

    print_figure("vctrl_settled_mv", settled.vctrl * 1000)
    print_figure("swing_mvppd", settled.swing_mvppd)
    print_figure("replica_input_mv", settled.nearest_run().replica_input_mv)
    print_figure("loop_bandwidth_mhz", bandwidth / 1e6)
    print_figure("swing_deviation_db", 20 * math.log10(settled.swing_mvppd / reference_swing))
    print_figure("reference_vdd_v", reference_vdd)
    for run in restoring:
        print_figure("restoring_current_na", restoring_current(settled, run) * 1e9)

    # Swing at the ends of loop_amp's range against the settled swing, with data
    low_end, high_end = restoring[0], restoring[-1]
    print_figure("range_low_vctrl_mv", low_end.vctrl * 1000)
    print_figure("range_high_vctrl_mv", high_end.vctrl * 1000)
    print_figure("gain_margin_low_db", 20 * math.log10(settled.swing_mvppd / low_end.swing_mvppd))
    print_figure("gain_margin_high_db", 20 * math.log10(high_end.swing_mvppd / settled.swing_mvppd))


# CROSSED CORNERS

def crossed_header(text, process, res, cap, vdd, temp):
    """A header that signoff wrote, moved to other process, resistor and capacitor
    sections, supply and temperature, the way benchlib.typical_header moves it to tt."""
    rescap = "res_typical__cap_typical" if (res, cap) == ("nom", "nom") else f"res_{res}__cap_{cap}"
    substitutions = (
        (r"parameters_fet_\w+\.spice", f"parameters_fet_{process}.spice"),
        (r"parameters_res_\w+\.spice", f"parameters_res_{res}.spice"),
        (r"parameters_cap_\w+\.spice", f"parameters_cap_{cap}.spice"),
        (r"corners/(tt|ss|ff|sf|fs)\.spice", f"corners/{process}.spice"),
        (r"corners/(tt|ss|ff|sf|fs)/", f"corners/{process}/"),
        (r"rescap/res_\w+?__cap_\w+?(__lin)?\.spice", lambda match: f"rescap/{rescap}{match.group(1) or ''}.spice"),
        (r"^(\s*\.lib\s+\S+\s+)(tt|ss|ff|sf|fs)(_mm)?\s*$", lambda match: match.group(1) + process + (match.group(3) or "")),
        (r"^(\s*\.temp\s+).*$", rf"\g<1>{temp}"),
        (r"^(\s*\.param\s+vdd\s*=\s*)\S+", rf"\g<1>{vdd}"),
        (r"^\*.*temp=.*$", f"* {process} res={res} cap={cap} temp={temp} vdd={vdd}"),
    )
    for pattern, replacement in substitutions:
        text, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
        if count == 0 and not pattern.startswith(r"^(\s*\.lib"):
            raise BenchError(f"the source header has no line for {pattern}")
    return text


if __name__ == "__main__":
    import sys
    from pathlib import Path

    if len(sys.argv) != 9 or sys.argv[1] != "header":
        print(f"usage: {sys.argv[0]} header SOURCE OUT PROCESS RES CAP VDD TEMP", file=sys.stderr)
        sys.exit(2)
    source, out, process, res, cap, vdd, temp = sys.argv[2:]
    Path(out).write_text(crossed_header(Path(source).read_text(), process, res, cap, float(vdd), float(temp)))
