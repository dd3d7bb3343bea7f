import math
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
VCTRL_LOW = 0.5
VCTRL_HIGH = 1.3
VCTRL_START = 0.9
VCTRL_SEARCH_LIMITS = (0.3, 1.5)
GAIN_SLOPE_DB_PER_V = 22.5  # the VGA's law, -6 to +12 dB over 0.5 to 1.3 V
BRACKET_STEP = 0.05

TX_VPPD = 0.8
TX_RISE = 80e-12
TX_START = 1e-9
CLOCK_PERIOD = 2 * UI
CLOCK_EDGE = 60e-12

REPLICA_NODES = ("xfront.xrect.rep_p", "xfront.xrect.rep_n")


@dataclass
class HeldRun:
    vctrl: float
    loop_current: float  # A, positive drives vctrl up
    rectifier_error: float  # V, mean rect - ref
    swing_mvppd: float
    vga_input_mvppd: float
    vga_input_common_mode: float
    replica_input_mv: float


@dataclass
class Settled:
    vctrl: float
    swing_mvppd: float
    rect_start: float
    runs: list = field(default_factory=list)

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
        f"wrdata {wave.name} v(slc_p) v(slc_n) loop_current rectifier_error vga_input vga_input_cm replica_input",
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
    )
    inform(f"{env.corner} {name}: vctrl {vctrl * 1000:.1f} mV, loop current {run.loop_current * 1e9:.2f} nA, "
           f"rect - ref {run.rectifier_error * 1000:.2f} mV, swing {run.swing_mvppd:.1f} mVppd, "
           f"VGA input {run.vga_input_mvppd:.1f} mVppd")
    return run


# SEARCH

def _clamp(vctrl):
    return min(max(vctrl, VCTRL_SEARCH_LIMITS[0]), VCTRL_SEARCH_LIMITS[1])


def _secant(first, second, quantity="loop_current"):
    low, high = getattr(first, quantity), getattr(second, quantity)
    slope = (high - low) / (second.vctrl - first.vctrl)
    if slope == 0:
        raise BenchError(f"{quantity} does not change with vctrl")
    return second.vctrl - high / slope


def _root_pair(runs):
    ordered = sorted(runs, key=lambda run: run.vctrl)
    pairs = [(a, b) for a, b in zip(ordered, ordered[1:])
             if (a.loop_current > 0) != (b.loop_current > 0)]
    if pairs:
        return min(pairs, key=lambda pair: pair[1].vctrl - pair[0].vctrl)
    return runs[-2], runs[-1]


def _interpolated_swing(first, second, vctrl):
    """Gain in dB is linear in vctrl, so the swing is interpolated in dB."""
    fraction = (vctrl - first.vctrl) / (second.vctrl - first.vctrl)
    low_db = 20 * math.log10(first.swing_mvppd)
    high_db = 20 * math.log10(second.swing_mvppd)
    return 10 ** ((low_db + fraction * (high_db - low_db)) / 20)


def settle_vctrl(env, prefix="agc_held", bracket=False):
    """vctrl where the loop amplifier's mean current over one PRBS7 period is zero.

    With bracket set, held runs are added until runs lie on both sides of it.
    """
    # The rectifier's output filter is far slower than the pre-roll, so every held
    # run starts rect at balance, where it ends near the settled vctrl anyway.
    rect_start = rectifier_balance(env, f"{prefix}_balance")
    runs = [held_run(env, VCTRL_START, f"{prefix}_1", rect_start)]

    seed = VCTRL_START + 20 * math.log10(TARGET_SWING_MVPPD / runs[0].swing_mvppd) / GAIN_SLOPE_DB_PER_V
    if abs(seed - VCTRL_START) < BRACKET_STEP / 2:
        seed = VCTRL_START + math.copysign(BRACKET_STEP, runs[0].loop_current)
    runs.append(held_run(env, _clamp(seed), f"{prefix}_2", rect_start))

    # The OTA's current saturates a few millivolts away from balance, while rect - ref
    # stays smooth, so the third point comes from the rectifier error's secant.
    runs.append(held_run(env, _clamp(_secant(runs[0], runs[1], "rectifier_error")), f"{prefix}_3", rect_start))

    settled = _settled_from(runs, rect_start)
    for extra in range(2 if bracket else 0):
        below = [run for run in runs if run.vctrl < settled.vctrl]
        above = [run for run in runs if run.vctrl > settled.vctrl]
        if below and above:
            break
        step = BRACKET_STEP if not above else -BRACKET_STEP
        runs.append(held_run(env, _clamp(settled.vctrl + step), f"{prefix}_{len(runs) + 1}", rect_start))
        settled = _settled_from(runs, rect_start)
    return settled


def _settled_from(runs, rect_start):
    first, second = _root_pair(runs)
    vctrl = _secant(first, second)
    if not VCTRL_SEARCH_LIMITS[0] <= vctrl <= VCTRL_SEARCH_LIMITS[1]:
        raise BenchError(f"the loop current has no zero near the VGA's range (secant at {vctrl:.3f} V)")
    return Settled(vctrl=vctrl, swing_mvppd=_interpolated_swing(first, second, vctrl), rect_start=rect_start,
                   runs=list(runs))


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
Xload_ctle nb_ctle nb_ctle vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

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

def restoring_currents(env, settled):
    """Mean loop currents at the range ends and either side of the settled vctrl, signed toward it."""
    below = max((run for run in settled.runs if run.vctrl < settled.vctrl), key=lambda run: run.vctrl,
                default=None)
    above = min((run for run in settled.runs if run.vctrl > settled.vctrl), key=lambda run: run.vctrl,
                default=None)
    if below is None or above is None:
        raise BenchError("the held runs do not lie on both sides of the settled vctrl")
    low_end = held_run(env, VCTRL_LOW, "agc_low_end", settled.rect_start)
    high_end = held_run(env, VCTRL_HIGH, "agc_high_end", settled.rect_start)

    currents = []
    for run in (low_end, below, above, high_end):
        toward_settled = 1.0 if settled.vctrl > run.vctrl else -1.0
        currents.append(toward_settled * run.loop_current)
    return currents


# MODE

def run(env):
    settled = settle_vctrl(env, bracket=True)
    bandwidth = loop_bandwidth_hz(env, settled)
    restoring = restoring_currents(env, settled)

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
    for current in restoring:
        print_figure("restoring_current_na", current * 1e9)
