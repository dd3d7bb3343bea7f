import math
from dataclasses import dataclass, field

import agc
import benchlib
import clock_sweep
import front_end
import slicers
from benchlib import BenchError, UI, inform, print_figure, required, run_model
from decks import CLOCK_PERIOD, FLIGHT, TX_START, TX_VPPD


@dataclass
class Blocks:
    parameters: object
    front: front_end.FrontEnd
    sweep: clock_sweep.Sweep
    compression_mvppd: float
    figures: dict = field(default_factory=dict)
    costs: dict = field(default_factory=dict)  # CPU s by part


# PARAMETER FILE

def write_parameters(env, entries):
    lines = [f"# block measurements at {env.corner}, on the netlists that the sign-off command wrote"]
    for name, values in entries:
        if isinstance(values, str):
            lines.append(f"{name} {values}")
            continue
        values = list(values) if isinstance(values, (list, tuple)) else [values]
        if not values or any(not math.isfinite(value) for value in values):
            raise BenchError(f"model parameter {name} has no finite value")
        lines.append(f"{name} " + " ".join(f"{value:.9g}" for value in values))
    path = env.folder / "model_parameters.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def held_rect_points(settled, rect_tau):
    """(swing, rect - ref) of the gain-loop search's held runs, from their own waveforms."""
    points = []
    for run in settled.runs:
        error = front_end.rectifier_target(run.wave, (agc.PREROLL, agc.STOP), rect_tau, "rectifier_error")
        points.append((run.swing_mvppd / 1000, error))
        inform(f"held run at vctrl {run.vctrl * 1000:.1f} mV: swing {run.swing_mvppd:.1f} mVppd, "
               f"rect - ref {error * 1000:.2f} mV")
    return points


def measure_all(env, settled, clock, informative=True):
    """Every block figure that the link model takes, at the settled vctrl of the gain-loop
    search, written to model_parameters.txt.

    clock is the code sweep, already started in a thread of its own. Without informative,
    the first stage's transfer, which feeds only the blocks bench's prints, is left out."""
    vctrl = settled.vctrl
    costs = {}

    def timed(name, function, *args):
        before = benchlib.thread_cpu_seconds()
        result = function(*args)
        costs[name] = benchlib.thread_cpu_seconds() - before
        return result

    # The small-signal and DC runs need vctrl alone and the slicers only the common mode
    # of their inputs, which the search's held runs give at the settled vctrl, so both
    # run beside the chain of loop and front end, whose runs each take a figure of the one before.
    def small_and_dc():
        small = timed("small", front_end.small_signal, env, vctrl)
        dc = timed("dc", front_end.offsets_and_compression, env, vctrl, informative)
        return small, dc

    side = benchlib.in_thread("small_dc", small_and_dc)
    slicer_path = benchlib.in_thread("slicer", timed, "slicer", slicers.slicer_measurements, env,
                                     settled.slicer_common_mode)

    loop = timed("loop", front_end.loop_measurements, env, vctrl)
    front = timed("front", front_end.front_end, env, vctrl, loop.rect_tau)
    rect_points = sorted(front.rect_points + held_rect_points(settled, loop.rect_tau))
    slicer = slicer_path.result()
    inform(f"slicer input common mode {settled.slicer_common_mode * 1000:.2f} mV from the search's held runs, "
           f"{front.common_mode * 1000:.2f} mV in the front run")
    (vga_vctrl, vga_gain, noise), (chain_offset, dac_offset, compression) = side.result()
    sweep, costs["clock"] = clock.result()

    entries = [
        ("corner", env.corner),
        ("vdd", env.vdd), ("temp", env.temp),
        ("ui", UI), ("clock_period", CLOCK_PERIOD),
        ("tx_start", TX_START), ("tx_vppd", TX_VPPD), ("bench_flight", FLIGHT),
        ("pulse_vctrl", vctrl), ("pulse_step", front_end.PULSE_STEP), ("pulse_start", 0.0),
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
    entries += [(f"phase_{name}", sweep.phases[name]) for name in ("d0", "e0", "d1", "e1")]
    path = write_parameters(env, entries)
    costs["all"] = sum(costs.values())
    inform("block measurement CPU (s): " + ", ".join(f"{name} {seconds:.0f}" for name, seconds in costs.items()))
    figures = dict(noise_rms_mv=noise * 1000, slicer_sensitivity_mv=slicer.sensitivity * 1000,
                   slicer_aperture_ps=slicer.aperture * 1e12, trim_step_mv=slicer.trim_offset[16] * 1000,
                   loop_cap_pf=loop.loop_cap * 1e12, rect_tau_ns=loop.rect_tau * 1e9,
                   front_eye_height_mv=front.eye_height * 1000, front_eye_amplitude_mv=front.eye_amplitude * 1000,
                   **sweep.checks)
    return Blocks(parameters=path, front=front, sweep=sweep, compression_mvppd=compression, figures=figures,
                  costs=costs)


def corner_measurements(env, prefix, informative=True):
    """The gain-loop search and every block measurement at the run's own corner, as
    (settled, Blocks). The code sweep needs neither and is the longest part, so it
    starts first, beside them."""
    def sweep():
        return clock_sweep.sweep(env), benchlib.thread_cpu_seconds()

    clock = benchlib.in_thread("clock", sweep)
    settled = agc.settle_vctrl(env, prefix)
    return settled, measure_all(env, settled, clock, informative)


# MODE

def run(env):
    settled, found = corner_measurements(env, "blocks_agc_held")
    clock_sweep.print_figures(found.sweep)

    # A logic that never reaches READY is a result, not a crash: jtol then stresses the
    # link at the codes that the logic left, and the jitter row judges the estimate.
    train = run_model(env, "train", found.parameters)
    ready = required(train, "ready", "train")
    if ready != 1:
        inform(f"the model did not reach READY in training: cal_fail {train.get('cal_fail')}, "
               f"error code {train.get('error_code')}, state {train.get('state')}")
    jtol = run_model(env, "jtol", found.parameters)

    print_figure("jtol_log10_ber", required(jtol, "jtol_log10_ber", "jtol"))
    print_figure("jtol_bits", required(jtol, "bits", "jtol"))
    print_figure("agc_settling_us", required(train, "agc_settling_us", "train"))
    print_figure("model_ready", ready)
    print_figure("ctle1_compression_mvppd", found.compression_mvppd)
    print_figure("vctrl_settled_mv", settled.vctrl * 1000)
    print_figure("model_vctrl_mv", required(train, "vctrl_v", "train") * 1000)
    for name in ("pi_code", "dac_code", "training_us"):
        if name in train:
            print_figure(f"model_{name}", train[name])
    for name, value in found.figures.items():
        print_figure(name, value)
    inform(f"CPU whole bench: {benchlib.total_cpu_seconds():.0f} s")
