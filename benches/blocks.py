import math
import re
import shutil
from dataclasses import asdict, dataclass, field

import benchlib
from benchlib import BenchError, PRBS7_BITS, UI, inform, measure, print_figure
from prbs7_pwl import bits_pwl_points, prbs7, pulse_pwl_points, write_pwl

CLOCK_PERIOD = 2 * UI
PI_CODES = 64

TX_VPPD = 0.8
TX_RISE = 80e-12
TX_START = 2e-9
FLIGHT = 1e-9
STEP_LIMIT = 20e-12

# PULSE AND PRBS7 RUN
PULSE_STEP = UI / 64
PULSE_SPAN_UI = 32
PULSE_GAP_UI = 16
PRBS_START = TX_START + PULSE_GAP_UI * UI
PRBS_SETTLE_UI = 24
PRBS_RUN_BITS = PRBS7_BITS + PRBS_SETTLE_UI

# GAIN LOOP
VGA_FREQUENCY = 400e6
VGA_POINTS = [round(0.30 + 0.1 * index, 2) for index in range(13)]
RECT_SETTLE = 2e-9
RECT_POINTS = (-0.1, 0.1)  # from the pulse vctrl
OTA_SPAN = 0.3
OTA_STEP = 0.005
RANGE_DRIVE = 0.2
RANGE_FRACTION = 0.1

# SLICER
SLICER_SOURCE = 300
SLICER_CLOCK_EDGE = 60e-12
SLICER_CLOCK_RISE = 300e-12
SLICER_DECISION_TIME = 500e-12
SLICER_GROUP = 4
SEARCH_STEPS = 9
APERTURE_BRACKET = 200e-12
APERTURE_SWING = 0.2
SENSITIVITY_LEVELS = (1e-6, 100e-6, 1e-3, 10e-3)
SENSITIVITY_DEADLINE = CLOCK_PERIOD / 2

# CLOCK PATH
CLOCK_TRTOL = 20
CLOCK_NAMES = {"d0": "ck0", "e0": "ck90", "d1": "ck180", "e1": "ck270"}

MODEL_TOOL = benchlib.ROOT / "build" / "bin" / "hibex-model"


def gray(code):
    return code ^ (code >> 1)


def trim_bits(value):
    """Sign-magnitude bits trim4..trim0 for a signed value -15..+15."""
    magnitude = min(abs(value), 15)
    return [1 if value < 0 else 0] + [(magnitude >> bit) & 1 for bit in (3, 2, 1, 0)]


# DECK PIECES

def supply_lines():
    return f"Vdd vdd 0 {{vdd}}\nVss vss 0 0\n{benchlib.bias_source_lines()}\n"


def control_source(node, level):
    """A static CMOS control from its own source through 1 kohm."""
    value = "{vdd}" if level else "0"
    return f"V{node} {node}_source 0 {value}\nR{node} {node}_source {node} 1k"


def control_pwl(node, points):
    """A CMOS control that steps through (time, level) points with 100 ps edges."""
    terms = []
    for index, (time, level) in enumerate(points):
        if index > 0:
            terms.append(f"{time:.6e} {{vdd*{points[index - 1][1]}}}")
            time += 100e-12
        terms.append(f"{time:.6e} {{vdd*{level}}}")
    return f"V{node} {node}_source 0 pwl({' '.join(terms)})\nR{node} {node}_source {node} 1k"


def bias_lines():
    # The clock legs feed clock_rx and phase_interp in the slice, so each gets a
    # diode-connected load that keeps the bias cell at its slice operating point.
    return """
xbias iref nb_ctle nb_vga nb_rect nb_loop nb_clkrx nb_pi vdd vss bias
Cw_iref iref vss 10f
Cw_nb_clkrx nb_clkrx vss 20f
Cw_nb_pi nb_pi vss 20f
Xload_clkrx nb_clkrx nb_clkrx vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload_pi nb_pi nb_pi vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
"""


def transmitter_lines(env, name, points, ac=None):
    """The bench transmitter behind the 1 ns channel, its pattern in its own file."""
    pattern = env.folder / f"{name}_tx.pwl"
    write_pwl(str(pattern), points, ac=ac)
    return f"""
.include {pattern}
Rsource_p pattern_p tx_p 50
Rsource_n pattern_n tx_n 50
Cpad_p tx_p 0 200f
Cpad_n tx_n 0 200f
xchannel tx_p tx_n pad_p pad_n 0 channel flight={FLIGHT:.6e}
"""


def front_lines():
    """rx_front with hold set, calibration off and the DAC at code 0."""
    return f"""
{control_source("hold", 1)}
{control_source("cal_en", 0)}
{control_source("dac", 0)}
xfront pad_p pad_n nb_ctle nb_vga nb_rect nb_loop hold cal_en
+ dac dac dac dac dac dac vctrl slc_p slc_n vdd vss rx_front
"""


def held_slicer_lines():
    """The four slicers load the VGA with their clocks held low; rx_front carries their route."""
    lines = [control_source("clock_hold", 0), control_source("trim", 0)]
    for slicer in CLOCK_NAMES:
        lines.append(f"x{slicer} slc_p slc_n clock_hold trim trim trim trim trim {slicer} vdd vss slicer")
        lines.append(f"Cw_{slicer} {slicer} vss 4f")
    return "\n".join(lines) + "\n"


def front_includes():
    return [benchlib.ROOT / "analog" / "rx_slice.sp", benchlib.BENCHES / "channel.sp"]


def echoed(log, key):
    """Rows of numbers from the echo lines 'key a b ...' of an ngspice log, in order."""
    rows = []
    for match in re.finditer(rf"^{re.escape(key)}\s+(.*)$", log.read_text(errors="replace"), re.MULTILINE):
        try:
            rows.append([float(word) for word in match.group(1).split()])
        except ValueError:
            raise BenchError(f"{log.name}: unreadable line '{match.group(0)}'")
    if not rows:
        raise BenchError(f"{log.name} holds no '{key}' line")
    return rows


def transient(stop, step_limit=STEP_LIMIT):
    return f"tran {step_limit:.1e} {stop:.6e} 0 {step_limit:.1e}"


# FRONT END: PULSE AND PRBS7

@dataclass
class FrontEnd:
    vctrl: float
    pad_delay: float  # s, transmitter bit start to the pad's pulse peak
    slicer_delay: float  # s, transmitter bit start to the slicer input's pulse peak
    centre_delay: float  # s, transmitter bit start to the PRBS7 eye centre at the slicer input
    pulse: list  # V at PULSE_STEP from the transmitter bit start
    eye_height: float
    eye_amplitude: float
    common_mode: float
    rect_points: list = field(default_factory=list)  # (swing Vppd, rect - ref V)
    figures: dict = field(default_factory=dict)


def front_symbols():
    return "1" + "." * (PULSE_GAP_UI - 1) + "".join(str(bit) for bit in prbs7(PRBS_RUN_BITS))


def front_end(env, vctrl, rect_tau):
    """A single transmitter bit, then PRBS7, pad to slicer input at a forced vctrl."""
    points = pulse_pwl_points(UI, TX_START, TX_VPPD / 2, TX_RISE)
    points += bits_pwl_points(prbs7(PRBS_RUN_BITS), UI, PRBS_START, TX_VPPD, TX_RISE)[1:]
    stop = PRBS_START + (PRBS_RUN_BITS + 8) * UI
    wave = env.folder / "blocks_front.dat"
    body = f"""
{supply_lines()}
{bias_lines()}
{transmitter_lines(env, "blocks_front", points)}
{front_lines()}
Vforce vctrl 0 {vctrl:.6f}
{held_slicer_lines()}
.options method=gear klu
""" + benchlib.control_block([
        transient(stop),
        "let slc_cm = (v(slc_p) + v(slc_n)) / 2",
        "let rect_error = v(xfront.rect) - v(xfront.ref)",
        f"wrdata {wave.name} v(pad_p) v(pad_n) v(slc_p) v(slc_n) slc_cm rect_error",
        "rusage all",
    ])
    deck = benchlib.write_deck(env, "blocks_front", body, includes=front_includes())
    benchlib.run_ngspice(deck, outputs=[wave])

    window = dict(wave=wave, start=TX_START, stop=PRBS_START - UI)
    pad = measure("pulse", pos="v(pad_p)", neg="v(pad_n)", **window)
    slicer = measure("pulse", pos="v(slc_p)", neg="v(slc_n)", **window)
    pad_delay = pad["peak_time_ps"] * 1e-12 - TX_START
    slicer_delay = slicer["peak_time_ps"] * 1e-12 - TX_START

    instant = PRBS_START + slicer_delay
    eye_window = dict(start=instant + 8 * UI, stop=instant + (PRBS_RUN_BITS - 1) * UI)
    eye = measure("eye", wave=wave, pos="v(slc_p)", neg="v(slc_n)", ui=UI, instant=instant, **eye_window)
    centre_delay = slicer_delay - eye["eye_centre_ps"] * 1e-12
    common_mode = measure("mean", wave=wave, pos="slc_cm", **eye_window)["mean_mv"] / 1000

    pulse_file = env.folder / "blocks_pulse.txt"
    fit = measure("pulse-fit", wave=wave, pos="v(slc_p)", neg="v(slc_n)", bits=front_symbols(), ui=UI,
                  first=TX_START, step=PULSE_STEP, span=PULSE_SPAN_UI, start=PRBS_START,
                  stop=PRBS_START + (PRBS_RUN_BITS - 1) * UI, out=pulse_file)
    pulse = [float(line) for line in pulse_file.read_text().split()]
    inform(f"pulse: pad peak {pad['peak_mv']:.1f} mV at {pad_delay * 1e12:.1f} ps, slicer input peak "
           f"{slicer['peak_mv']:.1f} mV at {slicer_delay * 1e12:.1f} ps, eye centre at {centre_delay * 1e12:.1f} ps, "
           f"eye height {eye['eye_height_mv']:.1f} mV, amplitude {eye['eye_amplitude_mv']:.1f} mV; "
           f"fitted peak {fit['peak_mv']:.1f} mV at {fit['peak_time_ps']:.1f} ps, "
           f"fit residual {fit['residual_mv']:.2f} mV rms, offset {fit['offset_mv']:.2f} mV")

    result = FrontEnd(vctrl=vctrl, pad_delay=pad_delay, slicer_delay=slicer_delay, centre_delay=centre_delay,
                      pulse=pulse, eye_height=eye["eye_height_mv"] / 1000,
                      eye_amplitude=eye["eye_amplitude_mv"] / 1000, common_mode=common_mode)
    result.figures = fit

    # No signal reaches the rectifier before the first bit, so that stretch gives its zero-swing error.
    quiet = measure("mean", wave=wave, pos="rect_error", start=0.2e-9, stop=TX_START)["mean_mv"] / 1000
    result.rect_points.append((0.0, quiet))
    prbs_window = (PRBS_START + slicer_delay + PRBS_SETTLE_UI * UI,
                   PRBS_START + slicer_delay + PRBS_RUN_BITS * UI)
    result.rect_points.append((result.eye_amplitude, rectifier_target(wave, prbs_window, rect_tau)))
    return result


def rectifier_target(wave, window, tau, column="rect_error"):
    """Mean rect - ref that the rectifier settles to over one PRBS7 period.

    rect is a first-order RC node, so the value it heads for is rect + tau d(rect)/dt,
    whose mean over the window is the mean of rect plus tau times its net change
    over the window length. ref sees only a DC input and stays put."""
    start, stop = window
    average = measure("mean", wave=wave, pos=column, start=start, stop=stop)["mean_mv"] / 1000
    edge = 2 * UI
    first = measure("mean", wave=wave, pos=column, start=start, stop=start + edge)["mean_mv"] / 1000
    last = measure("mean", wave=wave, pos=column, start=stop - edge, stop=stop)["mean_mv"] / 1000
    return average + tau * (last - first) / (stop - start - edge)


def front_end_timing(env, vctrl):
    """Pad delay, slicer-input delay and PRBS7 eye centre after the transmitter bit start, 1 ns flight."""
    front = front_end(env, vctrl, rect_tau=0.0)
    return front.pad_delay, front.slicer_delay, front.centre_delay


# RECTIFIER AGAINST SWING

def rectifier_sweep(env, vctrl, rect_tau):
    """PRBS7 at vctrl steps with hold set, each step one PRBS7 period after a short settle."""
    levels = []
    for point in RECT_POINTS:
        levels.append(vctrl + point)
    segment = RECT_SETTLE + PRBS7_BITS * UI
    begin = TX_START + 4e-9
    stop = begin + len(levels) * segment
    bits = math.ceil((stop - TX_START) / UI) + 8
    points = bits_pwl_points(prbs7(bits), UI, TX_START, TX_VPPD, TX_RISE)

    terms = [f"0 {levels[0]:.6f}"]
    for index, level in enumerate(levels[1:], start=1):
        change = begin + index * segment
        terms += [f"{change:.6e} {levels[index - 1]:.6f}", f"{change + 100e-12:.6e} {level:.6f}"]
    wave = env.folder / "blocks_rect.dat"
    body = f"""
{supply_lines()}
{bias_lines()}
{transmitter_lines(env, "blocks_rect", points)}
{front_lines()}
Vforce vctrl 0 pwl({' '.join(terms)})
{held_slicer_lines()}

* As in the gain-loop bench, a looser truncation tolerance halves the time here.
.options trtol=20
""" + benchlib.control_block([
        transient(stop, 40e-12),
        "let rect_error = v(xfront.rect) - v(xfront.ref)",
        f"wrdata {wave.name} v(slc_p) v(slc_n) rect_error",
        "rusage all",
    ])
    deck = benchlib.write_deck(env, "blocks_rect", body, includes=front_includes())
    benchlib.run_ngspice(deck, outputs=[wave])

    results = []
    for index, level in enumerate(levels):
        start = begin + index * segment + RECT_SETTLE
        stop_window = start + PRBS7_BITS * UI
        swing = eye_amplitude(wave, start, stop_window)
        error = rectifier_target(wave, (start, stop_window), rect_tau)
        inform(f"rectifier at vctrl {level * 1000:.0f} mV: swing {swing * 1000:.1f} mVppd, "
               f"rect - ref {error * 1000:.2f} mV")
        results.append((swing, error))
    return results


def eye_amplitude(wave, start, stop):
    """Eye amplitude (V); four instants a quarter UI apart, since the PRBS alignment needs an open eye."""
    best = None
    failures = []
    for quarter in range(4):
        instant = start + (quarter + 0.5) * UI / 4
        try:
            figures = measure("eye", wave=wave, pos="v(slc_p)", neg="v(slc_n)", ui=UI, instant=instant,
                              start=start, stop=stop)
        except BenchError as error:
            failures.append(str(error))
            continue
        if best is None or figures["eye_height_mv"] > best["eye_height_mv"]:
            best = figures
    if best is None:
        raise BenchError(f"no eye found in {wave.name}: {failures[0]}")
    return best["eye_amplitude_mv"] / 1000


# LOOP AMPLIFIER, RECTIFIER FILTER AND LOOP CAPACITANCE

@dataclass
class Loop:
    ota_input: list
    ota_current: list
    loop_cap: float
    vctrl_range: tuple
    rect_tau: float


def loop_deck(env, vctrl):
    """The front end's cells wired as in rx_front, with the loop amplifier's rect input split off.

    The loop amplifier sees the rectifier's own ref and, on its rect input, ref plus
    a swept difference. The rectifier's rect output keeps its own node for the filter probe."""
    sweep = env.folder / "blocks_ota.dat"
    upward = env.folder / "blocks_range_up.dat"
    downward = env.folder / "blocks_range_down.dat"
    filter_wave = env.folder / "blocks_rect_filter.dat"
    body = f"""
{supply_lines()}
{bias_lines()}
{control_source("hold", 0)}
{control_source("cal_en", 0)}
{control_source("dac", 0)}
xpad pad_p pad_n vdd vss rx_pad
xterm pad_p pad_n vcm vdd vss termination
xctle pad_p pad_n vcm cal_en ctle_p ctle_n nb_ctle vdd vss ctle
xdac ctle_p ctle_n dac dac dac dac dac dac nb_ctle vdd vss offset_dac
xvga ctle_p ctle_n slc_p slc_n vctrl nb_vga vdd vss vga
xrect slc_p slc_n rect ref nb_rect vdd vss rectifier
xloop rect_in ref vctrl hold nb_loop vdd vss loop_amp
{held_slicer_lines()}
* WIRE LOADS AS IN RX_FRONT
Cw_pad_p pad_p vss 100f
Cw_pad_n pad_n vss 100f
Cw_vcm vcm vss 10f
Cw_ctle_p ctle_p vss 2f
Cw_ctle_n ctle_n vss 2f
Cw_slc_p slc_p vss 20f
Cw_slc_n slc_n vss 20f
Cw_rect rect vss 5f
Cw_rect_in rect_in vss 5f
Cw_ref ref vss 5f
Cw_vctrl vctrl vss 5f
Cw_nb_ctle nb_ctle vss 20f
Cw_nb_vga nb_vga vss 20f
Cw_nb_rect nb_rect vss 20f
Cw_nb_loop nb_loop vss 20f

* PROBES
Vtap rect_base ref 0
Vdifference rect_in rect_base dc 0
Vforce vctrl 0 dc {vctrl:.6f} ac 0
Iprobe 0 rect dc 0 ac 0
""" + benchlib.control_block([
        f"dc vdifference {-OTA_SPAN} {OTA_SPAN} {OTA_STEP}",
        "let ota_current = i(vforce)",
        f"wrdata {sweep.name} ota_current",
        f"alter vdifference dc = {-RANGE_DRIVE}",
        f"dc vforce 0 {env.vdd:.4f} 0.01",
        "let ota_current = i(vforce)",
        f"wrdata {upward.name} ota_current",
        f"alter vdifference dc = {RANGE_DRIVE}",
        f"dc vforce 0 {env.vdd:.4f} 0.01",
        "let ota_current = i(vforce)",
        f"wrdata {downward.name} ota_current",
        "alter vdifference dc = 0",
        "alter vforce ac = 1",
        "ac lin 1 1e6 1e6",
        "let loop_cap = -imag(i(vforce)) / (2 * pi * 1e6)",
        'echo "loop_cap $&loop_cap"',
        "alter vforce ac = 0",
        "alter iprobe ac = 1",
        "ac dec 40 1e4 1e10",
        "let filter = mag(v(rect)) / mag(v(rect)[0])",
        f"wrdata {filter_wave.name} filter",
        "rusage all",
    ])
    return benchlib.write_deck(env, "blocks_loop", body), sweep, upward, downward, filter_wave


def loop_measurements(env, vctrl):
    deck, sweep, upward, downward, filter_wave = loop_deck(env, vctrl)
    log = benchlib.run_ngspice(deck, outputs=[sweep, upward, downward, filter_wave])

    ota = benchlib.read_wave(sweep)
    ota_input = [float(value) for value in ota["v-sweep"]]
    ota_current = [float(value) for value in ota["ota_current"]]
    loop_cap = echoed(log, "loop_cap")[0][0]
    corner = measure("crossover", wave=filter_wave, signal="filter", level=1 / math.sqrt(2))["crossover_hz"]
    rect_tau = 1 / (2 * math.pi * corner)
    low = drive_limit(benchlib.read_wave(downward), -1, vctrl)
    high = drive_limit(benchlib.read_wave(upward), +1, vctrl)
    inform(f"loop: capacitance at vctrl {loop_cap * 1e12:.3f} pF, rectifier filter {rect_tau * 1e9:.1f} ns, "
           f"vctrl range {low * 1000:.0f} to {high * 1000:.0f} mV, "
           f"OTA current {min(ota_current) * 1e6:.2f} to {max(ota_current) * 1e6:.2f} uA")
    return Loop(ota_input=ota_input, ota_current=ota_current, loop_cap=loop_cap, vctrl_range=(low, high),
                rect_tau=rect_tau)


def drive_limit(sweep, direction, vctrl):
    """Farthest vctrl in the drive direction where the amplifier still gives a tenth of its current at vctrl.

    Past the ends of its range the output clamp drives back hard, so the largest
    current of the sweep is no reference."""
    levels = [float(value) for value in sweep["v-sweep"]]
    currents = [direction * float(value) for value in sweep["ota_current"]]
    start = min(range(len(levels)), key=lambda index: abs(levels[index] - vctrl))
    threshold = RANGE_FRACTION * currents[start]
    if threshold <= 0:
        raise BenchError("the loop amplifier does not drive vctrl in the expected direction")
    order = range(start, len(levels)) if direction > 0 else range(start, -1, -1)
    limit = start
    for index in order:
        if currents[index] < threshold:
            break
        limit = index
    following = limit + direction
    if 0 <= following < len(levels):
        fraction = (currents[limit] - threshold) / (currents[limit] - currents[following])
        return levels[limit] + fraction * (levels[following] - levels[limit])
    return levels[limit]


# VGA GAIN AND NOISE

def small_signal(env, vctrl):
    """VGA gain (slicer input over CTLE output) against vctrl, and the noise at the slicer input.

    The front end runs behind the channel and the transmitter's 2 x 50 ohm, with hold
    set and vctrl forced. KLU breaks .noise, so this deck keeps the default solver."""
    lines = []
    for level in VGA_POINTS:
        lines += [f"alter vforce dc = {level:.4f}",
                  f"ac lin 1 {VGA_FREQUENCY:.4e} {VGA_FREQUENCY:.4e}",
                  "let gain = db(mag((v(slc_p) - v(slc_n)) / (v(xfront.ctle_p) - v(xfront.ctle_n))))",
                  f'echo "vga_point {level:.4f} $&gain"']
    lines += [f"alter vforce dc = {vctrl:.6f}",
              "noise v(slc_p, slc_n) vpattern dec 20 1e5 2e10",
              'echo "noise_total $&onoise_total"',
              "rusage all"]
    body = f"""
{supply_lines()}
{bias_lines()}
{transmitter_lines(env, "blocks_small", [(0.0, 0.0)], ac=1)}
{front_lines()}
Vforce vctrl 0 {vctrl:.6f}
{held_slicer_lines()}
""" + benchlib.control_block(lines)
    deck = benchlib.write_deck(env, "blocks_small", body, includes=front_includes())
    log = benchlib.run_ngspice(deck)
    points = echoed(log, "vga_point")
    if len(points) != len(VGA_POINTS):
        raise BenchError(f"{deck.name} gave {len(points)} VGA points of {len(VGA_POINTS)}")
    noise = echoed(log, "noise_total")[0][0]
    gains = [point[1] for point in points]
    inform(f"VGA gain at {VGA_FREQUENCY / 1e6:.0f} MHz: {gains[0]:.2f} dB at {VGA_POINTS[0]} V to "
           f"{gains[-1]:.2f} dB at {VGA_POINTS[-1]} V; noise at the slicer input {noise * 1e3:.3f} mV rms")
    return [point[0] for point in points], gains, noise


# OFFSETS AND COMPRESSION

def dac_bit_lines(names):
    """Sign-magnitude DAC controls from the code on node dac_code, each through 1 kohm.

    Every operating point from scratch needed gmin stepping (63 of them took 76 s at
    ff_cold), so the codes are one DC sweep of dac_code, each point starting from the last."""
    magnitude = "(abs(v(dac_code)) + 0.5)"
    lines = ["Vcode dac_code 0 dc 0",
             f"B{names[0]} {names[0]}_source 0 v = {{vdd}} * u(-0.5 - v(dac_code))"]
    for name, bit in zip(names[1:], (4, 3, 2, 1, 0)):
        lines.append(f"B{name} {name}_source 0 v = {{vdd}} * (floor({magnitude} / {2 ** bit}) "
                     f"- 2 * floor({magnitude} / {2 ** (bit + 1)}))")
    lines += [f"R{name} {name}_source {name} 1k" for name in names]
    return "\n".join(lines)


def offsets_and_compression(env, vctrl, compression=True):
    """CTLE output offset for every DAC code with cal_en set, then the first stage's DC transfer
    unless compression is false.

    A floating DC source behind the transmitter's 2 x 50 ohm drives the pads. The
    channel's DC resistance is left out, since the transfer is read from the pad."""
    names = ("dac5", "dac4", "dac3", "dac2", "dac1", "dac0")
    codes = env.folder / "blocks_dac.dat"
    transfer = env.folder / "blocks_transfer.dat"
    lines = [f"alter vcal_en dc = {env.vdd:.4f}",
             "dc vcode -31 31 1",
             "let offset = v(xfront.ctle_p) - v(xfront.ctle_n)",
             f"wrdata {codes.name} offset"]
    if compression:
        lines += ["alter vcode dc = 0",
                  "alter vcal_en dc = 0",
                  "dc vinput -1.6 1.6 0.02",
                  "let pad = v(pad_p) - v(pad_n)",
                  "let stage1 = v(xfront.xctle.mid_p) - v(xfront.xctle.mid_n)",
                  f"wrdata {transfer.name} pad stage1"]
    lines.append("rusage all")
    body = f"""
{supply_lines()}
{bias_lines()}
Vinput input_p input_n dc 0
Rinput_p input_p pad_p 50
Rinput_n input_n pad_n 50
{control_source("hold", 1)}
{control_source("cal_en", 0)}
{dac_bit_lines(names)}
xfront pad_p pad_n nb_ctle nb_vga nb_rect nb_loop hold cal_en
+ dac5 dac4 dac3 dac2 dac1 dac0 vctrl slc_p slc_n vdd vss rx_front
Vforce vctrl 0 {vctrl:.6f}
{held_slicer_lines()}
""" + benchlib.control_block(lines)
    deck = benchlib.write_deck(env, "blocks_dc", body, includes=front_includes())
    benchlib.run_ngspice(deck, outputs=[codes, transfer] if compression else [codes])

    sweep = benchlib.read_wave(codes)
    if [round(float(code)) for code in sweep["v-sweep"]] != list(range(-31, 32)):
        raise BenchError(f"{deck.name} did not give every DAC code")
    points = [float(value) for value in sweep["offset"]]
    chain_offset = points[31]
    dac_offset = [point - chain_offset for point in points]
    inform(f"chain offset {chain_offset * 1000:.3f} mV, DAC {dac_offset[0] * 1000:.2f} to "
           f"{dac_offset[-1] * 1000:.2f} mV")
    if not compression:
        return chain_offset, dac_offset, None
    transfer_figures = measure("compression", wave=transfer, input="pad", output="stage1", db=1.0)
    inform(f"first stage 1 dB compression at {transfer_figures['compression_input_mvppd']:.0f} mVppd")
    return chain_offset, dac_offset, transfer_figures["compression_input_mvppd"]


# SLICER MEASUREMENTS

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
    width, length = (period / 2 - SLICER_CLOCK_EDGE, period) if period else (10e-9, 20e-9)
    return f"""
{supply_lines()}
Vone one_source 0 {{vdd}}
Rone one_source one 1k
Vzero zero_source 0 0
Rzero zero_source zero 1k
Vclock clock_source 0 pulse(0 {{vdd}} {SLICER_CLOCK_RISE - SLICER_CLOCK_EDGE / 2:.4e} {SLICER_CLOCK_EDGE:.3e} {SLICER_CLOCK_EDGE:.3e} {width:.4e} {length:.4e})
{"".join(units)}
"""


def bisection_lines(names, brackets, steps, stop):
    """A bisection of each slicer's DC input inside one ngspice run.

    Every step alters the half sources, runs a fresh transient from the operating
    point, where the slicers sit in reset, and reads the sign of v(latch_n) - v(latch_p)
    just before the reset would come. Shell variables carry the brackets across
    the plots that each transient makes."""
    read = SLICER_CLOCK_RISE + SLICER_DECISION_TIME
    lines = []
    for name, (low, high) in zip(names, brackets):
        lines += [f"set low_{name} = {low:.9g}", f"set high_{name} = {high:.9g}"]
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
        body = slicer_body(units) + benchlib.control_block(
            bisection_lines(names, [entry[2] for entry in group], SEARCH_STEPS, stop) + ["rusage all"])
        deck = benchlib.write_deck(env, f"blocks_slicer_{first // SLICER_GROUP}", body)
        log = benchlib.run_ngspice(deck)
        for row, (name, _, bracket, _) in zip(echoed(log, "bracket"), group):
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
    wave = env.folder / "blocks_slicer_clock.dat"
    body = slicer_body([slicer_unit("clocked", 0, common_mode)]) + benchlib.control_block([
        transient(SLICER_CLOCK_RISE + 200e-12, 5e-12),
        f"wrdata {wave.name} v(clock_clocked)",
    ])
    deck = benchlib.write_deck(env, "blocks_slicer_clock", body)
    benchlib.run_ngspice(deck, outputs=[wave])
    return measure("phase", wave=wave, signal="v(clock_clocked)", threshold=env.vdd / 2, edge="rise", period=1e-6,
                   start=0.0, stop=SLICER_CLOCK_RISE + 200e-12)["phase_ps"] * 1e-12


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
        wave = env.folder / f"blocks_sensitivity_{first // SLICER_GROUP}.dat"
        body = slicer_body(units, CLOCK_PERIOD) + benchlib.control_block(
            alters + [transient(stop, 5e-12), f"wrdata {wave.name} v(clock_{name}) " + " ".join(columns),
                      "rusage all"])
        deck = benchlib.write_deck(env, f"blocks_sensitivity_{first // SLICER_GROUP}", body)
        benchlib.run_ngspice(deck, outputs=[wave])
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


# CLOCK PHASE AGAINST CODE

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


def clock_lines():
    """I and Q from the bench clock source, Q a quarter period after I."""
    return f"""
xsource_i ck_i_p ck_i_n bench_clock freq={1 / CLOCK_PERIOD:.6e} delay=0
xsource_q ck_q_p ck_q_n bench_clock freq={1 / CLOCK_PERIOD:.6e} delay={CLOCK_PERIOD / 4:.6e}
"""


def clock_path_lines():
    """Bias and rx_clock with every load: slicers with their inputs at a small DC differential,
    divider, deserialisers, and the logic's inputs on the words."""
    trims = " ".join(f"{slicer}trim{bit}" for slicer in ("d0", "d1", "e0", "e1") for bit in (4, 3, 2, 1, 0))
    dwords = " ".join(f"dword{index}" for index in range(7, -1, -1))
    ewords = " ".join(f"eword{index}" for index in range(7, -1, -1))
    trim_sources = "\n".join(control_source(f"{slicer}trim{bit}", 0)
                             for slicer in ("d0", "d1", "e0", "e1") for bit in (4, 3, 2, 1, 0))
    logic_loads = "\n".join(f"Cin_{node} {node} 0 2f" for node in dwords.split() + ewords.split() + ["clk_div4"])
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
{trim_sources}
{logic_loads}

xclock ck_i_p ck_i_n ck_q_p ck_q_n nb_clkrx nb_pi slc_p slc_n div_rst
+ gray5 gray4 gray3 gray2 gray1 gray0
+ {trims}
+ {dwords}
+ {ewords}
+ clk_div4 vdd vss rx_clock
"""


def wrapped(time, period):
    return (time + period / 2) % period - period / 2


QUARTER_ORDER = ("d0", "e0", "d1", "e1")
QUARTER_CODES = PI_CODES // 4


def clock_phases_all(env):
    """Phases of the four slicer clocks for codes 0 to 63 after the bench clock I crossing,
    read from the pi bench's sweep of every code (pi.phase_table), which the lane, blocks
    and pi runs of a corner share. Returns (reference, phases, figures): the quarter turn
    (ck90 at code c against ck0 at code c + 16, and so on round the clocks) and the spread
    of the codes that two segments read, both in ps, are only printed."""
    import pi

    value, _ = pi.phase_table(env)
    phases = {slicer: value["phases"][CLOCK_NAMES[slicer]] for slicer in CLOCK_NAMES}
    symmetry = 0.0
    for position, slicer in enumerate(QUARTER_ORDER):
        following = QUARTER_ORDER[(position + 1) % 4]
        for code in range(PI_CODES - QUARTER_CODES):
            symmetry = max(symmetry, abs(wrapped(phases[slicer][code + QUARTER_CODES] - phases[following][code],
                                                 CLOCK_PERIOD)))
    for slicer in QUARTER_ORDER:
        inform(f"{CLOCK_NAMES[slicer]} phase after clock I (ps): "
               + " ".join(f"{phase * 1e12:.0f}" for phase in phases[slicer]))
    figures = dict(pi_symmetry_ps=symmetry * 1e12,
                   pi_repeat_spread_ps=value["figures"]["repeat_spread_ui"] * UI * 1e12)
    inform(f"a quarter turn of codes lies within {symmetry * 1e12:.1f} ps of the next clock")
    return value["reference"], phases, figures


# PARAMETER FILE

@dataclass
class Blocks:
    parameters: object
    front: FrontEnd
    reference: float  # s, bench clock I rising zero crossing modulo the clock period
    phases: dict  # slicer name -> 64 phases (s) after the bench clock I crossing
    compression_mvppd: float
    figures: dict = field(default_factory=dict)
    costs: dict = field(default_factory=dict)  # CPU s by part


def format_values(values):
    return " ".join(f"{value:.9g}" for value in values)


def write_parameters(env, entries):
    lines = [f"# block measurements at {env.corner}, on the netlists that the sign-off command wrote"]
    for name, values in entries:
        if isinstance(values, str):
            lines.append(f"{name} {values}")
            continue
        values = list(values) if isinstance(values, (list, tuple)) else [values]
        if not values or any(not math.isfinite(value) for value in values):
            raise BenchError(f"model parameter {name} has no finite value")
        lines.append(f"{name} {format_values(values)}")
    path = env.folder / "model_parameters.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def held_rect_points(env, settled, prefix, rect_tau):
    """(swing, rect - ref) of the gain-loop search's held runs, from their own waveforms."""
    import agc

    points = []
    for index, run in enumerate(settled.runs, start=1):
        wave = env.folder / f"{prefix}_{index}.dat"
        if not wave.is_file():
            raise BenchError(f"{wave.name} of the gain-loop search is missing")
        error = rectifier_target(wave, (agc.PREROLL, agc.STOP), rect_tau, "rectifier_error")
        points.append((run.swing_mvppd / 1000, error))
        inform(f"held run at vctrl {run.vctrl * 1000:.1f} mV: swing {run.swing_mvppd:.1f} mVppd, "
               f"rect - ref {error * 1000:.2f} mV")
    return points


def start_clock_phases(env):
    """The code sweep, which needs no other measurement, started in a thread of its own.

    It is the longest block measurement, so it runs beside the gain-loop search and the
    front-end runs; each ngspice run still has one thread. Returns the future of
    clock_phases_all and the CPU of its runs."""
    def sweep():
        result = clock_phases_all(env)
        return result, benchlib.thread_cpu_seconds()

    return benchlib.in_thread("clock", sweep)


def measure_all(env, vctrl, settled=None, prefix=None, informative=True, clock=None):
    """Every block figure that the link model takes, at vctrl, written to model_parameters.txt.

    With the gain-loop search's result and the prefix of its runs, the rectifier's
    curve is taken from those held runs; otherwise a held sweep of its own gives it.
    Without informative, the first stage's transfer, which feeds only the blocks bench's
    prints, is left out. clock is the code sweep already started by start_clock_phases;
    without it the sweep starts here, beside the other measurements."""
    if clock is None:
        clock = start_clock_phases(env)
    costs = {}

    def timed(name, function, *args):
        before = benchlib.thread_cpu_seconds()
        result = function(*args)
        costs[name] = benchlib.thread_cpu_seconds() - before
        return result

    # The small-signal and DC runs need vctrl alone, so they run beside the chain of
    # loop, front end and slicers, whose runs each take a figure of the one before.
    def small_and_dc():
        small = timed("small", small_signal, env, vctrl)
        dc = timed("dc", offsets_and_compression, env, vctrl, informative)
        return small, dc

    side = benchlib.in_thread("small_dc", small_and_dc)

    # The slicers need only the common mode of their inputs, which the search's held
    # runs give at the settled vctrl (within 0.1 mV of the front run's at ff_cold), so
    # with a search they run beside the front end too.
    slicers = None
    if settled is not None and settled.slicer_common_mode is not None:
        slicers = benchlib.in_thread("slicer", timed, "slicer", slicer_measurements, env, settled.slicer_common_mode)

    loop = timed("loop", loop_measurements, env, vctrl)
    front = timed("front", front_end, env, vctrl, loop.rect_tau)
    if settled is not None:
        rect_points = front.rect_points + held_rect_points(env, settled, prefix, loop.rect_tau)
    else:
        rect_points = front.rect_points + timed("rect", rectifier_sweep, env, vctrl, loop.rect_tau)
    rect_points.sort()
    if slicers is None:
        slicer = timed("slicer", slicer_measurements, env, front.common_mode)
    else:
        slicer = slicers.result()
        inform(f"slicer input common mode {settled.slicer_common_mode * 1000:.2f} mV from the search's held runs, "
               f"{front.common_mode * 1000:.2f} mV in the front run")
    (vga_vctrl, vga_gain, noise), (chain_offset, dac_offset, compression) = side.result()
    (reference, phases, clock_figures), costs["clock"] = clock.result()

    entries = [
        ("corner", env.corner),
        ("vdd", env.vdd), ("temp", env.temp),
        ("ui", UI), ("clock_period", CLOCK_PERIOD),
        ("tx_start", TX_START), ("tx_vppd", TX_VPPD), ("bench_flight", FLIGHT),
        ("pulse_vctrl", vctrl), ("pulse_step", PULSE_STEP), ("pulse_start", 0.0),
        ("pulse", front.pulse),
        ("vga_vctrl", vga_vctrl), ("vga_gain_db", vga_gain),
        ("rect_swing", [point[0] for point in rect_points]),
        ("rect_error", [point[1] for point in rect_points]),
        ("rect_tau", loop.rect_tau),
        ("ota_input", loop.ota_input), ("ota_current", loop.ota_current),
        ("loop_cap", loop.loop_cap), ("vctrl_range", loop.vctrl_range),
        ("chain_offset", chain_offset), ("dac_offset", dac_offset),
        # The four slicers are one cell with equal loads, so nominal devices give one offset.
        ("slicer_offset", [slicer.offset] * 4),
        ("trim_offset", slicer.trim_offset),
        ("aperture", slicer.aperture), ("sensitivity", slicer.sensitivity),
        ("noise_rms", noise),
    ]
    entries += [(f"phase_{name}", phases[name]) for name in ("d0", "e0", "d1", "e1")]
    path = write_parameters(env, entries)
    costs["all"] = sum(costs.values())
    inform("block measurement CPU (s): " + ", ".join(f"{name} {seconds:.0f}" for name, seconds in costs.items()))
    figures = dict(noise_rms_mv=noise * 1000, slicer_sensitivity_mv=slicer.sensitivity * 1000,
                   slicer_aperture_ps=slicer.aperture * 1e12, trim_step_mv=slicer.trim_offset[16] * 1000,
                   loop_cap_pf=loop.loop_cap * 1e12, rect_tau_ns=loop.rect_tau * 1e9,
                   front_eye_height_mv=front.eye_height * 1000, front_eye_amplitude_mv=front.eye_amplitude * 1000,
                   **clock_figures)
    return Blocks(parameters=path, front=front, reference=reference, phases=phases,
                  compression_mvppd=compression, figures=figures, costs=costs)


def corner_measurements(env, prefix):
    """The gain-loop search and every block measurement at the run's own corner, as
    (settled, Blocks, True when read from another run).

    The lane and blocks runs of a corner take the same ones from the same header and
    netlist, so whichever run asks first makes them and the other reads them, with the
    model parameter file, through benchlib.shared_result."""
    import agc

    def make(files):
        clock = start_clock_phases(env)
        settled, _ = agc.shared_search(env, prefix)
        inform(f"settled vctrl {settled.vctrl * 1000:.1f} mV, swing {settled.swing_mvppd:.1f} mVppd")
        found = measure_all(env, settled.vctrl, settled, prefix, clock=clock)
        shutil.copyfile(found.parameters, files / found.parameters.name)
        return dict(settled=asdict(settled), front=asdict(found.front), reference=found.reference,
                    phases=found.phases, compression_mvppd=found.compression_mvppd,
                    figures=found.figures, costs=found.costs)

    value, files, read = benchlib.shared_result("corner_measurements", benchlib.corner_key(env), make)
    parameters = env.folder / "model_parameters.txt"
    if read:
        shutil.copyfile(files / parameters.name, parameters)
        inform(f"{env.corner}: gain-loop search and block measurements read from another bench run "
               f"(settled vctrl {value['settled']['vctrl'] * 1000:.1f} mV, {value['costs']['all']:.0f} CPU s there)")
    found = Blocks(parameters=parameters, front=FrontEnd(**value["front"]), reference=value["reference"],
                   phases=value["phases"], compression_mvppd=value["compression_mvppd"],
                   figures=value["figures"], costs=value["costs"])
    return agc.settled_from_dict(value["settled"]), found, read


def measure_blocks(env, vctrl, settled=None, prefix=None):
    """Writes model_parameters.txt for the corner of env at vctrl and returns its path."""
    return measure_all(env, vctrl, settled, prefix).parameters


# LINK MODEL

def run_model(env, command, parameters, *options):
    if not MODEL_TOOL.is_file():
        raise BenchError(f"{MODEL_TOOL} is missing (make model)")
    argv = [str(MODEL_TOOL), command, "--parameters", str(parameters), *[str(option) for option in options]]
    returncode, stdout, stderr, spent = benchlib.run_process(argv, cwd=env.folder)
    inform(f"hibex-model {command}: {spent:.1f} s CPU")
    (env.folder / f"model_{command}.log").write_text(stdout + stderr)
    if returncode != 0:
        raise BenchError(f"hibex-model {command} failed: {stderr.strip()[-400:]}")
    figures = benchlib.parse_figures(stdout)
    if not figures:
        raise BenchError(f"hibex-model {command} printed no figures")
    return figures


def required(figures, name, command):
    if name not in figures:
        raise BenchError(f"hibex-model {command} printed no {name}")
    return figures[name]


# MODE

def run(env):
    settled, blocks, _ = corner_measurements(env, "blocks_agc_held")

    # A logic that never reaches READY is a result, not a crash: jtol then stresses the
    # link at the codes that the logic left, and the jitter row judges the estimate.
    train = run_model(env, "train", blocks.parameters)
    ready = required(train, "ready", "train")
    if ready != 1:
        inform(f"the model did not reach READY in training: cal_fail {train.get('cal_fail')}, "
               f"error code {train.get('error_code')}, state {train.get('state')}")
    jtol = run_model(env, "jtol", blocks.parameters)

    print_figure("jtol_log10_ber", required(jtol, "jtol_log10_ber", "jtol"))
    print_figure("jtol_bits", required(jtol, "bits", "jtol"))
    print_figure("agc_settling_us", required(train, "agc_settling_us", "train"))
    print_figure("model_ready", ready)
    print_figure("ctle1_compression_mvppd", blocks.compression_mvppd)
    print_figure("vctrl_settled_mv", settled.vctrl * 1000)
    print_figure("model_vctrl_mv", required(train, "vctrl_v", "train") * 1000)
    for name in ("pi_code", "dac_code", "training_us"):
        if name in train:
            print_figure(f"model_{name}", train[name])
    for name, value in blocks.figures.items():
        print_figure(name, value)

