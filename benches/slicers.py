import math
from dataclasses import dataclass, field

import benchlib
from benchlib import BenchError, inform, measure
from decks import CLOCK_EDGE, CLOCK_PERIOD, Deck, supply_lines, transient, trim_bits

SLICER_SOURCE = 300
SLICER_CLOCK_RISE = 150e-12  # first rising mid-rail crossing at the source
UNITS = 4  # slicers a session
PRESET = 0.06  # V beyond the level under test in the cycle before, which sets the last decision
PRESET_SWITCH = CLOCK_PERIOD / 2 + 100e-12  # after the preset edge, inside its reset phase
DECISION_READ = 0.35 * CLOCK_PERIOD  # after the edge under test

# A 20 ps step limit with trtol=1 reads thresholds within 0.2 mV of a 2.5 ps limit at
# a fifth of the cost (slicer notes).
STEP_LIMIT = 20e-12
OPTIONS = ".options trtol=1"

# TRIM TABLE
ANCHORS = (1, 2, 4, 8, 15)  # codes read within wide brackets; the others lie between two of them
RESOLUTION = 0.1e-3  # V, the widest bracket left after a search
OFFSET_BRACKET = 0.008
STEP_RANGE = (0.002, 0.008)  # V a code, the trim step at every corner with room
BETWEEN_BRACKET = 5e-3  # V either side of the line between the neighbouring anchors
MONOTONIC_MARGIN = 0.5e-3  # V beyond the neighbouring anchors' thresholds

# APERTURE
APERTURE_BRACKET = 200e-12
APERTURE_SWING = 0.2

# SENSITIVITY
# The levels lie within microvolts of the threshold, which moves by more than that
# with the time steps of the coarse settings, so the threshold is read again at these,
# in the same run as the levels and on the same slicers.
SENSITIVITY_LEVELS = (10e-3, 1e-3, 100e-6, 10e-6, 1e-6)
SENSITIVITY_STEP_LIMIT = 5e-12
SENSITIVITY_BRACKET = 50e-6  # V either side of the threshold at code 0 from the coarse settings
SENSITIVITY_RESOLUTION = 10e-9


@dataclass
class Slicer:
    offset: float
    trim_offset: list  # signed trim values -15..+15
    aperture: float
    sensitivity: float
    figures: dict = field(default_factory=dict)


@dataclass
class Search:
    """One bisection: a slicer at a trim code, its last decision set to history by the
    preset cycle, and the level of the decision after it between bracket's ends."""
    name: str
    code: int
    history: int
    bracket: tuple
    ramp: bool = False


# DECK

def slicer_unit(name, common_mode):
    """One slicer behind the VGA's output impedance, on the shared clock, with its own
    trim sources. Its input is two half levels about the common mode and, in series,
    a preset waveform (a ramp too for the aperture), each altered between searches."""
    trims = " ".join(f"{name}_trim{bit}" for bit in (4, 3, 2, 1, 0))
    lines = [f"Vcm_{name} {name}_cm 0 {common_mode:.6f}",
             f"Vhalf_{name}_p {name}_level_p {name}_cm 0",
             f"Vhalf_{name}_n {name}_cm {name}_level_n 0",
             f"Vpreset_{name}_p {name}_source_p {name}_level_p pwl(0 0 1 0)",
             f"Vpreset_{name}_n {name}_level_n {name}_source_n pwl(0 0 1 0)",
             f"Rin_{name}_p {name}_source_p {name}_p {SLICER_SOURCE}",
             f"Rin_{name}_n {name}_source_n {name}_n {SLICER_SOURCE}",
             f"Cw_{name}_p {name}_p vss 5f",
             f"Cw_{name}_n {name}_n vss 5f",
             f"Rclock_{name} clock_source clock_{name} 50",
             f"Cw_clock_{name} clock_{name} vss 15f",
             f"x{name} {name}_p {name}_n clock_{name} {trims} q_{name} vdd vss slicer",
             f"Cw_q_{name} q_{name} vss 4f"]
    for bit in (4, 3, 2, 1, 0):
        lines += [f"Vtrim_{name}_{bit} {name}_trim{bit}_source 0 0",
                  f"Rtrim_{name}_{bit} {name}_trim{bit}_source {name}_trim{bit} 1k",
                  f"Cw_{name}_trim{bit} {name}_trim{bit} vss 5f"]
    return "\n".join(lines)


def slicer_body(units, options=OPTIONS):
    """Slicers on one 800 MHz clock that first rises mid-rail at SLICER_CLOCK_RISE."""
    clock = (f"Vclock clock_source 0 pulse(0 {{vdd}} {SLICER_CLOCK_RISE - CLOCK_EDGE / 2:.4e} {CLOCK_EDGE:.3e} "
             f"{CLOCK_EDGE:.3e} {CLOCK_PERIOD / 2 - CLOCK_EDGE:.4e} {CLOCK_PERIOD:.4e})")
    return "\n".join([supply_lines(), clock, *units, options])


def trim_lines(unit, code, vdd):
    return [f"alter vtrim_{unit}_{bit} dc = {vdd if level else 0}"
            for bit, level in zip((4, 3, 2, 1, 0), trim_bits(code))]


def input_lines(unit, history, ramp=None):
    """The preset waveform of a unit: PRESET beyond the level, on the side of history,
    through the cycle before the edge under test, then zero or the ramp, as (time, volts)."""
    level = PRESET if history else -PRESET
    switch = SLICER_CLOCK_RISE + PRESET_SWITCH
    points = [(0.0, level), (switch, level), (switch + 50e-12, 0.0)]
    if ramp:
        points = points[:-1] + [(switch + 50e-12, ramp[0][1])] + ramp
    terms = " ".join(f"{time:.6e} {value / 2:.6f}" for time, value in points)
    return [f"alter @vpreset_{unit}_p[pwl] = [ {terms} ]", f"alter @vpreset_{unit}_n[pwl] = [ {terms} ]"]


def level_lines(unit, level):
    return [f"alter vhalf_{unit}_p dc = {level / 2:.15g}", f"alter vhalf_{unit}_n dc = {level / 2:.15g}"]


def bisection_lines(searches, steps, ramp, vdd, step_limit):
    """A pass of bisections, one a unit, inside one ngspice run.

    Every step alters the half levels, runs a fresh transient from the operating point
    through the preset decision and the one under test, and reads the sign of
    v(latch_n) - v(latch_p) at DECISION_READ after the edge under test. The brackets stay
    in the const plot at full precision across the plots that each transient makes."""
    read = SLICER_CLOCK_RISE + CLOCK_PERIOD + DECISION_READ
    lines = ["setplot const"]
    for index, search in enumerate(searches):
        unit = f"u{index}"
        lines += trim_lines(unit, search.code, vdd) + input_lines(unit, search.history, ramp if search.ramp else None)
        lines += [f"let low_{unit} = {search.bracket[0]:.15g}", f"let high_{unit} = {search.bracket[1]:.15g}"]
    lines.append(f"repeat {steps}")
    for index in range(len(searches)):
        unit = f"u{index}"
        lines += [f"let half = (const.low_{unit} + const.high_{unit}) / 4",
                  f"alter vhalf_{unit}_p dc = half", f"alter vhalf_{unit}_n dc = half"]
    lines.append(transient(read + 20e-12, step_limit))
    for index in range(len(searches)):
        unit = f"u{index}"
        lines += [f"let latch_{unit} = v(x{unit}.latch_n) - v(x{unit}.latch_p)",
                  f"meas tran decision_{unit} find latch_{unit} at={read:.6e}",
                  f"let middle = (const.low_{unit} + const.high_{unit}) / 2",
                  f"if decision_{unit} > 0",
                  f"let const.high_{unit} = middle",
                  "else",
                  f"let const.low_{unit} = middle",
                  "end"]
    lines += ["destroy all", "end"]
    for index, search in enumerate(searches):
        unit = f"u{index}"
        lines += [f"let low = const.low_{unit} * 1e6", f"let high = const.high_{unit} * 1e6",
                  f'echo "bracket {search.name} $&low $&high"']
    return lines


def run_session(env, name, common_mode, passes, ramp=None, timing=(), units=UNITS, options=OPTIONS,
                step_limit=STEP_LIMIT):
    """Passes of (searches, steps) on units slicers in one ngspice run, as each search's
    threshold (V) by name, and the deck. timing adds control lines after the passes."""
    deck = Deck(env, name)
    body = slicer_body([slicer_unit(f"u{index}", common_mode) for index in range(units)], options)
    control = []
    for searches, steps in passes:
        control += bisection_lines(searches, steps, ramp, env.vdd, step_limit)
    control += list(timing)
    outputs = [line.split()[1] for line in timing if line.startswith("wrdata")]
    log = deck.write(body, control).run(outputs)

    # The echoed brackets carry six digits in microvolts, so a threshold is read from
    # the bracket's middle to 1e-12 V at best, well inside every search's resolution.
    rows = {}
    for line in log.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == "bracket":
            rows[words[1]] = (float(words[2]) * 1e-6, float(words[3]) * 1e-6)
    thresholds = {}
    for searches, _ in passes:
        for search in searches:
            if search.name not in rows:
                raise BenchError(f"{deck.name} printed no bracket for {search.name}")
            low, high = rows[search.name]
            span = search.bracket[1] - search.bracket[0]
            if min(low - search.bracket[0], search.bracket[1] - high) < 1e-3 * span:
                raise BenchError(f"the threshold of {search.name} lies at the edge of its bracket "
                                 f"{search.bracket[0] * 1000:.3f} to {search.bracket[1] * 1000:.3f} mV")
            thresholds[search.name] = (low + high) / 2
    return thresholds, deck


def in_passes(searches, resolution=RESOLUTION, units=UNITS, ordered=True):
    """Searches units at a time, in order of bracket width unless told otherwise, each
    pass with the steps that bring its widest bracket within resolution."""
    if ordered:
        searches = sorted(searches, key=lambda search: search.bracket[1] - search.bracket[0])
    passes = []
    for first in range(0, len(searches), units):
        group = searches[first:first + units]
        widest = max(search.bracket[1] - search.bracket[0] for search in group)
        passes.append((group, max(1, math.ceil(math.log2(widest / resolution)))))
    return passes


# MEASUREMENTS

def search_name(code, history):
    return f"c{code:+d}h{history}"


def anchor_bracket(code):
    """Bracket of a threshold at an anchor code, from the trim step's range and the offset's."""
    near, far = -(STEP_RANGE[0] * abs(code) - OFFSET_BRACKET), -(STEP_RANGE[1] * abs(code) + OFFSET_BRACKET)
    low, high = sorted((near, far))
    return (low, high) if code > 0 else (-high, -low)


def between_anchors(found, code, history):
    """Bracket of a threshold at a code between two anchors: BETWEEN_BRACKET either side
    of the line between the anchors' thresholds, inside the span between them.

    In steady state the larger loads take less trim each, so the steps do not add up
    (code 15 lies 16 mV short of its bits' sum at tt), and code 7 lies 3.1 mV off the
    line between codes 4 and 8 at tt, the furthest of any code. The trim is monotonic,
    so a threshold outside the span is an error."""
    sign = 1 if code > 0 else -1
    below = max(anchor for anchor in (0,) + ANCHORS if anchor < abs(code))
    above = min(anchor for anchor in ANCHORS if anchor > abs(code))
    near, far = found[search_name(sign * below, history)], found[search_name(sign * above, history)]
    line = near + (far - near) * (abs(code) - below) / (above - below)
    low, high = sorted((near, far))
    return (max(line - BETWEEN_BRACKET, low - MONOTONIC_MARGIN), min(line + BETWEEN_BRACKET, high + MONOTONIC_MARGIN))


def slicer_measurements(env, common_mode):
    """Thresholds of every trim value, the aperture and the sensitivity, in steady state.

    Calibration counts 64 decisions of a slicer at a code with its input held and the
    clock running, and looks for the code whose count lies nearest half. The slicer
    shifts its threshold with the decision before (the threshold after a one and after
    a zero), and the decisions then form a chain whose ones make half of the count
    exactly where the input lies midway between the two thresholds, whatever the
    noise. Each entry of the table is therefore the mean of the threshold after a zero
    and the threshold after a one, each read in the decision that follows a preset
    decision, with a reset phase of the running clock between them, never at the first
    decision after the operating point."""
    crossing = slicer_clock_crossing(env, common_mode)
    edge = crossing + CLOCK_PERIOD
    ramp_start, ramp_stop = edge - 2 * APERTURE_BRACKET, edge + 2 * APERTURE_BRACKET
    slope = APERTURE_SWING / (ramp_stop - ramp_start)
    ramp = [(ramp_start, -APERTURE_SWING / 2), (ramp_stop, APERTURE_SWING / 2)]
    ramp_zero = (ramp_start + ramp_stop) / 2

    offsets = [Search(search_name(0, history), 0, history, (-OFFSET_BRACKET, OFFSET_BRACKET)) for history in (0, 1)]
    apertures = [Search(f"aperture_h{history}", 0, history,
                        (-slope * APERTURE_BRACKET, slope * APERTURE_BRACKET), ramp=True) for history in (0, 1)]
    anchors = [Search(search_name(sign * code, history), sign * code, history, anchor_bracket(sign * code))
               for code in ANCHORS for sign in (1, -1) for history in (0, 1)]
    found, _ = run_session(env, "blocks_slicer_anchors", common_mode,
                           in_passes(offsets + apertures, ordered=False) + in_passes(anchors), ramp=ramp)

    rest = [Search(search_name(code, history), code, history, between_anchors(found, code, history))
            for code in range(-15, 16) if code and abs(code) not in ANCHORS for history in (0, 1)]
    found.update(run_session(env, "blocks_slicer_codes", common_mode, in_passes(rest))[0])

    def threshold(code):
        return (found[search_name(code, 0)] + found[search_name(code, 1)]) / 2

    offset = -threshold(0)
    trim_offset = [threshold(0) - threshold(code) for code in range(-15, 16)]
    # The ramp adds slope * (t - ramp_zero); q flips where the input plus the offset in the
    # same history is zero.
    instants = [ramp_zero - (found[f"aperture_h{history}"] - found[search_name(0, history)]) / slope
                for history in (0, 1)]
    aperture = sum(instants) / 2 - edge
    sensitivity = slicer_sensitivity(env, common_mode, found)
    figures = dict(memory_shift_mv=max(abs(found[search_name(code, 1)] - found[search_name(code, 0)])
                                       for code in range(-15, 16)) * 1000)
    inform(f"slicer: offset {offset * 1000:.3f} mV (after a zero {-found[search_name(0, 0)] * 1000:.3f}, after a one "
           f"{-found[search_name(0, 1)] * 1000:.3f}), trim {trim_offset[0] * 1000:.2f} to {trim_offset[-1] * 1000:.2f} mV "
           f"(+1 gives {trim_offset[16] * 1000:.3f} mV), largest shift with the last decision "
           f"{figures['memory_shift_mv']:.2f} mV, aperture {aperture * 1e12:.1f} ps, sensitivity {sensitivity * 1e6:.2f} uV")
    return Slicer(offset=offset, trim_offset=trim_offset, aperture=aperture, sensitivity=sensitivity, figures=figures)


def slicer_clock_crossing(env, common_mode):
    """Rising mid-rail crossing of the clock at a slicer pin, from a one-slicer run."""
    deck = Deck(env, "blocks_slicer_clock")
    deck.write(slicer_body([slicer_unit("clocked", common_mode)]),
               [transient(SLICER_CLOCK_RISE + 300e-12, STEP_LIMIT), "wrdata clock.dat v(clock_clocked)"])
    deck.run(["clock.dat"])
    return measure("phase", wave=deck.file("clock.dat"), signal="v(clock_clocked)", threshold=env.vdd / 2,
                   edge="rise", period=1e-6, start=0.0, stop=SLICER_CLOCK_RISE + 200e-12)["phase_ps"] * 1e-12


# SENSITIVITY

def crossing_time(times, values, level, after, rising):
    for index in range(len(times) - 1):
        if times[index] < after:
            continue
        low, high = values[index], values[index + 1]
        if (low - level) * (high - level) <= 0 and low != high and (high > low) == rising:
            return times[index] + (level - low) * (times[index + 1] - times[index]) / (high - low)
    return None


def slicer_sensitivity(env, common_mode, found):
    """Smallest input beyond the threshold, worse sign, whose decision the slicer's SR latch
    holds before the reset phase begins, with q at its new level before the next rising edge.

    The deserialiser captures q on the next rising edge of the slicer's own clock. The
    StrongARM regenerates only while the clock is high: from its falling edge the reset
    devices pull the latch nodes back to vdd and end the set or clear pulse, so an SR
    latch that has not flipped by then resolves on its own, and the bench counts that
    decision as not complete. Two slicers at code 0 take the threshold after a zero and
    after a one again, then one level a transient beyond it, each after a preset
    decision the other way."""
    searches = [Search(search_name(0, history), 0, history,
                       (found[search_name(0, history)] - SENSITIVITY_BRACKET,
                        found[search_name(0, history)] + SENSITIVITY_BRACKET)) for history in (0, 1)]
    stop = SLICER_CLOCK_RISE + 2 * CLOCK_PERIOD + 100e-12
    timing = []
    for index, level in enumerate(SENSITIVITY_LEVELS):
        for unit, sign in (("u0", 1), ("u1", -1)):
            timing += [f"let level = const.low_{unit} + const.high_{unit} + {2 * sign * level:.6e}",
                       f"let half = level / 4", f"alter vhalf_{unit}_p dc = half", f"alter vhalf_{unit}_n dc = half"]
        timing += [transient(stop, SENSITIVITY_STEP_LIMIT),
                   f"wrdata sensitivity_{index}.dat v(clock_u0) v(xu0.state) v(xu0.state_b) v(q_u0) "
                   "v(xu1.state) v(xu1.state_b) v(q_u1)",
                   "destroy all"]
    _, deck = run_session(env, "blocks_sensitivity", common_mode,
                          in_passes(searches, SENSITIVITY_RESOLUTION, units=2, ordered=False), timing=timing,
                          units=2, options="", step_limit=SENSITIVITY_STEP_LIMIT)

    half = env.vdd / 2
    flips, delays = {}, {}
    for index, level in enumerate(SENSITIVITY_LEVELS):
        wave = benchlib.read_wave(deck.file(f"sensitivity_{index}.dat"))
        times = list(wave["time"])
        clock = list(wave["v(clock_u0)"])
        edge = crossing_time(times, clock, half, SLICER_CLOCK_RISE + CLOCK_PERIOD / 2, True)
        reset = crossing_time(times, clock, half, edge, False)
        capture = crossing_time(times, clock, half, reset, True)
        if None in (edge, reset, capture):
            raise BenchError(f"{deck.name}: the clock does not rise, fall and rise again after the preset cycle")
        for unit, sign in (("u0", 1), ("u1", -1)):
            state = crossing_time(times, list(wave[f"v(x{unit}.state)"]), half, edge, sign > 0)
            state_b = crossing_time(times, list(wave[f"v(x{unit}.state_b)"]), half, edge, sign < 0)
            q = crossing_time(times, list(wave[f"v(q_{unit})"]), half, edge, sign > 0)
            flips[level, sign] = None if None in (state, state_b) else max(state, state_b) - edge
            delays[level, sign] = None if q is None else q - edge
    deadline, capture_time = reset - edge, capture - edge

    inform("slicer SR latch flip / clock to q (ps), worse sign, at " + ", ".join(
        f"{level * 1e6:g} uV: " + "/".join(
            "-" if value is None else f"{value * 1e12:.0f}"
            for value in (worst(flips, level), worst(delays, level)))
        for level in SENSITIVITY_LEVELS)
        + f"; reset phase {deadline * 1e12:.0f} ps, capture edge {capture_time * 1e12:.0f} ps after the clock")

    for level in SENSITIVITY_LEVELS:
        flip, delay = worst(flips, level), worst(delays, level)
        if flip is not None and flip <= deadline and (delay is None or delay >= capture_time):
            raise BenchError(f"q does not follow the SR latch before the capture edge at {level * 1e6:g} uV")
    largest = SENSITIVITY_LEVELS[0]
    if worst(flips, largest) is None or worst(flips, largest) > deadline:
        raise BenchError(f"the slicer does not hold {largest * 1000:g} mV before its reset phase")
    for upper, lower in zip(SENSITIVITY_LEVELS, SENSITIVITY_LEVELS[1:]):
        late, early = worst(flips, lower), worst(flips, upper)
        if late is None:
            inform(f"the SR latch never flips at {lower * 1e6:g} uV, so {upper * 1e6:g} uV is given")
            return upper
        if late > deadline:
            fraction = (deadline - early) / (late - early)
            return math.exp(math.log(upper) + fraction * (math.log(lower) - math.log(upper)))
    smallest = SENSITIVITY_LEVELS[-1]
    inform(f"the SR latch holds even {smallest * 1e6:g} uV before the reset phase, so that level is given: "
           "below it ngspice's own tolerances move the threshold by a fraction of the level (slicer notes)")
    return smallest


def worst(times, level):
    """The later of the two signs' times at a level; None where either never came."""
    values = [times[(level, sign)] for sign in (1, -1)]
    return None if None in values else max(values)
