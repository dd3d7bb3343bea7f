import math
from dataclasses import dataclass, field

import agc
import benchlib
import clock_sweep
import front_end
import slicers
from benchlib import BenchError, UI, inform, print_figure, required, run_model
from decks import CLOCK_PERIOD, FLIGHT, TX_START, TX_VPPD

# The first front run holds vctrl FRONT_OFFSET either side of the survey's estimate, one
# PRBS7 period each, for two points of the rectifier's curve about its root. The model
# scales the pulse of the level nearer its own root by the VGA's gain; further than
# SECOND_RUN_DB of gain, the front end runs again at that root.
FRONT_OFFSET = 0.01
SECOND_RUN_DB = 0.5
ROOT_STEP = 0.5e-3  # V, the grid on which the model's loop is solved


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


# RECTIFIER CURVE

# The lane's front run at the settled vctrl and the held run beside it read nearly the
# same swing, but rect - ref from windows that differ by a few mV. Left apart, the two
# points give the curve a falling last segment, and the model's loop, which carries the
# curve on past its end, then runs to the top rail. Points this close are averaged.
RECT_MERGE = 0.01  # of the swing


def rect_curve(points):
    """(swing, rect - ref) points in rising swing, those within RECT_MERGE of a group's
    first swing averaged into one."""
    groups = []
    for swing, error in sorted(points):
        if groups and swing <= groups[-1][0][0] * (1 + RECT_MERGE):
            groups[-1].append((swing, error))
        else:
            groups.append([(swing, error)])
    return [(sum(point[0] for point in group) / len(group), sum(point[1] for point in group) / len(group))
            for group in groups]


# THE MODEL'S LOOP

def piecewise(xs, ys, x, extrapolate):
    """Linear interpolation in rising xs, held at the ends or carried on beyond them,
    as the model's tables do."""
    if not extrapolate:
        x = min(max(x, xs[0]), xs[-1])
    index = 1
    while index < len(xs) - 1 and xs[index] < x:
        index += 1
    fraction = (x - xs[index - 1]) / (xs[index] - xs[index - 1])
    return ys[index - 1] + fraction * (ys[index] - ys[index - 1])


def loop_root(vga_vctrl, vga_gain_db, rect_points, loop, amplitude, pulse_vctrl, vctrl_range):
    """vctrl where the model's loop settles on the measured curves: the loop amplifier's
    current at the rectifier's error for the swing that the pulse, scaled by the VGA's
    gain, gives with PRBS7. The current falls as vctrl rises through the root."""
    swings, errors = [point[0] for point in rect_points], [point[1] for point in rect_points]

    def current(vctrl):
        gain_db = piecewise(vga_vctrl, vga_gain_db, vctrl, False) - piecewise(vga_vctrl, vga_gain_db, pulse_vctrl, False)
        error = piecewise(swings, errors, amplitude * 10 ** (gain_db / 20), True)
        return piecewise(loop.ota_input, loop.ota_current, error, False)

    low, high = vctrl_range
    count = max(1, math.ceil((high - low) / ROOT_STEP))
    levels = [low + (high - low) * index / count for index in range(count + 1)]
    currents = [current(level) for level in levels]
    for index in range(1, len(levels)):
        if currents[index - 1] > 0 >= currents[index]:
            fraction = currents[index - 1] / (currents[index - 1] - currents[index])
            return levels[index - 1] + fraction * (levels[index] - levels[index - 1])
    # Without a root the model's loop rails, as with a front end that gives too little
    # swing, and the figures are taken at that end of the range.
    end = high if currents[-1] > 0 else low
    inform(f"the model's loop has no settled vctrl inside the range on the measured curves, so it rails at "
           f"{end * 1000:.1f} mV")
    return end


def gain_between(vga_vctrl, vga_gain_db, first, second):
    return abs(piecewise(vga_vctrl, vga_gain_db, first, False) - piecewise(vga_vctrl, vga_gain_db, second, False))


# MEASUREMENTS

def measure_all(env, clock, vctrl, settled=None, informative=True):
    """Every block figure that the link model takes, written to model_parameters.txt.

    clock is the code sweep, already started in a thread of its own. With settled, the
    gain-loop search's result, the figures are taken at its vctrl, the slicers at its
    common mode and the rectifier's curve includes its held runs (the lane). Without it
    the front end runs FRONT_OFFSET either side of vctrl, and once more where the model's
    own loop settles on the measured curves if that lies more than SECOND_RUN_DB of gain
    from both (the blocks bench). Without informative, the first stage's transfer, which
    feeds only the blocks bench's prints, is left out."""
    costs = {}

    def timed(name, function, *args):
        before = benchlib.thread_cpu_seconds()
        result = function(*args)
        costs[name] = costs.get(name, 0.0) + benchlib.thread_cpu_seconds() - before
        return result

    # The small-signal and DC runs need a vctrl alone, so they run beside the loop and
    # front end, whose runs each take a figure of the one before.
    def slicer_run(common_mode):
        return benchlib.in_thread("slicer", timed, "slicer", slicers.slicer_measurements, env, common_mode)

    levels = [vctrl] if settled else [vctrl - FRONT_OFFSET, vctrl + FRONT_OFFSET]
    side = benchlib.in_thread("small", timed, "small", front_end.small_signal, env, levels, informative)
    slicer_path = slicer_run(settled.slicer_common_mode) if settled else None
    loop = timed("loop", front_end.loop_measurements, env, vctrl)
    fronts = timed("front", front_end.front_end, env, levels, loop.rect_tau)
    if slicer_path is None:
        slicer_path = slicer_run(fronts[0].common_mode)
    rect_points = [fronts[0].quiet_point] + [front.rect_point for front in fronts]
    if settled:
        rect_points += held_rect_points(settled, loop.rect_tau)
    (vga_vctrl, vga_gain, noises), (chain_offset, dac_offset, compression) = side.result()

    def nearest(root):
        return min(fronts, key=lambda front: gain_between(vga_vctrl, vga_gain, front.vctrl, root))

    def root_from(front):
        return loop_root(vga_vctrl, vga_gain, rect_curve(rect_points), loop, front.eye_amplitude, front.vctrl,
                         loop.range_at(front.vctrl))

    front = fronts[0]
    noise = noises[front.vctrl]
    figures = {}
    if not settled:
        root = root_from(fronts[0])
        front = nearest(root)
        root = root_from(front)
        apart = gain_between(vga_vctrl, vga_gain, front.vctrl, root)
        inform(f"the model's loop settles at {root * 1000:.1f} mV on the curves of the front run at "
               + " and ".join(f"{level * 1000:.1f}" for level in levels)
               + f" mV, {apart:.2f} dB of VGA gain from the nearer level")
        figures.update(first_loop_root_mv=root * 1000, first_root_db=apart)
        if apart > SECOND_RUN_DB:
            front = timed("front", front_end.front_end, env, [root], loop.rect_tau, "blocks_front_settled")[0]
            rect_points.append(front.rect_point)
            noise = timed("small", front_end.noise_at, env, root)
        else:
            # The model takes one noise figure, at the vctrl where its loop settles, which
            # lies within SECOND_RUN_DB of the levels, so it is taken on their line in dB.
            noise = 10 ** (piecewise(levels, [20 * math.log10(noises[level]) for level in levels], root, True) / 20)
        figures["loop_root_mv"] = root_from(front) * 1000
    rect_points = rect_curve(rect_points)
    slicer = slicer_path.result()
    sweep, costs["clock"] = clock.result()

    entries = [
        ("corner", env.corner),
        ("vdd", env.vdd), ("temp", env.temp),
        ("ui", UI), ("clock_period", CLOCK_PERIOD),
        ("tx_start", TX_START), ("tx_vppd", TX_VPPD), ("bench_flight", FLIGHT),
        ("pulse_vctrl", front.vctrl), ("pulse_step", front_end.PULSE_STEP), ("pulse_start", 0.0),
        ("pulse", front.pulse),
        ("vga_vctrl", vga_vctrl), ("vga_gain_db", vga_gain),
        ("rect_swing", [point[0] for point in rect_points]),
        ("rect_error", [point[1] for point in rect_points]),
        ("rect_tau", loop.rect_tau),
        ("ota_input", loop.ota_input), ("ota_current", loop.ota_current),
        ("loop_cap", loop.loop_cap), ("vctrl_range", loop.range_at(front.vctrl)),
        ("chain_offset", chain_offset), ("dac_offset", dac_offset),
        # The four slicers are one cell with equal loads, so nominal devices give one offset.
        ("slicer_offset", [slicer.offset] * 4),
        ("trim_offset", slicer.trim_offset),
        ("aperture", slicer.aperture), ("sensitivity", slicer.sensitivity),
        ("noise_rms", noise),
    ]
    entries += [(f"phase_{name}", sweep.phases[name]) for name in ("d0", "e0", "d1", "e1")]
    path = write_parameters(env, entries)
    inform("block measurement CPU (s): " + ", ".join(f"{name} {seconds:.0f}" for name, seconds in costs.items()))
    figures.update(pulse_vctrl_mv=front.vctrl * 1000, noise_rms_mv=noise * 1000,
                   slicer_sensitivity_uv=slicer.sensitivity * 1e6, slicer_aperture_ps=slicer.aperture * 1e12,
                   slicer_offset_mv=slicer.offset * 1000, trim_step_mv=slicer.trim_offset[16] * 1000,
                   trim_top_mv=slicer.trim_offset[-1] * 1000, trim_bottom_mv=slicer.trim_offset[0] * 1000,
                   slicer_memory_shift_mv=slicer.figures["memory_shift_mv"],
                   loop_cap_pf=loop.loop_cap * 1e12, rect_tau_ns=loop.rect_tau * 1e9,
                   front_eye_height_mv=front.eye_height * 1000, front_eye_amplitude_mv=front.eye_amplitude * 1000,
                   **sweep.checks)
    return Blocks(parameters=path, front=front, sweep=sweep, compression_mvppd=compression, figures=figures,
                  costs=costs)


def start_sweep(env):
    """The code sweep, which needs nothing else and is the longest part, in a thread of its own."""
    def sweep():
        return clock_sweep.sweep(env), benchlib.thread_cpu_seconds()

    return benchlib.in_thread("clock", sweep)


def corner_measurements(env, prefix, informative=True):
    """The gain-loop search and every block measurement at its settled vctrl, as
    (settled, Blocks), for the lane."""
    clock = start_sweep(env)
    settled = agc.settle_vctrl(env, prefix)
    return settled, measure_all(env, clock, settled.vctrl, settled, informative)


def first_vctrl(env):
    """Where the front end first runs: the gain-loop survey's estimate of the held-data
    root, from DC sweeps of the front end and two operating points of the loop amplifier."""
    before = benchlib.thread_cpu_seconds()
    found = agc.survey(env, "blocks_survey")
    limits = agc.vctrl_range(env, found.ref)
    vctrl = found.seed((limits[0] + FRONT_OFFSET, limits[1] - FRONT_OFFSET))
    spent = benchlib.thread_cpu_seconds() - before
    inform(f"{env.corner}: the front end first runs at vctrl {vctrl * 1000:.1f} mV, the survey's estimate "
           f"({spent:.0f} s CPU)")
    return vctrl, spent


# MODE

def run(env):
    clock = start_sweep(env)
    vctrl, survey_cpu = first_vctrl(env)
    found = measure_all(env, clock, vctrl)
    found.costs["survey"] = survey_cpu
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
    print_figure("model_vctrl_mv", required(train, "vctrl_v", "train") * 1000)
    for name in ("pi_code", "dac_code", "training_us"):
        if name in train:
            print_figure(f"model_{name}", train[name])
    for name, value in found.figures.items():
        print_figure(name, value)
    inform("CPU by part (s): " + ", ".join(f"{name} {seconds:.0f}" for name, seconds in found.costs.items()))
    inform(f"CPU whole bench: {benchlib.total_cpu_seconds():.0f} s")
