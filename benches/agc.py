import math
import os
import re
from dataclasses import dataclass, field

import benchlib
from benchlib import BenchError, PRBS7_BITS, UI, inform, measure, print_figure
from prbs7_pwl import write_prbs7_pwl

PREROLL = 10e-9
PERIOD = PRBS7_BITS * UI
STOP = PREROLL + PERIOD
STEP_LIMIT = 40e-12

TARGET_SWING_MVPPD = 400.0
VCTRL_START = 0.9
RESTORING_OFFSET = 0.02
REACH_DRIVE = 0.1  # rect - ref that drives loop_amp to either end
GAIN_SLOPE_DB_PER_V = 22.5  # places the second run; the law is steeper near the settled points
BRACKET_STEP = 0.05
ROOT_WIDTH = 0.04  # widest pair of runs either side of the root that the search accepts
REFINE_LIMIT = 3

TX_VPPD = 0.8
TX_RISE = 80e-12
TX_START = 1e-9
CLOCK_PERIOD = 2 * UI
CLOCK_EDGE = 60e-12

REPLICA_NODES = ("xfront.xrect.rep_p", "xfront.xrect.rep_n")


# The slicers are only a load on the VGA here. With their clocks held a held run
# takes about 65 CPU seconds against 90 to 130 with the clocks running, and no
# figure moves by a tenth of its margin (comparison in the gain loop notes).
CLOCKED_SLICERS = os.environ.get("HIBEX_AGC_CLOCKED_SLICERS", "") == "1"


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


@dataclass
class Settled:
    vctrl: float
    swing_mvppd: float
    rect_start: float
    runs: list = field(default_factory=list)
    ref_start: float = None  # V, ref at the settled vctrl
    rect_settled: float = None  # V, mean rect at the settled vctrl

    def nearest_run(self):
        return min(self.runs, key=lambda run: abs(run.vctrl - self.vctrl))


# HELD RUN DECK

def _bias_lines():
    return f"""
* BIAS
{benchlib.bias_source_lines()}
xbias iref nb_ctle nb_vga nb_rect nb_loop nb_clkrx nb_pi vdd vss bias
Cw_iref iref vss 10f
Cw_nb_clkrx nb_clkrx vss 20f
Cw_nb_pi nb_pi vss 20f

* The clock legs feed clock_rx and phase_interp in the lane, so each gets the
* same diode-connected load here to keep the bias cell at its lane operating point.
Xload_clkrx nb_clkrx nb_clkrx vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload_pi nb_pi nb_pi vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
"""


def _slicer_lines():
    if not CLOCKED_SLICERS:
        return _static_slicer_lines()
    lines = ["* SLICERS", "Vtrim trim_source 0 0", "Rtrim trim_source trim 1k", "Cw_trim trim vss 20f"]
    # ck0 also runs to the divider in the lane
    phases = (("d0", "ck0", 0.0, 30), ("e0", "ck90", 0.25, 25), ("d1", "ck180", 0.5, 25), ("e1", "ck270", 0.75, 25))
    for name, clock, fraction, wire_ff in phases:
        delay = PREROLL / 2 + fraction * CLOCK_PERIOD
        high = CLOCK_PERIOD / 2 - CLOCK_EDGE
        lines += [
            f"V{clock} {clock}_source 0 pulse(0 {{vdd}} {delay:.6e} {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} {high:.6e} {CLOCK_PERIOD:.6e})",
            f"R{clock} {clock}_source {clock} 50",
            f"Cw_{clock} {clock} vss {wire_ff}f",
            f"x{name} slc_p slc_n {clock} trim trim trim trim trim {name} vdd vss slicer",
            f"Cw_{name} {name} vss 3f",
        ]
    return "\n".join(lines) + "\n"


def _transmitter_lines(folder):
    bits = math.ceil((STOP - TX_START) / UI) + 8
    write_prbs7_pwl(str(folder / "bench_tx.pwl"), UI, TX_START, bits, TX_VPPD, TX_RISE)
    return """
* TRANSMITTER AND CHANNEL
xtx tx_p tx_n bench_tx
xchannel tx_p tx_n pad_p pad_n vss channel flight=1n
"""


def held_deck(env, name, vctrl, rect_start=None, analysis=None):
    wave = env.folder / f"{name}.dat"
    initial = "" if rect_start is None else f".ic v(xfront.rect)={rect_start:.6f}"
    body = f"""
Vdd vdd 0 {{vdd}}
Vss vss 0 0
{_bias_lines()}
{_transmitter_lines(env.folder)}
* FRONT END
Vhold hold_source 0 0
Rhold hold_source hold 1k
Vcal cal_source 0 0
Rcal cal_source cal_en 1k
Vdac dac_source 0 0
Rdac dac_source dac 1k
Vforce vctrl 0 {vctrl:.6f}
xfront pad_p pad_n nb_ctle nb_vga nb_rect nb_loop hold cal_en dac dac dac dac dac dac vctrl slc_p slc_n vdd vss rx_front

{_slicer_lines()}
.save v(slc_p) v(slc_n) i(vforce) v(xfront.rect) v(xfront.ref) v(xfront.ctle_p) v(xfront.ctle_n)
.save v({REPLICA_NODES[0]}) v({REPLICA_NODES[1]})
{initial}

* The slicers' regeneration sets the time step. A looser truncation tolerance halves
* the CPU time and moves the mean loop current by about 1 % and the swing by 0.04 dB.
.options trtol=20
""" + benchlib.control_block(analysis or [
        f"tran 10p {STOP:.6e} 0 {STEP_LIMIT:.1e}",
        "let loop_current = i(vforce)",
        "let vga_input = v(xfront.ctle_p) - v(xfront.ctle_n)",
        "let vga_input_cm = (v(xfront.ctle_p) + v(xfront.ctle_n)) / 2",
        "let rectifier_error = v(xfront.rect) - v(xfront.ref)",
        f"let replica_input = v({REPLICA_NODES[0]}) - v({REPLICA_NODES[1]})",
        f"wrdata {wave.name} v(slc_p) v(slc_n) loop_current rectifier_error vga_input vga_input_cm replica_input"
        " v(xfront.rect) v(xfront.ref)",
        "rusage all",
    ])
    includes = [benchlib.ROOT / "analog" / "rx_slice.sp",
                benchlib.BENCHES / "channel.sp", benchlib.BENCHES / "bench_sources.sp"]
    return benchlib.write_deck(env, name, body, includes=includes), wave


# MEASUREMENTS

def eye_amplitude_mv(wave, pos, neg=None):
    """Tries four instants a quarter UI apart, since the PRBS alignment needs an open eye."""
    best = None
    failures = []
    for quarter in range(4):
        instant = PREROLL + (quarter + 0.5) * UI / 4
        try:
            figures = measure("eye", wave=wave, pos=pos, neg=neg, ui=UI, instant=instant,
                              start=PREROLL, stop=STOP)
        except BenchError as error:
            failures.append(str(error))
            continue
        if best is None or figures["eye_height_mv"] > best["eye_height_mv"]:
            best = figures
    if best is None:
        raise BenchError(f"no eye found in {wave.name}: {failures[0]}")
    return best["eye_amplitude_mv"]


def window_mean(wave, column):
    return measure("mean", wave=wave, pos=column, start=PREROLL, stop=STOP)["mean_mv"] / 1000.0


def rectifier_balance(env, name):
    """rect at balance, which is ref at the operating point, since ref sees only a DC input."""
    deck, _ = held_deck(env, name, VCTRL_START, analysis=["op", "print v(xfront.ref)"])
    log = benchlib.run_ngspice(deck)
    match = re.search(r"^v\(xfront\.ref\)\s*=\s*(\S+)", log.read_text(), re.MULTILINE)
    if not match:
        raise BenchError(f"{deck.name} printed no operating point for ref")
    return float(match.group(1))


def held_run(env, vctrl, name, rect_start):
    deck, wave = held_deck(env, name, vctrl, rect_start)
    benchlib.run_ngspice(deck, outputs=[wave])
    run = HeldRun(
        vctrl=vctrl,
        loop_current=window_mean(wave, "loop_current"),
        rectifier_error=window_mean(wave, "rectifier_error"),
        swing_mvppd=eye_amplitude_mv(wave, "v(slc_p)", "v(slc_n)"),
        vga_input_mvppd=eye_amplitude_mv(wave, "vga_input"),
        vga_input_common_mode=window_mean(wave, "vga_input_cm"),
        replica_input_mv=window_mean(wave, "replica_input") * 1000.0,
        rect=window_mean(wave, "v(xfront.rect)"),
        ref=window_mean(wave, "v(xfront.ref)"),
    )
    inform(f"{env.corner} {name}: vctrl {vctrl * 1000:.1f} mV, loop current {run.loop_current * 1e9:.2f} nA, "
           f"rect - ref {run.rectifier_error * 1000:.2f} mV, swing {run.swing_mvppd:.1f} mVppd, "
           f"VGA input {run.vga_input_mvppd:.1f} mVppd")
    return run


# REACH

_reach = {}


def vctrl_range(env, ref):
    """The lowest and highest vctrl that loop_amp drives on its own, with rect held
    REACH_DRIVE above and below ref, from two operating points of the cell alone."""
    key = (env.folder, round(ref, 4))
    if key in _reach:
        return _reach[key]
    body = f"""
Vdd vdd 0 {{vdd}}
Vss vss 0 0
{_bias_lines()}
Vref ref_source 0 {ref:.6f}
Rref_source ref_source ref 1k
Vrect rect_source 0 {ref + REACH_DRIVE:.6f}
Rrect_source rect_source rect 1k
Vhold hold_source 0 0
Rhold hold_source hold 1k
xloop rect ref vctrl hold nb_loop vdd vss loop_amp
Cw_vctrl vctrl vss 5f
Cw_nb_ctle nb_ctle vss 20f
Cw_nb_vga nb_vga vss 20f
Cw_nb_rect nb_rect vss 20f
Xload_ctle nb_ctle nb_ctle vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xload_vga nb_vga nb_vga vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xload_rect nb_rect nb_rect vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
""" + benchlib.control_block([
        "op",
        "print v(vctrl)",
        f"alter vrect dc = {ref - REACH_DRIVE:.6f}",
        "op",
        "print v(vctrl)",
    ])
    deck = benchlib.write_deck(env, "agc_reach", body)
    log = benchlib.run_ngspice(deck)
    values = [float(value) for value in re.findall(r"^v\(vctrl\)\s*=\s*(\S+)", log.read_text(), re.MULTILINE)]
    if len(values) != 2:
        raise BenchError(f"{deck.name} printed {len(values)} values of vctrl, not 2")
    low, high = sorted(values)
    inform(f"{env.corner}: loop_amp reaches {low * 1000:.1f} to {high * 1000:.1f} mV")
    _reach[key] = (low, high)
    return low, high


# SEARCH

def _clamp(vctrl, limits):
    return min(max(vctrl, limits[0]), limits[1])


def _secant(first, second, quantity="loop_current"):
    low, high = getattr(first, quantity), getattr(second, quantity)
    slope = (high - low) / (second.vctrl - first.vctrl)
    if slope == 0:
        raise BenchError(f"{quantity} does not change with vctrl")
    return second.vctrl - high / slope


def _sign_change_pair(runs):
    ordered = sorted(runs, key=lambda run: run.vctrl)
    pairs = [(a, b) for a, b in zip(ordered, ordered[1:])
             if (a.loop_current > 0) != (b.loop_current > 0)]
    return min(pairs, key=lambda pair: pair[1].vctrl - pair[0].vctrl) if pairs else None


def _root_pair(runs):
    return _sign_change_pair(runs) or (runs[-2], runs[-1])


def _interpolated_swing(first, second, vctrl):
    """Gain in dB is linear in vctrl, so the swing is interpolated in dB."""
    fraction = (vctrl - first.vctrl) / (second.vctrl - first.vctrl)
    low_db = 20 * math.log10(first.swing_mvppd)
    high_db = 20 * math.log10(second.swing_mvppd)
    return 10 ** ((low_db + fraction * (high_db - low_db)) / 20)


def _interpolated(first, second, vctrl, quantity):
    fraction = (vctrl - first.vctrl) / (second.vctrl - first.vctrl)
    low, high = getattr(first, quantity), getattr(second, quantity)
    return low + fraction * (high - low)


def settle_vctrl(env, prefix="agc_held", bracket=False):
    """vctrl where the loop amplifier's mean current over one PRBS7 period is zero.

    With bracket set, held runs are added until runs lie on both sides of it.
    """
    # The rectifier's output filter is far slower than the pre-roll, so every held
    # run starts rect at balance, where it ends near the settled vctrl anyway.
    rect_start = rectifier_balance(env, f"{prefix}_balance")
    limits = vctrl_range(env, rect_start)
    runs = [held_run(env, VCTRL_START, f"{prefix}_1", rect_start)]

    seed = VCTRL_START + 20 * math.log10(TARGET_SWING_MVPPD / runs[0].swing_mvppd) / GAIN_SLOPE_DB_PER_V
    if abs(seed - VCTRL_START) < BRACKET_STEP / 2:
        seed = VCTRL_START + math.copysign(BRACKET_STEP, runs[0].loop_current)
    runs.append(held_run(env, _clamp(seed, limits), f"{prefix}_2", rect_start))

    # The OTA's current saturates a few millivolts away from balance, while rect - ref
    # stays smooth, so the third point comes from the rectifier error's secant.
    runs.append(held_run(env, _clamp(_secant(runs[0], runs[1], "rectifier_error"), limits), f"{prefix}_3",
                         rect_start))

    settled = _settled_from(runs, rect_start, limits)
    for extra in range(2 if bracket else 0):
        below = [run for run in runs if run.vctrl < settled.vctrl]
        above = [run for run in runs if run.vctrl > settled.vctrl]
        if below and above:
            break
        step = BRACKET_STEP if not above else -BRACKET_STEP
        runs.append(held_run(env, _clamp(settled.vctrl + step, limits), f"{prefix}_{len(runs) + 1}", rect_start))
        settled = _settled_from(runs, rect_start, limits)

    # The gain law is steep at low gain and flat at high gain, so a secant across a
    # wide pair misses the root by up to 25 mV. Runs between the secant and the
    # pair's middle narrow the pair first.
    for extra in range(REFINE_LIMIT):
        pair = _sign_change_pair(runs)
        if pair is None or pair[1].vctrl - pair[0].vctrl <= ROOT_WIDTH:
            break
        middle = (pair[0].vctrl + pair[1].vctrl) / 2
        runs.append(held_run(env, (_secant(*pair) + middle) / 2, f"{prefix}_{len(runs) + 1}", rect_start))

    return _settled_from(runs, rect_start, limits)


def _settled_from(runs, rect_start, limits):
    first, second = _root_pair(runs)
    vctrl = _secant(first, second)
    if not limits[0] <= vctrl <= limits[1]:
        raise BenchError(f"the loop current has no zero inside loop_amp's range (secant at {vctrl:.3f} V)")
    return Settled(vctrl=vctrl, swing_mvppd=_interpolated_swing(first, second, vctrl), rect_start=rect_start,
                   runs=list(runs), ref_start=_interpolated(first, second, vctrl, "ref"),
                   rect_settled=_interpolated(first, second, vctrl, "rect"))


# LOOP BANDWIDTH

def loop_deck(env, settled):
    run = settled.nearest_run()
    half_swing = run.vga_input_mvppd / 2000.0
    common_mode = run.vga_input_common_mode
    wave = env.folder / "agc_loop.dat"
    # A full-wave rectifier sees NRZ as a DC level, so the VGA input is held at a
    # DC differential of half the settled eye amplitude at its input.
    body = f"""
Vdd vdd 0 {{vdd}}
Vss vss 0 0
{_bias_lines()}
* VGA INPUT
Vin_p in_p_source 0 {common_mode + half_swing / 2:.6f}
Vin_n in_n_source 0 {common_mode - half_swing / 2:.6f}
Rin_p in_p_source ctle_p 1k
Rin_n in_n_source ctle_n 1k
Cw_ctle_p ctle_p vss 5f
Cw_ctle_n ctle_n vss 5f

* LOOP
Vhold hold_source 0 0
Rhold hold_source hold 1k
xvga ctle_p ctle_n slc_p slc_n vctrl_vga nb_vga vdd vss vga
xrect slc_p slc_n rect ref nb_rect vdd vss rectifier
xloop rect ref vctrl_loop hold nb_loop vdd vss loop_amp
Cw_slc_p slc_p vss 20f
Cw_slc_n slc_n vss 20f
Cw_rect rect vss 5f
Cw_ref ref vss 5f
Cw_vctrl_loop vctrl_loop vss 5f
Cw_nb_ctle nb_ctle vss 20f
Xload_ctle nb_ctle nb_ctle vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* The loop closes through the inductor at DC, so it finds its own operating
* point, and opens above a few hundred hertz, where the capacitor injects.
Lbreak vctrl_loop vctrl_vga 1e6
Cbreak vctrl_vga drive 1
Vdrive drive 0 dc 0 ac 1

{_static_slicer_lines()}
.save v(vctrl_loop) v(vctrl_vga)
""" + benchlib.control_block([
        "ac dec 40 1e4 1e9",
        "let loop_gain = -v(vctrl_loop) / v(vctrl_vga)",
        f"wrdata {wave.name} loop_gain",
    ])
    return benchlib.write_deck(env, "agc_loop", body), wave


def _static_slicer_lines():
    lines = ["* SLICER LOAD", "Vtrim trim_source 0 0", "Rtrim trim_source trim 1k",
             "Vclock clock_source 0 0", "Rclock clock_source clock 50"]
    lines += [f"x{name} slc_p slc_n clock trim trim trim trim trim {name} vdd vss slicer"
              for name in ("d0", "d1", "e0", "e1")]
    return "\n".join(lines) + "\n"


def loop_bandwidth_hz(env, settled):
    deck, wave = loop_deck(env, settled)
    benchlib.run_ngspice(deck, outputs=[wave])
    return measure("crossover", wave=wave, signal="loop_gain", level=1.0)["crossover_hz"]


# RESTORING CHECK

def restoring_runs(env, settled):
    """Held runs at the ends of loop_amp's range and 20 mV either side of the settled vctrl."""
    low, high = vctrl_range(env, settled.rect_start)
    points = (("agc_low_end", low), ("agc_below", settled.vctrl - RESTORING_OFFSET),
              ("agc_above", settled.vctrl + RESTORING_OFFSET), ("agc_high_end", high))
    return [held_run(env, vctrl, name, settled.rect_start) for name, vctrl in points]


def restoring_current(settled, run):
    """The run's mean loop current, signed toward the settled vctrl."""
    return (1.0 if settled.vctrl > run.vctrl else -1.0) * run.loop_current


# MODE

def run(env):
    settled = settle_vctrl(env, bracket=True)
    bandwidth = loop_bandwidth_hz(env, settled)
    restoring = restoring_runs(env, settled)

    if env.is_typical_reference():
        reference = settled
        reference_vdd = benchlib.header_vdd(env)
        inform("the corner is the typical reference, so its own search is reused")
    else:
        reference_env = benchlib.reference_environment(env)
        reference = settle_vctrl(reference_env, prefix="reference_held")
        reference_vdd = benchlib.header_vdd(reference_env)
        inform(f"reference: vctrl {reference.vctrl * 1000:.1f} mV, swing {reference.swing_mvppd:.1f} mVppd")

    print_figure("vctrl_settled_mv", settled.vctrl * 1000)
    print_figure("swing_mvppd", settled.swing_mvppd)
    print_figure("replica_input_mv", settled.nearest_run().replica_input_mv)
    print_figure("loop_bandwidth_mhz", bandwidth / 1e6)
    print_figure("swing_deviation_db", 20 * math.log10(settled.swing_mvppd / reference.swing_mvppd))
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
