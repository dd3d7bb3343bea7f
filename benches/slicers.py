import math
from dataclasses import dataclass

import benchlib
from benchlib import BenchError, inform, measure
from decks import CLOCK_EDGE, CLOCK_PERIOD, Deck, supply_lines, transient, trim_bits

SLICER_SOURCE = 300
SLICER_CLOCK_RISE = 300e-12
SLICER_DECISION_TIME = 500e-12
SLICER_GROUP = 4
SEARCH_STEPS = 9
APERTURE_BRACKET = 200e-12
APERTURE_SWING = 0.2
SENSITIVITY_LEVELS = (1e-6, 100e-6, 1e-3, 10e-3)
SENSITIVITY_DEADLINE = CLOCK_PERIOD / 2


@dataclass
class Slicer:
    offset: float
    trim_offset: list  # signed trim values -15..+15
    aperture: float
    sensitivity: float


def slicer_unit(name, trim, common_mode, ramp=None):
    """One slicer behind the VGA's output impedance, on the shared clock.

    Its differential input is two half sources about the common mode, so that the
    search alters small numbers; a ramp, as (time, volts) points, adds to them."""
    trims = " ".join("one" if bit else "zero" for bit in trim_bits(trim))
    if ramp:
        terms = " ".join(f"{time:.6e} {value / 2:.6f}" for time, value in ramp)
        centre = f"Vcm_{name} {name}_cm_ramp 0 {common_mode:.6f}\nVramp_{name}_p {name}_cm {name}_cm_ramp pwl({terms})"
        centre += f"\nVramp_{name}_n {name}_cm_ramp {name}_cm_low pwl({terms})"
        low = f"{name}_cm_low"
    else:
        centre = f"Vcm_{name} {name}_cm 0 {common_mode:.6f}"
        low = f"{name}_cm"
    return f"""
{centre}
Vhalf_{name}_p {name}_source_p {name}_cm 0
Vhalf_{name}_n {low} {name}_source_n 0
Rin_{name}_p {name}_source_p {name}_p {SLICER_SOURCE}
Rin_{name}_n {name}_source_n {name}_n {SLICER_SOURCE}
Cw_{name}_p {name}_p vss 5f
Cw_{name}_n {name}_n vss 5f
Rclock_{name} clock_source clock_{name} 50
Cw_clock_{name} clock_{name} vss 15f
x{name} {name}_p {name}_n clock_{name} {trims} q_{name} vdd vss slicer
Cw_q_{name} q_{name} vss 4f
"""


def slicer_body(units, period=None):
    """Slicers on one clock that rises mid-rail about SLICER_CLOCK_RISE in, and stays high
    unless a period is given."""
    width, length = (period / 2 - CLOCK_EDGE, period) if period else (10e-9, 20e-9)
    return f"""
{supply_lines()}
Vone one_source 0 {{vdd}}
Rone one_source one 1k
Vzero zero_source 0 0
Rzero zero_source zero 1k
Vclock clock_source 0 pulse(0 {{vdd}} {SLICER_CLOCK_RISE - CLOCK_EDGE / 2:.4e} {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} {width:.4e} {length:.4e})
{"".join(units)}
"""


def bisection_lines(names, brackets, steps, stop, read=None):
    """A bisection of each slicer's DC input inside one ngspice run.

    Every step alters the half sources, runs a fresh transient from the operating
    point, where the slicers sit in reset, and reads the sign of v(latch_n) - v(latch_p)
    at read, by default just before the first reset would come. Shell variables carry
    the brackets across the plots that each transient makes; a bracket's end may be
    one of them, as a string."""
    read = SLICER_CLOCK_RISE + SLICER_DECISION_TIME if read is None else read
    lines = []
    for name, ends in zip(names, brackets):
        low, high = (end if isinstance(end, str) else f"{end:.9g}" for end in ends)
        lines += [f"set low_{name} = {low}", f"set high_{name} = {high}"]
    lines.append(f"repeat {steps}")
    for name in names:
        lines += [f"let middle = ($low_{name} + $high_{name}) / 2",
                  "let half = middle / 2",
                  f'set middle_{name} = "$&middle"',
                  f"alter vhalf_{name}_p dc = $&half",
                  f"alter vhalf_{name}_n dc = $&half"]
    lines.append(transient(stop, 5e-12))
    for name in names:
        lines += [f"let latch_{name} = v(x{name}.latch_n) - v(x{name}.latch_p)",
                  f"meas tran decision_{name} find latch_{name} at={read:.6e}",
                  f"if decision_{name} > 0",
                  f"set high_{name} = $middle_{name}",
                  "else",
                  f"set low_{name} = $middle_{name}",
                  "end"]
    lines += ["destroy all", "end"]
    lines += [f'echo "bracket $low_{name} $high_{name}"' for name in names]
    return lines


def trim_bracket(trim):
    """Threshold bracket (V) for a trim value, wide enough for a step of 3 to 9 mV."""
    if trim == 0:
        return (-0.01, 0.01)
    near, far = -(0.003 * abs(trim) - 0.008), -(0.009 * abs(trim) + 0.01)
    low, high = sorted((near, far))
    return (low, high) if trim > 0 else (-high, -low)


def slicer_measurements(env, common_mode):
    """Thresholds of every trim value, and the aperture, by bisection in groups of four slicers.

    ngspice's subcircuit expansion grows faster than the instance count, so small
    groups in separate runs cost less than one run with every slicer."""
    crossing = slicer_clock_crossing(env, common_mode)
    # The aperture slicer sees a ramp through zero near the clock edge, so its
    # DC threshold reads the effective sampling instant off the ramp.
    ramp_start = crossing - APERTURE_BRACKET * 2
    ramp_stop = crossing + APERTURE_BRACKET * 2
    slope = APERTURE_SWING / (ramp_stop - ramp_start)
    ramp = [(0.0, -APERTURE_SWING / 2), (ramp_start, -APERTURE_SWING / 2), (ramp_stop, APERTURE_SWING / 2)]
    ramp_zero = (ramp_start + ramp_stop) / 2

    entries = [(f"t{trim + 15}", trim, trim_bracket(trim), None) for trim in range(-15, 16)]
    entries.append(("aperture", 0, (-slope * APERTURE_BRACKET, slope * APERTURE_BRACKET), ramp))
    thresholds = {}
    stop = SLICER_CLOCK_RISE + SLICER_DECISION_TIME + 20e-12
    for first in range(0, len(entries), SLICER_GROUP):
        group = entries[first:first + SLICER_GROUP]
        units = [slicer_unit(name, trim, common_mode, ramp) for name, trim, _, ramp in group]
        names = [entry[0] for entry in group]
        deck = Deck(env, f"blocks_slicer_{first // SLICER_GROUP}")
        log = deck.write(slicer_body(units), bisection_lines(names, [entry[2] for entry in group],
                                                             SEARCH_STEPS, stop)).run()
        for row, (name, _, bracket, _) in zip(benchlib.echoed(log, "bracket"), group):
            low, high = row
            span = bracket[1] - bracket[0]
            if min(low - bracket[0], bracket[1] - high) < 1e-3 * span:
                raise BenchError(f"the threshold of slicer {name} lies at the edge of its bracket")
            thresholds[name] = (low + high) / 2

    offset = -thresholds["t15"]
    trim_offset = [thresholds["t15"] - thresholds[f"t{trim + 15}"] for trim in range(-15, 16)]
    # The ramp adds slope * (t - ramp_zero); q flips where input + offset = 0.
    instant = ramp_zero - (thresholds["aperture"] + offset) / slope
    aperture = instant - crossing
    sensitivity = slicer_sensitivity(env, common_mode, thresholds["t15"], crossing)
    inform(f"slicer: offset {offset * 1000:.2f} mV, trim {trim_offset[0] * 1000:.1f} to "
           f"{trim_offset[-1] * 1000:.1f} mV (+1 gives {trim_offset[16] * 1000:.2f} mV), aperture "
           f"{aperture * 1e12:.1f} ps, sensitivity {sensitivity * 1000:.3f} mV")
    return Slicer(offset=offset, trim_offset=trim_offset, aperture=aperture, sensitivity=sensitivity)


def slicer_clock_crossing(env, common_mode):
    """Rising mid-rail crossing of the clock at a slicer pin, from a one-slicer run."""
    deck = Deck(env, "blocks_slicer_clock")
    deck.write(slicer_body([slicer_unit("clocked", 0, common_mode)]),
               [transient(SLICER_CLOCK_RISE + 200e-12, 5e-12), "wrdata clock.dat v(clock_clocked)"])
    deck.run(["clock.dat"])
    return measure("phase", wave=deck.file("clock.dat"), signal="v(clock_clocked)", threshold=env.vdd / 2,
                   edge="rise", period=1e-6, start=0.0, stop=SLICER_CLOCK_RISE + 200e-12)["phase_ps"] * 1e-12


def slicer_sensitivity(env, common_mode, threshold, crossing):
    """Smallest input beyond the threshold whose decision reaches q within half a clock period, worse sign.

    The first clock cycle sets q the other way with 50 mV, so the second, with the
    input under test, must move it."""
    second = crossing + CLOCK_PERIOD
    stop = second + CLOCK_PERIOD
    switch = crossing + CLOCK_PERIOD / 2 + 100e-12
    times = {}
    runs = [(index, sign) for index in range(len(SENSITIVITY_LEVELS)) for sign in (1, -1)]
    for first in range(0, len(runs), SLICER_GROUP):
        group = runs[first:first + SLICER_GROUP]
        units, columns, alters = [], [], []
        for index, sign in group:
            name = f"s{index}{'p' if sign > 0 else 'n'}"
            preset = [(0.0, -sign * 0.05), (switch, -sign * 0.05), (switch + 50e-12, 0.0)]
            units.append(slicer_unit(name, 0, common_mode, preset))
            level = (threshold + sign * SENSITIVITY_LEVELS[index]) / 2
            alters += [f"alter vhalf_{name}_p dc = {level:.9g}", f"alter vhalf_{name}_n dc = {level:.9g}"]
            columns.append(f"v(q_{name})")
        deck = Deck(env, f"blocks_sensitivity_{first // SLICER_GROUP}")
        deck.write(slicer_body(units, CLOCK_PERIOD),
                   alters + [transient(stop, 5e-12), f"wrdata sensitivity.dat v(clock_{name}) " + " ".join(columns)])
        deck.run(["sensitivity.dat"])
        wave = deck.file("sensitivity.dat")
        edge = measure("phase", wave=wave, signal=f"v(clock_{name})", threshold=env.vdd / 2, edge="rise",
                       period=1e-6, start=second - CLOCK_PERIOD / 4, stop=second + CLOCK_PERIOD / 4)["phase_ps"] * 1e-12
        for (index, sign), column in zip(group, columns):
            figures = measure("phase", wave=wave, signal=column, threshold=env.vdd / 2,
                              edge="rise" if sign > 0 else "fall", period=1e-6, start=edge, stop=stop - 1e-12)
            times[index] = max(times.get(index, 0.0), figures["phase_ps"] * 1e-12 - edge)

    delays = [times[index] for index in range(len(SENSITIVITY_LEVELS))]
    inform("slicer clock to q (ps) at " + ", ".join(
        f"{level * 1000:g} mV: {delay * 1e12:.0f}" for level, delay in zip(SENSITIVITY_LEVELS, delays)))
    if delays[-1] > SENSITIVITY_DEADLINE:
        raise BenchError(f"the slicer does not resolve {SENSITIVITY_LEVELS[-1] * 1000:g} mV within "
                         f"{SENSITIVITY_DEADLINE * 1e12:.0f} ps")
    if delays[0] <= SENSITIVITY_DEADLINE:
        inform(f"the slicer resolves even {SENSITIVITY_LEVELS[0] * 1000:g} mV in time, so that level is given")
        return SENSITIVITY_LEVELS[0]
    for index in range(len(delays) - 1):
        if delays[index] > SENSITIVITY_DEADLINE >= delays[index + 1]:
            low, high = math.log(SENSITIVITY_LEVELS[index]), math.log(SENSITIVITY_LEVELS[index + 1])
            fraction = (delays[index] - SENSITIVITY_DEADLINE) / (delays[index] - delays[index + 1])
            return math.exp(low + fraction * (high - low))
    raise BenchError("the slicer's clock to q does not fall with the input")
