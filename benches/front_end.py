import math
from dataclasses import dataclass, field

import benchlib
from benchlib import BenchError, PRBS7_BITS, UI, inform, measure
from decks import (DAC_BITS, FRONT_LOADS, PATTERN, TX_RISE, TX_START, TX_VPPD, Deck, bias_lines,
                   control_source, dac_sweep_lines, front_lines, slicer_load_lines, supply_lines, transient,
                   transmitter_lines)
from prbs7_pwl import bits_pwl_points, prbs7, pulse_pwl_points

# PULSE AND PRBS7 RUN
PULSE_STEP = UI / 64
PULSE_SPAN_UI = 32
PULSE_GAP_UI = 16
PRBS_START = TX_START + PULSE_GAP_UI * UI
PRBS_SETTLE_UI = 24
PRBS_RUN_BITS = PRBS7_BITS + PRBS_SETTLE_UI

# VGA, LOOP AMPLIFIER AND RANGE
VGA_FREQUENCY = 400e6
VGA_POINTS = [round(0.30 + 0.1 * index, 2) for index in range(13)]
OTA_SPAN = 0.3
OTA_STEP = 0.005
RANGE_DRIVE = 0.2
RANGE_FRACTION = 0.1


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
    deck = Deck(env, "blocks_front")
    body = f"""
{supply_lines()}
{bias_lines(FRONT_LOADS)}
{transmitter_lines(deck, points)}
{front_lines(vctrl, hold=1)}
{slicer_load_lines()}
.options method=gear klu
"""
    deck.write(body, [transient(stop),
                      "let slc_cm = (v(slc_p) + v(slc_n)) / 2",
                      "let rect_error = v(xfront.rect) - v(xfront.ref)",
                      "wrdata front.dat v(pad_p) v(pad_n) v(slc_p) v(slc_n) slc_cm rect_error"])
    deck.run(["front.dat"])
    wave = deck.file("front.dat")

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
                      eye_amplitude=eye["eye_amplitude_mv"] / 1000, common_mode=common_mode, figures=fit)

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
    deck = Deck(env, "blocks_loop")
    body = f"""
{supply_lines()}
{bias_lines(FRONT_LOADS)}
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
{slicer_load_lines()}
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
"""
    ranges = []
    for name, drive in (("range_up", -RANGE_DRIVE), ("range_down", RANGE_DRIVE)):
        ranges += [f"alter vdifference dc = {drive}",
                   f"dc vforce 0 {env.vdd:.4f} 0.01",
                   "let ota_current = i(vforce)",
                   f"wrdata {name}.dat ota_current"]
    return deck.write(body, [
        f"dc vdifference {-OTA_SPAN} {OTA_SPAN} {OTA_STEP}",
        "let ota_current = i(vforce)",
        "wrdata ota.dat ota_current",
        *ranges,
        "alter vdifference dc = 0",
        "alter vforce ac = 1",
        "ac lin 1 1e6 1e6",
        "let loop_cap = -imag(i(vforce)) / (2 * pi * 1e6)",
        'echo "loop_cap $&loop_cap"',
        "alter vforce ac = 0",
        "alter iprobe ac = 1",
        "ac dec 40 1e4 1e10",
        "let filter = mag(v(rect)) / mag(v(rect)[0])",
        "wrdata rect_filter.dat filter",
    ])


def loop_measurements(env, vctrl):
    deck = loop_deck(env, vctrl)
    log = deck.run(["ota.dat", "range_up.dat", "range_down.dat", "rect_filter.dat"])

    ota = benchlib.read_wave(deck.file("ota.dat"))
    ota_input = [float(value) for value in ota["v-sweep"]]
    ota_current = [float(value) for value in ota["ota_current"]]
    loop_cap = benchlib.echoed(log, "loop_cap")[0][0]
    corner = measure("crossover", wave=deck.file("rect_filter.dat"), signal="filter",
                     level=1 / math.sqrt(2))["crossover_hz"]
    rect_tau = 1 / (2 * math.pi * corner)
    low = drive_limit(benchlib.read_wave(deck.file("range_down.dat")), -1, vctrl)
    high = drive_limit(benchlib.read_wave(deck.file("range_up.dat")), +1, vctrl)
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
    control = []
    for level in VGA_POINTS:
        control += [f"alter vforce dc = {level:.4f}",
                    f"ac lin 1 {VGA_FREQUENCY:.4e} {VGA_FREQUENCY:.4e}",
                    "let gain = db(mag((v(slc_p) - v(slc_n)) / (v(xfront.ctle_p) - v(xfront.ctle_n))))",
                    f'echo "vga_point {level:.4f} $&gain"']
    control += [f"alter vforce dc = {vctrl:.6f}",
                f"noise v(slc_p, slc_n) {PATTERN} dec 20 1e5 2e10",
                'echo "noise_total $&onoise_total"']
    deck = Deck(env, "blocks_small")
    body = f"""
{supply_lines()}
{bias_lines(FRONT_LOADS)}
{transmitter_lines(deck, [(0.0, 0.0)], ac=1)}
{front_lines(vctrl, hold=1)}
{slicer_load_lines()}
"""
    log = deck.write(body, control).run()
    points = benchlib.echoed(log, "vga_point")
    if len(points) != len(VGA_POINTS):
        raise BenchError(f"{deck.name} gave {len(points)} VGA points of {len(VGA_POINTS)}")
    noise = benchlib.echoed(log, "noise_total")[0][0]
    gains = [point[1] for point in points]
    inform(f"VGA gain at {VGA_FREQUENCY / 1e6:.0f} MHz: {gains[0]:.2f} dB at {VGA_POINTS[0]} V to "
           f"{gains[-1]:.2f} dB at {VGA_POINTS[-1]} V; noise at the slicer input {noise * 1e3:.3f} mV rms")
    return [point[0] for point in points], gains, noise


# OFFSETS AND COMPRESSION

def offsets_and_compression(env, vctrl, compression=True):
    """CTLE output offset for every DAC code with cal_en set, then the first stage's DC transfer
    unless compression is false.

    A floating DC source behind the transmitter's 2 x 50 ohm drives the pads. The
    channel's DC resistance is left out, since the transfer is read from the pad."""
    control = [f"alter vcal_en dc = {env.vdd:.4f}",
               "dc vcode -31 31 1",
               "let offset = v(xfront.ctle_p) - v(xfront.ctle_n)",
               "wrdata dac.dat offset"]
    if compression:
        control += ["alter vcode dc = 0",
                    "alter vcal_en dc = 0",
                    "dc vinput -1.6 1.6 0.02",
                    "let pad = v(pad_p) - v(pad_n)",
                    "let stage1 = v(xfront.xctle.mid_p) - v(xfront.xctle.mid_n)",
                    "wrdata transfer.dat pad stage1"]
    body = f"""
{supply_lines()}
{bias_lines(FRONT_LOADS)}
Vinput input_p input_n dc 0
Rinput_p input_p pad_p 50
Rinput_n input_n pad_n 50
{dac_sweep_lines()}
{front_lines(vctrl, hold=1, dac=DAC_BITS)}
{slicer_load_lines()}
"""
    deck = Deck(env, "blocks_dc").write(body, control)
    deck.run(["dac.dat", "transfer.dat"] if compression else ["dac.dat"])

    sweep = benchlib.read_wave(deck.file("dac.dat"))
    if [round(float(code)) for code in sweep["v-sweep"]] != list(range(-31, 32)):
        raise BenchError(f"{deck.name} did not give every DAC code")
    points = [float(value) for value in sweep["offset"]]
    chain_offset = points[31]
    dac_offset = [point - chain_offset for point in points]
    inform(f"chain offset {chain_offset * 1000:.3f} mV, DAC {dac_offset[0] * 1000:.2f} to "
           f"{dac_offset[-1] * 1000:.2f} mV")
    if not compression:
        return chain_offset, dac_offset, None
    transfer = measure("compression", wave=deck.file("transfer.dat"), input="pad", output="stage1", db=1.0)
    inform(f"first stage 1 dB compression at {transfer['compression_input_mvppd']:.0f} mVppd")
    return chain_offset, dac_offset, transfer["compression_input_mvppd"]
