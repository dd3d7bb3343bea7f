import math
from dataclasses import dataclass, field

import benchlib
from benchlib import BenchError, PRBS7_BITS, UI, inform, measure
from decks import (DAC_BITS, FRONT_LOADS, PATTERN, TX_RISE, TX_START, TX_VPPD, Deck, bias_lines,
                   control_source, dac_sweep_lines, front_lines, slicer_load_lines, supply_lines, transient,
                   transmitter_lines)
from prbs7_pwl import bits_pwl_points, prbs7

# PRBS7 RUN
PULSE_STEP = UI / 64
PULSE_SPAN_UI = 32
PRBS_SETTLE_UI = 24  # ahead of the first window
STEP_UI = 8  # between windows, where vctrl steps to the next level
TAIL_UI = 6  # beyond the last window, for the flight to the slicer input
DELAY_UI = 4  # a ceiling on the transmitter to slicer-input delay, which places the steps
STEP_EDGE = 1e-9


# VGA, LOOP AMPLIFIER AND RANGE
VGA_FREQUENCY = 400e6
VGA_POINTS = [round(0.30 + 0.1 * index, 2) for index in range(13)]
OTA_SPAN = 0.3
OTA_STEP = 0.005
RANGE_DRIVE = 0.2
RANGE_FRACTION = 0.1

# FIRST-STAGE TRANSFER
# +-1.7 V open circuit behind 2 x 50 ohm and the channel's 0.3 dB at DC puts about +-0.8 V
# on the pads, past the 1 dB point at every corner.
TRANSFER_SPAN = 1.7
TRANSFER_STEP = 0.02


# FRONT END: PULSE AND PRBS7

@dataclass
class FrontEnd:
    vctrl: float
    pad_delay: float  # s, transmitter bit start to the peak of the pad's fitted pulse
    slicer_delay: float  # s, transmitter bit start to the peak of the slicer input's fitted pulse
    centre_delay: float  # s, transmitter bit start to the PRBS7 eye centre at the slicer input
    pulse: list  # V at PULSE_STEP from the transmitter bit start
    eye_height: float
    eye_amplitude: float
    common_mode: float
    rect_point: tuple  # (swing Vppd, rect - ref V)
    quiet_point: tuple  # (0, rect - ref V) before the first bit
    figures: dict = field(default_factory=dict)


def run_bits(levels):
    return PRBS_SETTLE_UI + len(levels) * PRBS7_BITS + (len(levels) - 1) * STEP_UI


def window_bit(index):
    """First bit of a level's window, counted from the transmitter's first bit."""
    return PRBS_SETTLE_UI + index * (PRBS7_BITS + STEP_UI)


def front_end(env, levels, rect_tau, name="blocks_front"):
    """PRBS7 from the transmitter, pad to slicer input, with vctrl forced at each of levels
    in turn for one PRBS7 period, as a FrontEnd a level.

    vctrl steps between windows, and a step reaches the slicer input at once, since the
    VGA is the last stage: every bit passes it at the gain of the moment. A window's
    pulse is fitted by least squares (hibex-measure pulse-fit) from its step on, against
    every bit from the first on, since the transmitter is at rest before it."""
    bits = prbs7(run_bits(levels) + TAIL_UI)
    points = bits_pwl_points(bits, UI, TX_START, TX_VPPD, TX_RISE)
    steps = [TX_START + (window_bit(index) + DELAY_UI - STEP_UI / 2) * UI for index in range(1, len(levels))]
    force = [(0.0, levels[0])]
    for time, before, after in zip(steps, levels, levels[1:]):
        force += [(time, before), (time + STEP_EDGE, after)]
    stop = TX_START + (run_bits(levels) + TAIL_UI) * UI
    deck = Deck(env, name)
    body = f"""
{supply_lines()}
{bias_lines(FRONT_LOADS)}
{transmitter_lines(deck, points)}
{front_lines(force if len(levels) > 1 else levels[0], hold=1)}
{slicer_load_lines()}
.options method=gear klu
"""
    deck.write(body, [transient(stop),
                      "let slc_cm = (v(slc_p) + v(slc_n)) / 2",
                      "let rect_error = v(xfront.rect) - v(xfront.ref)",
                      "wrdata front.dat v(pad_p) v(pad_n) v(slc_p) v(slc_n) slc_cm rect_error"])
    deck.run(["front.dat"])
    wave = deck.file("front.dat")

    # No signal reaches the rectifier before the first bit, so that stretch gives its zero-swing error.
    quiet = (0.0, measure("mean", wave=wave, pos="rect_error", start=0.2e-9, stop=TX_START)["mean_mv"] / 1000)
    symbols = "".join(str(bit) for bit in bits)
    results = []
    for index, vctrl in enumerate(levels):
        first = window_bit(index)
        fit_start = TX_START if index == 0 else steps[index - 1] + STEP_EDGE + UI
        fitted = dict(wave=wave, bits=symbols, ui=UI, first=TX_START, step=PULSE_STEP, span=PULSE_SPAN_UI,
                      start=fit_start, stop=TX_START + (first + PRBS7_BITS) * UI)
        pulse_file = deck.file(f"pulse_{index}.txt")
        pad = measure("pulse-fit", pos="v(pad_p)", neg="v(pad_n)", out=deck.file(f"pad_pulse_{index}.txt"), **fitted)
        fit = measure("pulse-fit", pos="v(slc_p)", neg="v(slc_n)", out=pulse_file, **fitted)
        pulse = [float(line) for line in pulse_file.read_text().split()]
        pad_delay = pad["peak_time_ps"] * 1e-12
        slicer_delay = fit["peak_time_ps"] * 1e-12
        if slicer_delay > DELAY_UI * UI:
            raise BenchError(f"{deck.name}: the slicer input's pulse peaks {slicer_delay * 1e12:.0f} ps after its bit, "
                             f"past the {DELAY_UI} UI that place the steps")

        window = (TX_START + first * UI + slicer_delay, TX_START + (first + PRBS7_BITS) * UI + slicer_delay)
        eye = measure("eye", wave=wave, pos="v(slc_p)", neg="v(slc_n)", ui=UI, instant=window[0],
                      start=window[0], stop=window[1])
        centre_delay = slicer_delay - eye["eye_centre_ps"] * 1e-12
        common_mode = measure("mean", wave=wave, pos="slc_cm", start=window[0], stop=window[1])["mean_mv"] / 1000
        eye_amplitude = eye["eye_amplitude_mv"] / 1000
        error = rectifier_target(wave, window, rect_tau)
        inform(f"{name} at vctrl {vctrl * 1000:.1f} mV: fitted pulse peaks {pad['peak_mv']:.1f} mV at the pads at "
               f"{pad_delay * 1e12:.1f} ps and {fit['peak_mv']:.1f} mV at the slicer input at "
               f"{slicer_delay * 1e12:.1f} ps, fit residual {pad['residual_mv']:.2f} and {fit['residual_mv']:.2f} mV rms; "
               f"eye centre at {centre_delay * 1e12:.1f} ps, eye height {eye['eye_height_mv']:.1f} mV, amplitude "
               f"{eye['eye_amplitude_mv']:.1f} mV, rect - ref {error * 1000:.2f} mV")
        results.append(FrontEnd(vctrl=vctrl, pad_delay=pad_delay, slicer_delay=slicer_delay,
                                centre_delay=centre_delay, pulse=pulse, eye_height=eye["eye_height_mv"] / 1000,
                                eye_amplitude=eye_amplitude, common_mode=common_mode,
                                rect_point=(eye_amplitude, error), quiet_point=quiet, figures=fit))
    return results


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
    vctrl_range: tuple  # at the deck's vctrl
    rect_tau: float
    range_sweeps: tuple  # the DC sweeps of vctrl driven down and up

    def range_at(self, vctrl):
        return drive_limit(self.range_sweeps[0], -1, vctrl), drive_limit(self.range_sweeps[1], +1, vctrl)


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
    sweeps = benchlib.read_wave(deck.file("range_down.dat")), benchlib.read_wave(deck.file("range_up.dat"))
    low, high = drive_limit(sweeps[0], -1, vctrl), drive_limit(sweeps[1], +1, vctrl)
    inform(f"loop: capacitance at vctrl {loop_cap * 1e12:.3f} pF, rectifier filter {rect_tau * 1e9:.1f} ns, "
           f"vctrl range {low * 1000:.0f} to {high * 1000:.0f} mV, "
           f"OTA current {min(ota_current) * 1e6:.2f} to {max(ota_current) * 1e6:.2f} uA")
    return Loop(ota_input=ota_input, ota_current=ota_current, loop_cap=loop_cap, vctrl_range=(low, high),
                rect_tau=rect_tau, range_sweeps=sweeps)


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


# VGA GAIN, NOISE, OFFSETS AND COMPRESSION

def small_signal_deck(env, name, vctrl, control):
    """The front end behind the channel and the transmitter's 2 x 50 ohm, with hold set,
    vctrl forced and the DAC's controls from a code source (decks.dac_sweep_lines). KLU
    breaks .noise, so this deck keeps the default solver."""
    deck = Deck(env, name)
    body = f"""
{supply_lines()}
{bias_lines(FRONT_LOADS)}
{transmitter_lines(deck, [(0.0, 0.0)], ac=1)}
{dac_sweep_lines()}
{front_lines(vctrl, hold=1, dac=DAC_BITS)}
{slicer_load_lines()}
"""
    return deck.write(body, control)


def noise_lines(vctrl):
    return [f"alter vforce dc = {vctrl:.6f}",
            f"noise v(slc_p, slc_n) {PATTERN} dec 20 1e5 2e10",
            'echo "noise_total $&onoise_total"']


def small_signal(env, levels, compression=True):
    """VGA gain (slicer input over CTLE output) against vctrl and the noise at the slicer
    input at each of levels, as {vctrl: V rms}; the CTLE output offset for every DAC code
    with cal_en set; and the first stage's DC transfer unless compression is false. One
    deck, since each netlist expansion of the front end costs about 10 CPU seconds.

    The transfer is read against the pads, so the channel's DC resistance between the
    swept pattern source and the pads does not enter it."""
    control = []
    for level in VGA_POINTS:
        control += [f"alter vforce dc = {level:.4f}",
                    f"ac lin 1 {VGA_FREQUENCY:.4e} {VGA_FREQUENCY:.4e}",
                    "let gain = db(mag((v(slc_p) - v(slc_n)) / (v(xfront.ctle_p) - v(xfront.ctle_n))))",
                    f'echo "vga_point {level:.4f} $&gain"']
    for level in levels:
        control += noise_lines(level)
    control += [f"alter vforce dc = {levels[0]:.6f}",
                f"alter vcal_en dc = {env.vdd:.4f}",
                "dc vcode -31 31 1",
                "let offset = v(xfront.ctle_p) - v(xfront.ctle_n)",
                "wrdata dac.dat offset"]
    if compression:
        control += ["alter vcode dc = 0",
                    "alter vcal_en dc = 0",
                    f"dc {PATTERN} {-TRANSFER_SPAN} {TRANSFER_SPAN} {TRANSFER_STEP}",
                    "let pad = v(pad_p) - v(pad_n)",
                    "let stage1 = v(xfront.xctle.mid_p) - v(xfront.xctle.mid_n)",
                    "wrdata transfer.dat pad stage1"]
    deck = small_signal_deck(env, "blocks_small", levels[0], control)
    log = deck.run(["dac.dat", "transfer.dat"] if compression else ["dac.dat"])

    points = benchlib.echoed(log, "vga_point")
    if len(points) != len(VGA_POINTS):
        raise BenchError(f"{deck.name} gave {len(points)} VGA points of {len(VGA_POINTS)}")
    noise = dict(zip(levels, [row[0] for row in benchlib.echoed(log, "noise_total")]))
    if len(noise) != len(levels):
        raise BenchError(f"{deck.name} gave {len(noise)} noise figures for {len(levels)} levels")
    gains = [point[1] for point in points]
    inform(f"VGA gain at {VGA_FREQUENCY / 1e6:.0f} MHz: {gains[0]:.2f} dB at {VGA_POINTS[0]} V to "
           f"{gains[-1]:.2f} dB at {VGA_POINTS[-1]} V; noise at the slicer input "
           + ", ".join(f"{value * 1e3:.3f} mV rms at vctrl {level * 1000:.1f} mV" for level, value in noise.items()))

    sweep = benchlib.read_wave(deck.file("dac.dat"))
    if [round(float(code)) for code in sweep["v-sweep"]] != list(range(-31, 32)):
        raise BenchError(f"{deck.name} did not give every DAC code")
    offsets = [float(value) for value in sweep["offset"]]
    chain_offset = offsets[31]
    dac_offset = [offset - chain_offset for offset in offsets]
    inform(f"chain offset {chain_offset * 1000:.3f} mV, DAC {dac_offset[0] * 1000:.2f} to "
           f"{dac_offset[-1] * 1000:.2f} mV")
    transfer = None
    if compression:
        transfer = measure("compression", wave=deck.file("transfer.dat"), input="pad", output="stage1",
                           db=1.0)["compression_input_mvppd"]
        inform(f"first stage 1 dB compression at {transfer:.0f} mVppd")
    return ([point[0] for point in points], gains, noise), (chain_offset, dac_offset, transfer)


def noise_at(env, vctrl):
    """The noise at the slicer input alone, at another vctrl."""
    log = small_signal_deck(env, "blocks_noise", vctrl, noise_lines(vctrl)).run()
    noise = benchlib.echoed(log, "noise_total")[0][0]
    inform(f"noise at the slicer input {noise * 1e3:.3f} mV rms at vctrl {vctrl * 1000:.1f} mV")
    return noise
