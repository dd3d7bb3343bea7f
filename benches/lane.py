import math
from dataclasses import dataclass

import benchlib
from benchlib import PRBS7_BITS, UI, inform, measure, print_figure
from prbs7_pwl import bits_pwl_points, prbs7, pulse_pwl_points, write_prbs7_pwl, write_pwl

CLOCK_PERIOD = 2 * UI
PI_STEP = UI / 32
PI_CODES = 64

TX_VPPD = 0.8
TX_RISE = 80e-12
TX_START = 2e-9

# 70 ns of the cable's 71 ns flight is exactly 56 clock periods, so a 1 ns flight
# keeps the codes of the whole cable, and the model carries the rest as latency.
FLIGHT = 1e-9

RECT_TAU = 8e-9
HOLD_AFTER_ARRIVAL = 3 * RECT_TAU
WORD_LATENCY = 8e-9
COMPARED_WORDS = 16
WORD_PERIOD = 8 * UI
RELEASE_WINDOW = 4 * UI

PULSE_PRBS_START = 8e-9
PULSE_PRBS_BITS = PRBS7_BITS + 8
CODE_DWELL = 1.5 * CLOCK_PERIOD
# The clock driver takes about 8 ns from the operating point to its first edge at
# ss_hot, so the code sweep and the div_rst release wait for the clocks.
CLOCK_START = 12e-9
CODE_START = CLOCK_START

STEP_LIMIT = 20e-12

# The nominal slicer has no mismatch, so every slicer runs at trim code 0 here.
TRIM_CODES = {"d0": 0, "d1": 0, "e0": 0, "e1": 0}
DAC_CODE = 0

# Time order of the deserialiser outputs on the slice's ports, earliest bit first.
DATA_COLUMNS = [f"v(dword{index})" for index in range(8)]
EDGE_COLUMNS = [f"v(eword{index})" for index in range(8)]


def gray(code):
    return code ^ (code >> 1)


def sign_magnitude_bits(code):
    magnitude = min(abs(code), 15)
    sign = 1 if code < 0 else 0
    return [sign] + [(magnitude >> bit) & 1 for bit in (3, 2, 1, 0)]


# DECK PIECES

def supply_lines():
    return f"""
Vdd vdd 0 {{vdd}}
Vss vss 0 0
{benchlib.bias_source_lines()}
"""


def control_source(node, level):
    """A static CMOS control from its own source through 1 kohm."""
    value = "{vdd}" if level else "0"
    return f"V{node} {node}_source 0 {value}\nR{node} {node}_source {node} 1k"


def control_pwl(node, points):
    """A CMOS control that steps through (time, level) points with 100 ps edges."""
    terms = []
    for index, (time, level) in enumerate(points):
        value = "{vdd}" if level else "0"
        if index > 0:
            terms.append(f"{time:.6e} {{vdd*{points[index - 1][1]}}}")
            time += 100e-12
        terms.append(f"{time:.6e} {value}")
    return f"V{node} {node}_source 0 pwl({' '.join(terms)})\nR{node} {node}_source {node} 1k"


def gray_lines(code):
    bits = gray(code)
    return "\n".join(control_source(f"gray{bit}", (bits >> bit) & 1) for bit in range(5, -1, -1))


def gray_step_lines(codes, start, dwell):
    """Gray-code sources that step through codes, one every dwell from start."""
    lines = []
    for bit in range(5, -1, -1):
        points = [(0.0, (gray(codes[0]) >> bit) & 1)]
        for index, code in enumerate(codes[1:], start=1):
            level = (gray(code) >> bit) & 1
            if level != points[-1][1]:
                points.append((start + index * dwell, level))
        lines.append(control_pwl(f"gray{bit}", points))
    return "\n".join(lines)


def dac_lines():
    magnitude = min(abs(DAC_CODE), 31)
    bits = [1 if DAC_CODE < 0 else 0] + [(magnitude >> bit) & 1 for bit in (4, 3, 2, 1, 0)]
    return "\n".join(control_source(f"dac{bit}", level) for bit, level in zip((5, 4, 3, 2, 1, 0), bits))


def trim_lines():
    lines = []
    for slicer, code in TRIM_CODES.items():
        for bit, level in zip((4, 3, 2, 1, 0), sign_magnitude_bits(code)):
            lines.append(control_source(f"{slicer}trim{bit}", level))
    return "\n".join(lines)


def clock_lines():
    """I and Q from the bench clock source, Q a quarter period after I."""
    return f"""
xsource_i ck_i_p ck_i_n bench_clock freq={1 / CLOCK_PERIOD:.6e} delay=0
xsource_q ck_q_p ck_q_n bench_clock freq={1 / CLOCK_PERIOD:.6e} delay={CLOCK_PERIOD / 4:.6e}
"""


def slice_instance():
    trims = " ".join(f"{slicer}trim{bit}" for slicer in TRIM_CODES for bit in (4, 3, 2, 1, 0))
    dwords = " ".join(f"dword{index}" for index in range(7, -1, -1))
    ewords = " ".join(f"eword{index}" for index in range(7, -1, -1))
    return (f"xslice pad_p pad_n ck_i_p ck_i_n ck_q_p ck_q_n iref div_rst hold cal_en\n"
            f"+ dac5 dac4 dac3 dac2 dac1 dac0\n"
            f"+ gray5 gray4 gray3 gray2 gray1 gray0\n+ {trims}\n+ {dwords}\n+ {ewords}\n"
            f"+ clk_div4 vdd vss rx_slice")


def logic_load_lines():
    """Outputs end in the logic's inputs, about 2 fF each beside the route in rx_slice."""
    nodes = [f"dword{index}" for index in range(8)] + [f"eword{index}" for index in range(8)] + ["clk_div4"]
    return "\n".join(f"Cin_{node} {node} 0 2f" for node in nodes)


def transmitter_lines(flight):
    return f"""
xtx tx_p tx_n bench_tx
xchannel tx_p tx_n pad_p pad_n 0 channel flight={flight:.6e}
"""


def includes():
    return [benchlib.ROOT / "analog" / "rx_slice.sp",
            benchlib.BENCHES / "channel.sp", benchlib.BENCHES / "bench_sources.sp"]


def transient(stop):
    return f"tran {STEP_LIMIT:.1e} {stop:.6e} 0 {STEP_LIMIT:.1e}"


# PULSE RUN

def pulse_slicer_lines():
    """The four slicers load the VGA with their clocks held, so no kickback reaches the pulse."""
    lines = [control_source("clock_hold", 0)]
    for slicer in TRIM_CODES:
        trims = " ".join(f"{slicer}trim{bit}" for bit in (4, 3, 2, 1, 0))
        lines.append(f"x{slicer} slc_p slc_n clock_hold {trims} {slicer} vdd vss slicer")
        lines.append(f"Cw_{slicer} {slicer} vss 3f")
    return "\n".join(lines)


def front_end_timing(env, vctrl):
    """Delays from the transmitter to the pad and to the slicer input, with a 1 ns flight.

    A single bit gives the peak times at the pad and at the slicer input. One PRBS7
    period follows, whose eye at the slicer input gives the eye centre, since the
    pulse peak of the equalised response need not lie at the centre of the eye."""
    points = pulse_pwl_points(UI, TX_START, TX_VPPD / 2, TX_RISE)
    points += bits_pwl_points(prbs7(PULSE_PRBS_BITS), UI, PULSE_PRBS_START, TX_VPPD, TX_RISE)[1:]
    write_pwl(str(env.folder / "bench_tx.pwl"), points)
    stop = PULSE_PRBS_START + (PULSE_PRBS_BITS + 4) * UI
    wave = env.folder / "lane_pulse.dat"
    body = f"""
{supply_lines()}
xbias iref nb_ctle nb_vga nb_rect nb_loop nb_clkrx nb_pi vdd vss bias
Xload_clkrx nb_clkrx nb_clkrx vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload_pi nb_pi nb_pi vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
{transmitter_lines(FLIGHT)}
{control_source("hold", 1)}
{control_source("cal_en", 0)}
{dac_lines()}
xfront pad_p pad_n nb_ctle nb_vga nb_rect nb_loop hold cal_en
+ dac5 dac4 dac3 dac2 dac1 dac0 vctrl slc_p slc_n vdd vss rx_front
{trim_lines()}
{pulse_slicer_lines()}
.ic v(vctrl)={vctrl:.6f}
.options method=gear klu
""" + benchlib.control_block([
        transient(stop),
        f"wrdata {wave.name} v(pad_p) v(pad_n) v(slc_p) v(slc_n)",
        "rusage all",
    ])
    deck = benchlib.write_deck(env, "lane_pulse", body, includes=includes())
    benchlib.run_ngspice(deck, outputs=[wave])

    window = dict(wave=wave, start=TX_START, stop=PULSE_PRBS_START - UI)
    pad = measure("pulse", pos="v(pad_p)", neg="v(pad_n)", **window)
    slicer = measure("pulse", pos="v(slc_p)", neg="v(slc_n)", **window)
    pad_delay = pad["peak_time_ps"] * 1e-12 - TX_START
    slicer_delay = slicer["peak_time_ps"] * 1e-12 - TX_START

    instant = PULSE_PRBS_START + slicer_delay
    eye = measure("eye", wave=wave, pos="v(slc_p)", neg="v(slc_n)", ui=UI, instant=instant,
                  start=instant + 8 * UI, stop=instant + PULSE_PRBS_BITS * UI)
    centre_delay = slicer_delay - eye["eye_centre_ps"] * 1e-12
    inform(f"pulse: pad peak {pad['peak_mv']:.1f} mV at {pad_delay * 1e12:.1f} ps, "
           f"slicer input peak {slicer['peak_mv']:.1f} mV at {slicer_delay * 1e12:.1f} ps, "
           f"eye centre at {centre_delay * 1e12:.1f} ps, eye height {eye['eye_height_mv']:.1f} mV")
    return pad_delay, slicer_delay, centre_delay


# CLOCK PHASE RUN

def clock_path_lines():
    """Bias and rx_clock alone, with the slicer inputs held at a small DC differential."""
    trims = " ".join(f"{slicer}trim{bit}" for slicer in TRIM_CODES for bit in (4, 3, 2, 1, 0))
    dwords = " ".join(f"dword{index}" for index in range(7, -1, -1))
    ewords = " ".join(f"eword{index}" for index in range(7, -1, -1))
    loads = "\n".join(f"Xload_{leg} {leg} {leg} vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58"
                      for leg in ("nb_ctle", "nb_vga", "nb_rect", "nb_loop"))
    return f"""
xbias iref nb_ctle nb_vga nb_rect nb_loop nb_clkrx nb_pi vdd vss bias
{loads}
Cw_iref iref vss 10f
Cw_nb_clkrx nb_clkrx vss 20f
Cw_nb_pi nb_pi vss 20f

Vslc_p slc_p_source 0 {{2*vdd/3 + 0.025}}
Vslc_n slc_n_source 0 {{2*vdd/3 - 0.025}}
Rslc_p slc_p_source slc_p 200
Rslc_n slc_n_source slc_n 200
Cw_slc_p slc_p vss 20f
Cw_slc_n slc_n vss 20f

xclock ck_i_p ck_i_n ck_q_p ck_q_n nb_clkrx nb_pi slc_p slc_n div_rst
+ gray5 gray4 gray3 gray2 gray1 gray0
+ {trims}
+ {dwords}
+ {ewords}
+ clk_div4 vdd vss rx_clock
"""


def clock_phases(env):
    """Rising-edge phase of ck0 at the slicer clock pin for codes 0 to 31, relative to the bench I clock.

    Codes 32 to 63 move ck0 onto the ck180 instants of codes 0 to 31, so the first
    half of the range already holds every data sampling instant modulo one UI."""
    codes = list(range(PI_CODES // 2))
    stop = CODE_START + len(codes) * CODE_DWELL + CLOCK_PERIOD / 4
    wave = env.folder / "lane_clock.dat"
    body = f"""
{supply_lines()}
{clock_lines()}
{control_pwl("div_rst", [(0.0, 1), (1e-9, 0)])}
{gray_step_lines(codes, CODE_START, CODE_DWELL)}
{trim_lines()}
{clock_path_lines()}
{logic_load_lines()}
.options method=gear klu
""" + benchlib.control_block([
        transient(stop),
        "let clock_i = v(ck_i_p) - v(ck_i_n)",
        f"wrdata {wave.name} clock_i v(xclock.ck0)",
        "rusage all",
    ])
    deck = benchlib.write_deck(env, "lane_clock", body, includes=includes())
    benchlib.run_ngspice(deck, outputs=[wave])

    reference = measure("phase", wave=wave, signal="clock_i", threshold=0.0, edge="rise",
                        period=CLOCK_PERIOD, start=CODE_START / 2, stop=stop)["phase_ps"] * 1e-12
    phases = []
    for index in range(len(codes)):
        # Each window opens 0.45 period after its code change and ends at the next,
        # so it holds one or two crossings of the settled code.
        change = CODE_START + index * CODE_DWELL
        figures = measure("phase", wave=wave, signal="v(xclock.ck0)", threshold=env.vdd / 2, edge="rise",
                          period=CLOCK_PERIOD, start=change + 0.45 * CLOCK_PERIOD, stop=change + CODE_DWELL)
        phases.append((figures["phase_ps"] * 1e-12 - reference) % CLOCK_PERIOD)
    inform("ck0 phase after clock I (ps): " + " ".join(f"{phase * 1e12:.0f}" for phase in phases))
    return reference, phases


def wrapped(time, period):
    return (time + period / 2) % period - period / 2


def choose_code(phases, reference, eye_centre):
    """The code whose ck0 and ck180 rising edges lie nearest the eye centre, modulo one UI."""
    return min(range(len(phases)), key=lambda code: abs(wrapped(reference + phases[code] - eye_centre, UI)))


# LANE RUN

def lane_deck(env, start, code, timing):
    tx_bits = int((timing["stop"] - TX_START - FLIGHT) / UI) + 16
    write_prbs7_pwl(str(env.folder / "bench_tx.pwl"), UI, TX_START, tx_bits, TX_VPPD, TX_RISE)
    wave = env.folder / "lane.dat"
    body = f"""
{supply_lines()}
{transmitter_lines(FLIGHT)}
{clock_lines()}
{control_pwl("div_rst", [(0.0, 1), (timing["reset_release"], 0)])}
{control_pwl("hold", [(0.0, 1), (timing["hold_release"], 0)])}
{control_source("cal_en", 0)}
{gray_lines(code)}
{dac_lines()}
{trim_lines()}
{slice_instance()}
{logic_load_lines()}
.ic v(xslice.vctrl)={start.vctrl:.6f} v(xslice.xfront.rect)={start.rect:.6f} v(xslice.xfront.ref)={start.ref:.6f}
.options method=gear klu
""" + benchlib.control_block([
        transient(timing["stop"]),
        "let supply = i(vdd)",
        f"wrdata {wave.name} v(clk_div4) " + " ".join(DATA_COLUMNS + EDGE_COLUMNS)
        + " v(pad_p) v(pad_n) v(xslice.slc_p) v(xslice.slc_n) v(xslice.vctrl)"
        + " v(xslice.xfront.rect) v(xslice.xfront.ref) v(xslice.xclock.ck0) supply",
        "rusage all",
    ])
    return benchlib.write_deck(env, "lane", body, includes=includes()), wave


def lane_timing(pad_delay, slicer_delay, reference, phase):
    pad_arrival = TX_START + pad_delay - UI / 2
    slicer_arrival = TX_START + slicer_delay - UI / 2
    hold_release = slicer_arrival + HOLD_AFTER_ARRIVAL
    compare_start = hold_release + WORD_LATENCY
    stop = compare_start + (COMPARED_WORDS + 0.5) * WORD_PERIOD

    # div_rst falls 3/8 of a period after a ck0 rising edge, while ck0 is high and
    # ck270 low, so that the deserialisers count from ck0, ck90, ck180 and ck270 in
    # that order and dword0 is the d0 slicer's bit.
    first_edge = reference + phase
    cycles = math.ceil((CLOCK_START - first_edge) / CLOCK_PERIOD)
    reset_release = first_edge + cycles * CLOCK_PERIOD + 3 * CLOCK_PERIOD / 8
    return dict(pad_arrival=pad_arrival, slicer_arrival=slicer_arrival, hold_release=hold_release,
                compare_start=compare_start, stop=stop, reset_release=reset_release)


@dataclass
class LoopStart:
    vctrl: float
    rect: float
    ref: float


def loop_start(env):
    """The gain loop's settled point from the held-run search at this corner."""
    from agc import settle_vctrl

    settled = settle_vctrl(env, prefix="lane_agc_held")
    start = LoopStart(vctrl=settled.vctrl, rect=settled.rect_start, ref=settled.rect_start)
    inform(f"loop start: vctrl {start.vctrl * 1000:.1f} mV, rect {start.rect * 1000:.1f} mV, "
           f"ref {start.ref * 1000:.1f} mV")
    return start


def part_cpu(name, since):
    spent = benchlib.total_cpu_seconds() - since
    inform(f"CPU {name}: {spent:.1f} s")
    return benchlib.total_cpu_seconds()


def run(env):
    mark = benchlib.total_cpu_seconds()
    start = loop_start(env)
    mark = part_cpu("gain-loop search", mark)
    pad_delay, slicer_delay, centre_delay = front_end_timing(env, start.vctrl)
    mark = part_cpu("pulse run", mark)
    reference, phases = clock_phases(env)
    mark = part_cpu("clock sweep", mark)

    eye_centre = TX_START + centre_delay
    code = choose_code(phases, reference, eye_centre)
    offset = wrapped(reference + phases[code] - eye_centre, UI)
    inform(f"PI code {code}: ck0 {phases[code] * 1e12:.1f} ps after clock I, "
           f"{offset * 1e12:.1f} ps from the predicted eye centre")

    timing = lane_timing(pad_delay, slicer_delay, reference, phases[code])
    inform("lane timing (ns): " + ", ".join(f"{key} {value * 1e9:.2f}" for key, value in timing.items()))
    deck, wave = lane_deck(env, start, code, timing)
    benchlib.run_ngspice(deck, outputs=[wave])
    mark = part_cpu("lane run", mark)

    stop = timing["stop"]
    release = timing["hold_release"]
    compared = dict(start=release, stop=stop - UI)
    bits = measure("prbs", wave=wave, clock="v(clk_div4)", edge="rise", threshold=env.vdd / 2, delay=0.0,
                   start=timing["compare_start"], data=DATA_COLUMNS, edges=EDGE_COLUMNS, min_bits=PRBS7_BITS)

    clock = measure("phase", wave=wave, signal="v(xslice.xclock.ck0)", threshold=env.vdd / 2, edge="rise",
                    period=CLOCK_PERIOD, **compared)
    # The sampling instant is the ck0 crossing at the slicer pin; the slicer's
    # aperture delay is not added.
    clock_phase = clock["phase_ps"] * 1e-12
    instant = clock_phase + math.ceil((compared["start"] - clock_phase) / CLOCK_PERIOD) * CLOCK_PERIOD
    slicer_input = dict(wave=wave, pos="v(xslice.slc_p)", neg="v(xslice.slc_n)", ui=UI, instant=instant,
                        **compared)
    eye = measure("eye", offsets=[-PI_STEP / UI, PI_STEP / UI], **slicer_input)
    margin = measure("margin", **slicer_input)

    energy = measure("energy", wave=wave, current="supply", vdd=env.vdd, ui=UI, **compared)
    pad = measure("mean", wave=wave, pos="v(pad_p)", neg="v(pad_n)", start=timing["pad_arrival"],
                  stop=timing["pad_arrival"] + PRBS7_BITS * UI)

    # The hold switch's 100 ps edge lies inside the first UI after release.
    def vctrl_mean(first, last):
        return measure("mean", wave=wave, pos="v(xslice.vctrl)", start=first, stop=last)["mean_mv"]

    before_release = vctrl_mean(release - RELEASE_WINDOW, release)
    after_release = vctrl_mean(release + UI, release + UI + RELEASE_WINDOW)
    settle_window = 8 * UI
    vctrl_first = vctrl_mean(compared["start"], compared["start"] + settle_window)
    vctrl_last = vctrl_mean(compared["stop"] - settle_window, compared["stop"])
    rect_error = measure("mean", wave=wave, pos="v(xslice.xfront.rect)", neg="v(xslice.xfront.ref)",
                         start=release - RELEASE_WINDOW, stop=release)["mean_mv"]
    inform(f"eye amplitude {eye['eye_amplitude_mv']:.1f} mV, {int(eye['samples'])} samples, "
           f"prbs phase {int(bits['prbs_phase'])}, {int(bits['edges_compared'])} edges compared, "
           f"rect - ref {rect_error:.2f} mV before release, vctrl {start.vctrl * 1000:.1f} mV at start, "
           f"{before_release:.1f} mV before release")

    print_figure("pi_code", code)
    print_figure("dac_code", DAC_CODE)
    for slicer, trim in TRIM_CODES.items():
        print_figure(f"{slicer}_trim_code", trim)
    print_figure("bit_errors", bits["bit_errors"])
    print_figure("bits_compared", bits["bits_compared"])
    print_figure("edge_errors", bits["edge_errors"])
    print_figure("eye_height_mv", eye["eye_height_mv"])
    print_figure("eye_height_mv", eye["eye_height_mv_at_0"])
    print_figure("eye_height_mv", eye["eye_height_mv_at_1"])
    print_figure("energy_pj_per_bit", energy["energy_pj_per_bit"])
    print_figure("pad_mean_mv", pad["mean_mv"])
    print_figure("vctrl_release_step_mv", after_release - before_release)
    print_figure("vctrl_drift_mv", vctrl_last - vctrl_first)
    print_figure("sampling_offset_ps", eye["eye_centre_ps"])
    print_figure("sampling_margin_ps", margin["sampling_margin_ps"])
    part_cpu("whole lane", 0.0)
