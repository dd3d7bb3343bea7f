import dataclasses
import math

import benchlib
import lane
import offsets
from benchlib import PRBS7_BITS, BenchError, inform, measure, print_figure, run_model
from decks import (CLOCK_NAMES, CLOCK_PERIOD, SLICERS, Deck, clock_lines, control_pwl, control_source, dac_sweep_lines,
                   gray_lines, logic_load_lines, supply_lines, transient, transmitter_lines, trim_lines)

# SLICE READS
# Every read runs the lane's own netlist and seed, so that the kit draws the lane's
# mismatch, with vctrl forced where the lane starts it and hold set. The slicers run
# on the clock path from the bench clock, which needs CLOCK_START to reach the
# slicers with full swing at every corner.
CLOCK_START = 10e-9
CAL_PERIODS = 4  # cal_en set, the DAC at its code, pads silent
ZERO_PERIODS = 4  # cal_en clear, pads silent
DWELL_PERIODS = 3  # at each end of a sweep
TRAVEL = 3  # times the sweep's rate, between windows
OFFSET_SPAN = 0.048  # V either side of zero at the slicer input, about 4 sigma of a slicer's offset
OFFSET_RATE = 0.002  # V a clock period
RESIDUAL_WINDOW = 0.01  # V either side of each slicer's expected threshold
RESIDUAL_RATE = 0.001
PAD_STEP = 0.02  # V of the pattern source, for the pads' DC gain
SECOND_READ_LIMIT = 0.1e-3  # V between the read's and the lane's operating points

# q (the slicer's SR latch) is read halfway to the next rising edge, long after its
# clock-to-q, and the input is averaged over the period centred on the edge.
Q_READ = CLOCK_PERIOD / 2


@dataclasses.dataclass
class Static:
    cal: list  # v(slc) with cal_en set at DAC codes -31..+31, or at the read's code alone
    pad_gain: float  # v(slc) over the pattern source's volts, cal_en clear
    zero: float  # v(slc) with cal_en clear and silent pads, at the read's DAC code


@dataclasses.dataclass
class Reading:
    static: Static  # from operating points, the clocks at rest
    cal_running: float  # mean v(slc) with cal_en set, at the read's DAC code, the clock running
    zero_running: float  # the same with cal_en clear and silent pads
    thresholds: dict  # by slicer: (after a zero, after a one), as v(slc), the clock running
    resolution: float  # widest bracket of any threshold
    cpu: float


def read_deck(env, name, vctrl, codes, points=None, cal_release=None):
    """The lane's netlist with the pattern source silent or at points, cal_en set (until
    cal_release), hold set, div_rst held, vctrl forced and the DAC on node dac_code."""
    deck = Deck(env, name)
    cal_en = control_source("cal_en", 1) if cal_release is None else control_pwl("cal_en", [(0.0, 1), (cal_release, 0)])
    body = f"""
{supply_lines()}
{transmitter_lines(deck, points)}
{clock_lines()}
{control_source("div_rst", 1)}
{control_source("hold", 1)}
{cal_en}
{gray_lines(codes.pi)}
{dac_sweep_lines()}
{trim_lines(codes.trims)}
{lane.slice_instance()}
{logic_load_lines()}
Vforce xslice.vctrl 0 {vctrl:.6f}
.options method=gear klu
"""
    return deck, body


def static_read(env, name, vctrl, codes, every_code):
    """v(slc) with cal_en set at every DAC code or at the read's, then with cal_en clear
    at the read's code for three levels of the pattern source, each from an operating
    point. Every operating point of the slice costs about as much as a nanosecond of
    its transient, so the codes are swept only where the model needs them."""
    deck, body = read_deck(env, name, vctrl, codes)
    first = -31 if every_code else codes.dac
    last = 31 if every_code else codes.dac
    control = [f"dc vcode {first} {last} 1",
               "let slc = v(xslice.slc_p) - v(xslice.slc_n)",
               "wrdata cal_codes.dat slc",
               f"alter vcode dc = {codes.dac}",
               "alter vcal_en dc = 0",
               f"dc v.xtx.vpattern {-PAD_STEP} {PAD_STEP} {PAD_STEP}",
               "let slc = v(xslice.slc_p) - v(xslice.slc_n)",
               "wrdata pad_levels.dat slc"]
    deck.write(body, control).run(["cal_codes.dat", "pad_levels.dat"])
    codes_wave = benchlib.read_wave(deck.file("cal_codes.dat"))
    if [round(float(code)) for code in codes_wave["v-sweep"]] != list(range(first, last + 1)):
        raise BenchError(f"{deck.name} did not give DAC codes {first} to {last}")
    pads = benchlib.read_wave(deck.file("pad_levels.dat"))
    if len(pads["slc"]) != 3:
        raise BenchError(f"{deck.name} did not give three pad levels")
    gain = float(pads["slc"][2] - pads["slc"][0]) / (2 * PAD_STEP)
    return Static(cal=[float(value) for value in codes_wave["slc"]], pad_gain=gain, zero=float(pads["slc"][1]))


def sweep_legs(windows, zero):
    """(level, travel) legs from zero: to the nearer end of each (low, high) window of
    the slicer input, then across it and back, the windows in the order that starts at
    the end nearer zero."""
    windows = sorted(windows)
    if abs(zero - windows[0][0]) > abs(zero - windows[-1][1]):
        windows = [(high, low) for low, high in reversed(windows)]
    return [leg for first, second in windows for leg in ((first, True), (second, False), (first, False))]


def sweep_points(legs, rate, start, zero, gain):
    """Pattern points that keep the pads silent until start and then move the slicer input
    along legs, at rate a clock period across a window and TRAVEL times as fast between
    them, holding each end DWELL_PERIODS. No step is taken anywhere: a step would leave
    the chain's slow settling across the sweep, while a ramp only lags it, by about
    three periods, which the dwell lets it make up."""
    points, time, level = [(0.0, 0.0), (start, 0.0)], start, zero
    for target, travel in legs:
        speed = rate * TRAVEL if travel else rate
        time += max(1, math.ceil(abs(target - level) / speed)) * CLOCK_PERIOD
        points.append((time, (target - zero) / gain))
        time += DWELL_PERIODS * CLOCK_PERIOD
        points.append((time, (target - zero) / gain))
        level = target
    return points, time


def decision_lines(count, vdd):
    """Each slicer's last count decisions but one: the mean input over the period centred
    on its clock's rising edge and q halfway to the next edge."""
    lines = ["let slc = v(xslice.slc_p) - v(xslice.slc_n)"]
    for name in SLICERS:
        lines += [f"meas tran last_{name} when v(xslice.xclock.{CLOCK_NAMES[name]})={vdd / 2:.4f} rise=last",
                  f"let edge = last_{name} - {count} * {CLOCK_PERIOD:.6e}",
                  f"repeat {count}",
                  f"let window_start = edge - {CLOCK_PERIOD / 2:.6e}",
                  f"let window_stop = edge + {CLOCK_PERIOD / 2:.6e}",
                  f"let q_time = edge + {Q_READ:.6e}",
                  "meas tran level avg slc from=$&window_start to=$&window_stop",
                  f"meas tran q find v(xslice.xclock.{name}) at=$&q_time",
                  f'echo "decision {name} $&edge $&level $&q"',
                  f"let edge = edge + {CLOCK_PERIOD:.6e}",
                  "end"]
    return lines


def bracket(decisions, vdd):
    """(after a zero, after a one) thresholds of one slicer from its decisions in time
    order, with the widest bracket; the decision before each gives its history."""
    found = {0: ([], []), 1: ([], [])}
    for (_, _, before), (_, level, after) in zip(decisions, decisions[1:]):
        found[int(before > vdd / 2)][int(after > vdd / 2)].append(level)
    thresholds, widest = [], 0.0
    for history in (0, 1):
        zeros, ones = found[history]
        if not zeros or not ones:
            raise BenchError(f"the sweep never brackets the threshold after a {history} "
                             f"({len(zeros)} zeros and {len(ones)} ones)")
        if max(zeros) >= min(ones):
            raise BenchError(f"after a {history} the slicer decided zero at {max(zeros) * 1000:.2f} mV and one at "
                             f"{min(ones) * 1000:.2f} mV")
        thresholds.append((max(zeros) + min(ones)) / 2)
        widest = max(widest, min(ones) - max(zeros))
    return tuple(thresholds), widest


def slice_read(env, tag, vctrl, codes, windows, rate, delay, every_code=False):
    """A static and a running read of the slice at codes: the chain with cal_en set and
    with the pads silent, and each slicer's thresholds as the slicer input sweeps across
    windows, all on the lane's netlist and seed. delay is the data path's, from the
    transmitter to the slicer input."""
    before = benchlib.thread_cpu_seconds()
    static = static_read(env, f"{tag}_static", vctrl, codes, every_code)

    cal_release = CLOCK_START + CAL_PERIODS * CLOCK_PERIOD
    start = cal_release + ZERO_PERIODS * CLOCK_PERIOD
    points, end = sweep_points(sweep_legs(windows, static.zero), rate, start, static.zero, static.pad_gain)
    stop = end + delay + CLOCK_PERIOD
    count = math.ceil((stop - cal_release) / CLOCK_PERIOD) - 2
    deck, body = read_deck(env, f"{tag}_running", vctrl, codes, points, cal_release)
    control = [f"alter vcode dc = {codes.dac}", transient(stop), "let slc = v(xslice.slc_p) - v(xslice.slc_n)",
               f"meas tran cal_running avg slc from={CLOCK_START + CLOCK_PERIOD:.6e} to={cal_release:.6e}",
               f"meas tran zero_running avg slc from={cal_release + CLOCK_PERIOD:.6e} to={start:.6e}",
               'echo "means $&cal_running $&zero_running"'] + decision_lines(count, env.vdd)
    log = deck.write(body, control).run()
    cal_running, zero_running = benchlib.echoed(log, "means")[0]

    rows = {name: [] for name in SLICERS}
    for line in log.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) == 5 and words[0] == "decision" and words[1] in rows:
            rows[words[1]].append(tuple(float(word) for word in words[2:]))
    thresholds, resolution = {}, 0.0
    for name in SLICERS:
        if len(rows[name]) != count:
            raise BenchError(f"{deck.name} gave {len(rows[name])} of {count} decisions of slicer {name}")
        try:
            thresholds[name], widest = bracket(rows[name], env.vdd)
        except BenchError as error:
            raise BenchError(f"{deck.name}, slicer {name}: {error}")
        resolution = max(resolution, widest)
    reading = Reading(static=static, cal_running=cal_running, zero_running=zero_running, thresholds=thresholds,
                      resolution=resolution, cpu=benchlib.thread_cpu_seconds() - before)
    cal = static.cal[codes.dac + 31] if every_code else static.cal[0]
    inform(f"{tag}: v(slc) with cal_en set at DAC {codes.dac:+d} {cal * 1000:.3f} mV static, "
           f"{cal_running * 1000:.3f} mV running; pads silent {static.zero * 1000:.3f} and "
           f"{zero_running * 1000:.3f} mV; pad gain {static.pad_gain:.4f}; thresholds after a zero and a one (mV) " +
           ", ".join(f"{name} {low * 1000:.2f} {high * 1000:.2f}" for name, (low, high) in thresholds.items()) +
           f"; brackets within {resolution * 1000:.2f} mV; {reading.cpu:.0f} CPU s")
    return reading


def merged(windows):
    windows = sorted(windows)
    result = [list(windows[0])]
    for low, high in windows[1:]:
        if low <= result[-1][1]:
            result[-1][1] = max(result[-1][1], high)
        else:
            result.append([low, high])
    return [tuple(window) for window in result]


# MISMATCH SAMPLE

class MismatchSample:
    """The lane's hook for one mismatch seed: the lane deck's header, the model's
    parameters with the sample's offsets read on the lane's netlist, and the residual
    read at the trained codes once the lane has run."""

    def __init__(self, env, seed):
        self.seed = seed
        self.env = offsets.sample_environment(env, seed, env.folder / f"seed_{seed}")
        self.header = self.env.header

    def parameters(self, env, start, found):
        """The model's parameters with the chain's and each slicer's offsets of this sample.

        The chain entries are the slicer-input differential over the model's VGA gain
        at its own settled vctrl, so that the model's slicers see the transistors'
        values; the running clock's mean moves the chain's offset off its static value,
        and the DAC's steps come from the static sweep."""
        self.start, self.delay = start, found.front.slicer_delay
        entries = lane.read_parameters(found.parameters)
        nominal_env = dataclasses.replace(env, folder=env.folder / "mismatch_nominal")
        nominal_env.folder.mkdir(exist_ok=True)
        nominal = offsets.required_codes(run_model(nominal_env, "train", found.parameters), "train")
        self.gain = offsets.vga_gain(entries, nominal["vctrl_v"])
        codes = lane.Codes(pi=int(round(benchlib.required(nominal, "pi_code", "train"))), dac=0, trims={name: 0 for name in SLICERS},
                           vctrl=nominal["vctrl_v"])
        self.untrimmed = slice_read(self.env, "offsets", start.vctrl, codes, [(-OFFSET_SPAN, OFFSET_SPAN)],
                                    OFFSET_RATE, self.delay, every_code=True)
        static = self.untrimmed.static.cal
        replaced = {"chain_offset": [self.untrimmed.cal_running / self.gain],
                    "dac_offset": [(value - static[31]) / self.gain for value in static],
                    "slicer_offset": [-offsets.steady(self.untrimmed.thresholds[name]) for name in SLICERS]}
        self.trim_table = [float(value) for value in entries["trim_offset"]]
        return offsets.write_parameters(env.folder / "mismatch_parameters.txt", entries, replaced,
                                        f"block measurements at {env.corner} with the offsets of seed {self.seed}, "
                                        "read on the lane's netlist")

    def trained(self, codes):
        """A seed that trains to a zero DAC code or a zero trim shows nothing of the trims,
        so the run stops before the lane."""
        zero = [name for name in SLICERS if codes.trims[name] == 0] + (["DAC"] if codes.dac == 0 else [])
        if zero:
            raise BenchError(f"seed {self.seed} trains to code 0 on {', '.join(zero)}; the record needs another seed")

    def after(self, env, codes, wave, bits):
        """Each slicer's residual at its trained code, read on the lane's netlist and seed,
        and the read's operating point against the lane's own. The record needs every
        compared bit right and every residual within DR-7's limit."""
        expected = [offsets.steady(self.untrimmed.thresholds[name]) - self.trim_table[codes.trims[name] + 15]
                    for name in SLICERS]
        windows = merged([(value - RESIDUAL_WINDOW, value + RESIDUAL_WINDOW) for value in expected])
        trimmed = slice_read(self.env, "residual", self.start.vctrl, codes, windows, RESIDUAL_RATE, self.delay)
        lane_zero = measure("mean", wave=wave, pos="v(xslice.slc_p)", neg="v(xslice.slc_n)", start=0.0,
                            stop=1e-12)["mean_mv"] / 1000
        second = trimmed.static.zero - lane_zero
        untrimmed = self.untrimmed

        print_figure("mismatch_seed", self.seed)
        print_figure("chain_cal_mv", untrimmed.cal_running * 1000)
        print_figure("chain_cal_static_mv", untrimmed.static.cal[31] * 1000)
        print_figure("chain_offset_ctle_mv", untrimmed.cal_running / self.gain * 1000)
        for name in SLICERS:
            low, high = untrimmed.thresholds[name]
            print_figure(f"{name}_offset_mv", -offsets.steady((low, high)) * 1000)
            print_figure(f"{name}_memory_mv", (high - low) * 1000)
        worst = 0.0
        for name in SLICERS:
            threshold = offsets.steady(trimmed.thresholds[name])
            residual, data_residual = trimmed.cal_running - threshold, trimmed.zero_running - threshold
            worst = max(worst, abs(residual), abs(data_residual))
            print_figure(f"{name}_residual_mv", residual * 1000)
            print_figure(f"{name}_data_residual_mv", data_residual * 1000)
        print_figure("worst_residual_mv", worst * 1000)
        print_figure("read_resolution_mv", max(untrimmed.resolution, trimmed.resolution) * 1000)
        print_figure("read_slc_op_mv", trimmed.static.zero * 1000)
        print_figure("lane_slc_op_mv", lane_zero * 1000)
        print_figure("second_read_difference_mv", second * 1000)
        print_figure("offset_read_cpu_s", untrimmed.cpu)
        print_figure("residual_read_cpu_s", trimmed.cpu)
        if abs(second) > SECOND_READ_LIMIT:
            raise BenchError(f"the read's operating point lies {second * 1000:.3f} mV from the lane's, so the two "
                             "did not draw the same mismatch")
        if bits["bit_errors"] != 0 or bits["bits_compared"] < PRBS7_BITS:
            raise BenchError(f"the lane made {bits['bit_errors']:.0f} errors in {bits['bits_compared']:.0f} bits")
        if worst > offsets.RESIDUAL_LIMIT:
            raise BenchError(f"a slicer's residual reaches {worst * 1000:.2f} mV")


# MODE

def run(env):
    seed = int(offsets.environment_value("HIBEX_SEED"))
    if not 1 <= seed <= 1000:
        raise BenchError(f"HIBEX_SEED {seed} is no seed from 1 to 1000")
    lane.run(env, MismatchSample(env, seed))
