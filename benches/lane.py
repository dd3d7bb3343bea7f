import math
from dataclasses import dataclass

import benchlib
import blocks
from benchlib import BenchError, PRBS7_BITS, UI, inform, measure, print_figure, required, run_model
from decks import (CLOCK_PERIOD, FLIGHT, PI_CODES, PI_STEP, SLICERS, TX_RISE, TX_START, TX_VPPD, WORDS, Deck,
                   clock_lines, control_pwl, control_source, dac_lines, gray_lines, logic_load_lines, supply_lines,
                   transient, transmitter_lines, trim_lines, trim_names)
from prbs7_pwl import bits_pwl_points, prbs7

# The model's channel carries the cable's whole 71 ns. The 70 ns beyond the
# bench's flight are a whole number of clock periods (56 at 1.6 Gb/s, 70 at
# 2 Gb/s), so the model's waveform is the lane's shifted by that much.
MODEL_FLIGHT = 71e-9
MODEL_SHIFT = MODEL_FLIGHT - FLIGHT

# rect starts at its settled value, dips while the slicer input is still silent and
# is back within 2 mV of balance about 12 ns after the data arrive, at tt and at
# ss_hot, far sooner than the small-signal RC that the blocks bench measures
# (rect_tau, 22.6 ns at tt). Hold is released then, at every corner.
HOLD_AFTER_ARRIVAL = 12e-9
WORD_LATENCY = 8e-9
COMPARED_WORDS = 16
WORD_PERIOD = 8 * UI
RELEASE_WINDOW = 4 * UI

# div_rst falls at a fixed time, as a power-on reset would, whatever phase the trained
# code gives ck0, and the divider synchronises it. ck0 runs by then at every corner (at
# ss_hot its first falling edge comes at 1.8 ns). The words are in order from the second
# clk_div4 edge after the synchroniser's four ck0 edges, so at most 15 ns after the fall.
RESET_RELEASE = 6e-9
SYNC_EDGES = 4
WORDS_IN_ORDER = SYNC_EDGES * CLOCK_PERIOD + 2 * WORD_PERIOD

AGC_PREFIX = "lane_agc_held"

# Time order of the deserialiser outputs on the slice's ports, earliest bit first.
DATA_COLUMNS = [f"v(dword{index})" for index in range(8)]
EDGE_COLUMNS = [f"v(eword{index})" for index in range(8)]


def slice_instance():
    return (f"xreference iref bench_reference\n"
            f"xslice pad_p pad_n ck_i_p ck_i_n ck_q_p ck_q_n iref div_rst hold cal_en\n"
            f"+ dac5 dac4 dac3 dac2 dac1 dac0\n"
            f"+ gray5 gray4 gray3 gray2 gray1 gray0\n+ {trim_names()}\n+ {' '.join(WORDS[0])}\n+ {' '.join(WORDS[1])}\n"
            f"+ clk_div4 vdd vss rx_slice")


# LANE RUN

@dataclass
class LoopStart:
    vctrl: float
    rect: float
    ref: float


@dataclass
class Codes:
    pi: int
    dac: int
    trims: dict
    vctrl: float  # the model's settled vctrl


def lane_deck(env, start, codes, timing, header=None):
    deck = Deck(env, "lane")
    tx_bits = int((timing["stop"] - TX_START - FLIGHT) / UI) + 16
    points = bits_pwl_points(prbs7(tx_bits), UI, TX_START, TX_VPPD, TX_RISE)
    # The pattern's nine breakpoints a transition cost a PWL source about a quarter of
    # the run's time points; the behavioural form moved the slicer input by 2 mV at most.
    body = f"""
{supply_lines()}
{transmitter_lines(deck, points, breakpoints=False)}
{clock_lines()}
{control_pwl("div_rst", [(0.0, 1), (timing["reset_release"], 0)])}
{control_pwl("hold", [(0.0, 1), (timing["hold_release"], 0)])}
{control_source("cal_en", 0)}
{gray_lines(codes.pi)}
{dac_lines(codes.dac)}
{trim_lines(codes.trims)}
{slice_instance()}
{logic_load_lines()}
.ic v(xslice.vctrl)={start.vctrl:.6f} v(xslice.xfront.rect)={start.rect:.6f} v(xslice.xfront.ref)={start.ref:.6f}

* A looser truncation tolerance takes a quarter off the run and moved the slicer
* input by under 1 mV and ck0's edges by under 2 ps over 40 ns at tt.
.options method=gear klu trtol=20
"""
    return deck.write(body, [
        transient(timing["stop"]),
        "let supply = i(vdd)",
        "wrdata lane.dat v(clk_div4) " + " ".join(DATA_COLUMNS + EDGE_COLUMNS)
        + " v(pad_p) v(pad_n) v(xslice.slc_p) v(xslice.slc_n) v(xslice.vctrl)"
        + " v(xslice.xfront.rect) v(xslice.xfront.ref) v(xslice.xclock.ck0) supply",
    ], header=header)


def lane_timing(front, reference, phase):
    pad_arrival = TX_START + front.pad_delay - UI / 2
    slicer_arrival = TX_START + front.slicer_delay - UI / 2
    hold_release = slicer_arrival + HOLD_AFTER_ARRIVAL
    compare_start = max(hold_release + WORD_LATENCY, RESET_RELEASE + WORDS_IN_ORDER)
    stop = compare_start + (COMPARED_WORDS + 0.5) * WORD_PERIOD

    reset_phase = (RESET_RELEASE - reference - phase) % CLOCK_PERIOD
    inform(f"div_rst falls {reset_phase * 1e12:.0f} ps after a ck0 rising edge")
    return dict(pad_arrival=pad_arrival, slicer_arrival=slicer_arrival, hold_release=hold_release,
                compare_start=compare_start, stop=stop, reset_release=RESET_RELEASE)


def loop_start(settled):
    """The gain loop's settled point from the held-run search at this corner."""
    start = LoopStart(vctrl=settled.vctrl, rect=settled.rect_settled, ref=settled.ref_start)
    inform(f"loop start: vctrl {start.vctrl * 1000:.1f} mV, rect {start.rect * 1000:.1f} mV, "
           f"ref {start.ref * 1000:.1f} mV")
    return start


# MODEL

def read_parameters(path):
    entries = {}
    for line in path.read_text().splitlines():
        words = line.split("#", 1)[0].split()
        if words:
            entries[words[0]] = words[1:]
    return entries


def scalar(entries, name):
    if name not in entries or len(entries[name]) != 1:
        raise BenchError(f"the model parameters hold no single {name}")
    return float(entries[name][0])


def values(entries, name):
    if name not in entries or not entries[name]:
        raise BenchError(f"the model parameters hold no {name}")
    return [float(value) for value in entries[name]]


def train(env, parameters):
    figures = run_model(env, "train", parameters)
    if required(figures, "ready", "train") != 1 or required(figures, "cal_fail", "train") != 0:
        raise BenchError(f"the model did not train: ready {figures.get('ready')}, cal_fail {figures.get('cal_fail')}, "
                         f"error code {figures.get('error_code')}")
    integers = {}
    for name in ("pi_code", "dac_code") + tuple(f"trim_{slicer}" for slicer in SLICERS):
        value = required(figures, name, "train")
        if value != round(value):
            raise BenchError(f"hibex-model train printed {name} = {value}, not a whole code")
        integers[name] = int(round(value))
    if not 0 <= integers["pi_code"] < PI_CODES or abs(integers["dac_code"]) > 31 \
            or any(abs(integers[f"trim_{slicer}"]) > 15 for slicer in SLICERS):
        raise BenchError(f"hibex-model train gave codes out of range: {integers}")
    codes = Codes(pi=integers["pi_code"], dac=integers["dac_code"],
                  trims={slicer: integers[f"trim_{slicer}"] for slicer in SLICERS},
                  vctrl=required(figures, "vctrl_v", "train"))
    inform(f"trained: PI code {codes.pi}, DAC {codes.dac}, trims "
           + " ".join(f"{slicer} {trim}" for slicer, trim in codes.trims.items())
           + f", vctrl {codes.vctrl * 1000:.1f} mV, training {figures.get('training_us', float('nan')):.1f} us")
    return codes


def model_eye(env, parameters, codes, start, stop):
    """The model's slicer input and ck0 over the lane's window, in the lane's time.

    The waveform starts a UI early, since a window that opens on its first sample
    can fall outside it by the rounding of the printed times."""
    wave = env.folder / "model_eye.dat"
    trims = ",".join(str(codes.trims[slicer]) for slicer in SLICERS)
    run_model(env, "eye", parameters, "--pi-code", codes.pi, "--dac", codes.dac, "--trims", trims,
                     "--vctrl", f"{codes.vctrl:.6f}", "--start", f"{start - UI + MODEL_SHIFT:.6e}",
                     "--stop", f"{stop + UI + MODEL_SHIFT:.6e}", "--wave", wave.name)
    if not wave.is_file():
        raise BenchError("hibex-model eye wrote no waveform")
    return wave


def gain_db(entries, vctrl):
    points = values(entries, "vga_vctrl")
    gains = values(entries, "vga_gain_db")
    if vctrl <= points[0]:
        return gains[0]
    for index in range(1, len(points)):
        if vctrl <= points[index]:
            fraction = (vctrl - points[index - 1]) / (points[index] - points[index - 1])
            return gains[index - 1] + fraction * (gains[index] - gains[index - 1])
    return gains[-1]


def pulse_eye(entries, instant, vctrl):
    """Worst-case eye height from the model's pulse at instant (lane time) and vctrl.

    Every cursor but the largest is taken at its worst sign (peak distortion)."""
    pulse = values(entries, "pulse")
    step = scalar(entries, "pulse_step")
    first = scalar(entries, "pulse_start")
    phase = (instant - TX_START - first) % UI
    cursors = []
    time = phase
    while time <= (len(pulse) - 1) * step:
        position = time / step
        index = min(int(position), len(pulse) - 2)
        fraction = position - index
        cursors.append(pulse[index] + fraction * (pulse[index + 1] - pulse[index]))
        time += UI
    main = max(cursors)
    scale = 10 ** ((gain_db(entries, vctrl) - gain_db(entries, scalar(entries, "pulse_vctrl"))) / 20)
    return 2 * scale * (main - (sum(abs(cursor) for cursor in cursors) - main))


def error_pct(model, lane):
    if lane <= 0:
        raise BenchError(f"the lane's figure {lane} leaves no relative error")
    return abs(model - lane) / lane * 100


# EYE AND MARGIN

def eye_and_margin(wave, pos, neg, clock, threshold, aperture, window):
    """Eye at the sampling instant and one PI step either side, and the sampling margin.

    The sampling instant is ck0's mean rising crossing over the window plus the
    slicer's aperture, read the same way in the lane's and the model's waveforms."""
    phase = measure("phase", wave=wave, signal=clock, threshold=threshold, edge="rise", period=CLOCK_PERIOD,
                    **window)["phase_ps"] * 1e-12 + aperture
    instant = phase + math.ceil((window["start"] - phase) / CLOCK_PERIOD) * CLOCK_PERIOD
    slicer_input = dict(wave=wave, pos=pos, neg=neg, ui=UI, instant=instant, **window)
    eye = measure("eye", offsets=[-PI_STEP / UI, PI_STEP / UI], **slicer_input)
    margin = measure("margin", **slicer_input)
    heights = [eye["eye_height_mv"], eye["eye_height_mv_at_0"], eye["eye_height_mv_at_1"]]
    return instant, eye, heights, margin["sampling_margin_ps"]


# MODE

def part_cpu(costs, name, since):
    """CPU of the runs that this thread made since the last mark; the clock sweep's
    thread is counted apart."""
    now = benchlib.thread_cpu_seconds()
    costs[name] = now - since
    inform(f"CPU {name}: {now - since:.1f} s")
    return now


def run(env, sample=None):
    """The lane at the corner. sample, a hook for a mismatch sample (lane_mismatch.py),
    gives the model its parameters and the lane deck its header, sees the trained codes
    and reads what it needs once the lane has run."""
    shift_periods = MODEL_SHIFT / CLOCK_PERIOD
    if abs(shift_periods - round(shift_periods)) > 1e-6:
        raise BenchError(f"the model's extra flight is {shift_periods:.3f} clock periods at "
                         f"{benchlib.BIT_RATE:g} b/s, not a whole number, so its codes are not the lane's")
    costs = {}
    settled, found = blocks.corner_measurements(env, AGC_PREFIX, informative=False)
    start = loop_start(settled)
    entries = read_parameters(found.parameters)
    aperture = scalar(entries, "aperture")
    # The clock sweep, the small-signal and DC runs and the slicers ran in threads of
    # their own, so this part's CPU is the sum over every thread.
    mark = benchlib.thread_cpu_seconds()
    costs["search and block measurements"] = benchlib.total_cpu_seconds()
    inform(f"CPU search and block measurements: {costs['search and block measurements']:.1f} s "
           f"(sweep {found.costs['clock']:.0f})")

    parameters = found.parameters
    if sample is not None:
        parameters = sample.parameters(env, start, found)
        mark = part_cpu(costs, "sample's offsets", mark)
    codes = train(env, parameters)
    if sample is not None:
        sample.trained(codes)
    mark = part_cpu(costs, "training", mark)

    phase = found.sweep.phases["d0"][codes.pi]
    timing = lane_timing(found.front, found.sweep.reference, phase)
    inform("lane timing (ns): " + ", ".join(f"{key} {value * 1e9:.2f}" for key, value in timing.items()))
    deck = lane_deck(env, start, codes, timing, None if sample is None else sample.header)
    deck.run(["lane.dat"])
    wave = deck.file("lane.dat")
    mark = part_cpu(costs, "lane run", mark)

    release = timing["hold_release"]
    window = dict(start=release, stop=timing["stop"] - UI)
    bits = measure("prbs", wave=wave, clock="v(clk_div4)", edge="rise", threshold=env.vdd / 2, delay=0.0,
                   start=timing["compare_start"], data=DATA_COLUMNS, edges=EDGE_COLUMNS, min_bits=PRBS7_BITS)
    instant, eye, heights, margin = eye_and_margin(wave, "v(xslice.slc_p)", "v(xslice.slc_n)",
                                                   "v(xslice.xclock.ck0)", env.vdd / 2, aperture, window)

    model_wave = model_eye(env, parameters, codes, window["start"], window["stop"])
    model_window = dict(start=window["start"] + MODEL_SHIFT, stop=window["stop"] + MODEL_SHIFT)
    model_instant, model, model_heights, model_margin = eye_and_margin(model_wave, "v(slc)", None, "v(ck0)",
                                                                       env.vdd / 2, aperture, model_window)
    worst_case = pulse_eye(entries, model_instant - MODEL_SHIFT, codes.vctrl) * 1000
    mark = part_cpu(costs, "model eye", mark)

    energy = measure("energy", wave=wave, current="supply", vdd=env.vdd, ui=UI, **window)
    pad = measure("mean", wave=wave, pos="v(pad_p)", neg="v(pad_n)", start=timing["pad_arrival"],
                  stop=timing["pad_arrival"] + PRBS7_BITS * UI)

    # The hold switch's 100 ps edge lies inside the first UI after release.
    def vctrl_mean(first, last):
        return measure("mean", wave=wave, pos="v(xslice.vctrl)", start=first, stop=last)["mean_mv"]

    before_release = vctrl_mean(release - RELEASE_WINDOW, release)
    after_release = vctrl_mean(release + UI, release + UI + RELEASE_WINDOW)
    settle_window = 8 * UI
    vctrl_first = vctrl_mean(window["start"], window["start"] + settle_window)
    vctrl_last = vctrl_mean(window["stop"] - settle_window, window["stop"])
    rect_error = measure("mean", wave=wave, pos="v(xslice.xfront.rect)", neg="v(xslice.xfront.ref)",
                         start=release - RELEASE_WINDOW, stop=release)["mean_mv"]
    inform(f"lane: eye amplitude {eye['eye_amplitude_mv']:.1f} mV, {int(eye['samples'])} samples, "
           f"prbs phase {int(bits['prbs_phase'])}, {int(bits['edges_compared'])} edges compared, "
           f"rect - ref {rect_error:.2f} mV before release, vctrl {start.vctrl * 1000:.1f} mV at start")
    inform(f"model: eye heights {' '.join(f'{height:.1f}' for height in model_heights)} mV, "
           f"amplitude {model['eye_amplitude_mv']:.1f} mV, margin {model_margin:.1f} ps, "
           f"eye centre {model['eye_centre_ps']:.1f} ps, sampling instant "
           f"{(model_instant - MODEL_SHIFT - instant) * 1e12:+.1f} ps from the lane's, vctrl {codes.vctrl * 1000:.1f} mV")
    inform("CPU by part (s): " + ", ".join(f"{name} {seconds:.0f}" for name, seconds in costs.items()))

    print_figure("pi_code", codes.pi)
    print_figure("dac_code", codes.dac)
    for slicer, trim in codes.trims.items():
        print_figure(f"{slicer}_trim_code", trim)
    print_figure("bit_errors", bits["bit_errors"])
    print_figure("bits_compared", bits["bits_compared"])
    print_figure("edge_errors", bits["edge_errors"])
    for height in heights:
        print_figure("eye_height_mv", height)
    print_figure("energy_pj_per_bit", energy["energy_pj_per_bit"])
    print_figure("pad_mean_mv", pad["mean_mv"])
    print_figure("vctrl_release_step_mv", after_release - before_release)
    print_figure("vctrl_drift_mv", vctrl_last - vctrl_first)
    print_figure("sampling_offset_ps", eye["eye_centre_ps"])
    print_figure("sampling_margin_ps", margin)
    print_figure("model_sampling_offset_ps", model["eye_centre_ps"])
    print_figure("model_sampling_margin_ps", model_margin)
    for height in model_heights:
        print_figure("model_eye_height_mv", height)
    print_figure("model_pulse_eye_mv", worst_case)
    print_figure("eye_height_error_pct", max(error_pct(model_height, height)
                                             for model_height, height in zip(model_heights, heights)))
    print_figure("sampling_margin_error_pct", error_pct(model_margin, margin))
    if sample is not None:
        sample.after(env, codes, wave, bits)
    inform(f"CPU whole lane: {benchlib.cpu_seconds():.0f} s")
