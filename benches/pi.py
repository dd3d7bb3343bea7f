import shutil

import benchlib
import blocks
from benchlib import BenchError, UI, inform, measure, print_figure
from blocks import CLOCK_PERIOD, PI_CODES

# CODE SWEEP
# Every segment starts mid-quadrant, so each quadrant boundary and the wrap from 63 to 0
# is stepped inside a segment, never at a join. Together the segments make every one of
# the 64 changes once.
SEGMENT_STARTS = (8, 30, 51)

# The bench clock starts at its mean (bench_clock), so the clock driver's coupled inputs
# start near their running bias: ck0 then moves 11 ps in all and under 2 ps after 12 ns at
# tt (doc/notes/blocks_bench.md).
SETTLE = 12e-9
DWELL = 2 * CLOCK_PERIOD
LATENCY = 0.2 * CLOCK_PERIOD  # a code change reaches no clock pin sooner at any corner
PINS = ("ck0", "ck90", "ck180", "ck270")
DIVIDERS = (("v(xclock.clk_div2)", 2), ("v(clk_div4)", 4))
CLOCK_CELLS = ("bias", "clock_rx", "phase_interp", "clock_driver", "slicer", "divider", "deser")
RESULTS = ("inl_ui", "step_ui", "max_step_ui", "lost_divider_cycles", "max_settled_step_ui", "max_first_step_ui",
           "repeat_spread_ui", "early_move_ui", "counted_cycles")


def segment_codes(index):
    first = SEGMENT_STARTS[index]
    last = SEGMENT_STARTS[(index + 1) % len(SEGMENT_STARTS)]
    changes = (last - first) % PI_CODES
    return [(first + step) % PI_CODES for step in range(changes + 1)]


def windows(codes):
    """(start, stop, code) of each code's read window. The first code is held from the
    start, so its window is the last dwell before the first change."""
    result = [(SETTLE - DWELL, SETTLE, codes[0])]
    for index, code in enumerate(codes[1:]):
        start = SETTLE + index * DWELL
        result.append((start, start + DWELL, code))
    return result


def clock_path_files(env):
    """The clock path's own subcircuits, cut from the run's netlist and rx_slice.sp, so that
    the sweep's decks and its shared key hold nothing else (the lane's netlist also carries
    the front end, the CTLE as extracted)."""
    cells = env.folder / "clock_cells.spice"
    cells.write_text(benchlib.subckt_blocks(env.netlist.read_text(), CLOCK_CELLS))
    path = env.folder / "clock_path.sp"
    path.write_text(benchlib.subckt_blocks((benchlib.ROOT / "analog" / "rx_slice.sp").read_text(), ["rx_clock"]))
    return cells, path


def segment_deck(env, index, cells, path):
    codes = segment_codes(index)
    name = f"pi_segment{index}"
    stop = SETTLE + (len(codes) - 1) * DWELL + LATENCY + 0.05 * CLOCK_PERIOD
    wave = env.folder / f"{name}.dat"
    schedule = env.folder / f"{name}_windows.txt"
    schedule.write_text("".join(f"{start:.6e} {end:.6e} {code}\n" for start, end, code in windows(codes)))

    pins = " ".join(f"v(xclock.{pin})" for pin in PINS)
    body = f"""
{blocks.supply_lines()}
{blocks.clock_lines()}
{blocks.control_pwl("div_rst", [(0.0, 1), (1e-9, 0)])}
{blocks.gray_step_lines(codes, SETTLE - DWELL, DWELL)}
{blocks.clock_path_lines()}

* The looser truncation tolerance of the lane's transistor run.
.options method=gear klu trtol={blocks.CLOCK_TRTOL}
""" + benchlib.control_block([
        blocks.transient(stop),
        "let clock_i = v(ck_i_p) - v(ck_i_n)",
        f"wrdata {wave.name} clock_i {pins} " + " ".join(divider for divider, _ in DIVIDERS),
        "rusage all",
    ])
    deck = benchlib.write_deck(env, name, body, netlist=cells,
                               includes=[path, benchlib.BENCHES / "bench_sources.sp"])
    return deck, wave, schedule


def read_table(path):
    """{pin: [settled phase (s) after the bench clock I crossing, modulo the clock period, by code]}."""
    lines = path.read_text().split("\n")
    names = lines[0].split()
    columns = {pin: names.index(f"v(xclock.{pin})_settled_ps") for pin in PINS}
    rows = [[float(value) for value in line.split()] for line in lines[1:] if line.strip()]
    if [int(row[0]) for row in rows] != list(range(PI_CODES)):
        raise BenchError(f"{path.name} does not hold codes 0 to {PI_CODES - 1} in order")
    return {pin: [row[column] * 1e-12 % CLOCK_PERIOD for row in rows] for pin, column in columns.items()}


def sweep_key(env, cells, path):
    """Everything that the sweep simulates but the bench sources: header, the clock path's
    cells and rx_clock."""
    return (benchlib.header_key(env.header_text()) + benchlib.code_lines(cells.read_text())
            + benchlib.code_lines(path.read_text()) + f"clock period {CLOCK_PERIOD!r}\n")


def phase_table(env):
    """The sweep's figures and settled phases at the corner of env, as (value, True when
    another bench run made it). The lane, blocks and pi runs of a corner share one sweep
    (benchlib.shared_result), keyed by the header, the clock path's subcircuits and the
    bench sources."""
    cells, path = clock_path_files(env)
    key = sweep_key(env, cells, path)

    def sweep(files):
        before = benchlib.thread_cpu_seconds()
        segments = [segment_deck(env, index, cells, path) for index in range(len(SEGMENT_STARTS))]
        benchlib.run_ngspice_all([(deck, [wave]) for deck, wave, _ in segments], side_by_side=len(segments),
                                 rank_offset=benchlib.SWEEP_RANK_OFFSET)
        table = files / "pi_phases.txt"
        figures = measure("interpolator",
                          wave=[str(wave) for _, wave, _ in segments],
                          schedule=[str(schedule) for _, _, schedule in segments],
                          reference="clock_i", pins=[f"v(xclock.{pin})" for pin in PINS],
                          threshold=env.vdd / 2, period=CLOCK_PERIOD, ui=UI, codes=PI_CODES, latency=LATENCY,
                          counted="v(xclock.ck0)", dividers=[divider for divider, _ in DIVIDERS],
                          ratios=[ratio for _, ratio in DIVIDERS], out=table)
        missing = [name for name in RESULTS if name not in figures]
        if missing:
            raise BenchError("hibex-measure interpolator printed no " + ", ".join(missing))
        _, wave, _ = segments[0]
        reference = measure("phase", wave=wave, signal="clock_i", threshold=0.0, edge="rise", period=CLOCK_PERIOD,
                            start=SETTLE / 2, stop=SETTLE)["phase_ps"] * 1e-12
        return dict(figures=figures, phases=read_table(table), reference=reference,
                    cpu=benchlib.thread_cpu_seconds() - before)

    value, files, made_elsewhere = benchlib.shared_result("pi_sweep", key, sweep)
    shutil.copyfile(files / "pi_phases.txt", env.folder / "pi_phases.txt")
    if made_elsewhere:
        inform(f"{env.corner}: code sweep read from another bench run ({value['cpu']:.0f} CPU s there)")
    return value, made_elsewhere


def run(env):
    value, _ = phase_table(env)
    figures = value["figures"]
    table = env.folder / "pi_phases.txt"
    for index, pin in enumerate(PINS):
        inform(f"{pin}: INL {figures[f'inl_ui_{index}']:.4f} UI, slope {figures[f'step_ui_{index}']:.5f} UI a code")
    inform(f"largest step settled to settled {figures['max_settled_step_ui']:.4f} UI, settled to first edge "
           f"{figures['max_first_step_ui']:.4f} UI; codes read in two segments agree within "
           f"{figures['repeat_spread_ui']:.4f} UI; edges within {LATENCY * 1e12:.0f} ps of a change moved "
           f"{figures['early_move_ui']:.4f} UI at most; {figures['counted_cycles']:.0f} ck0 cycles counted; "
           f"phases in {table.name}")
    if figures["counted_cycles"] < PI_CODES * DWELL / CLOCK_PERIOD / 2:
        raise BenchError(f"only {figures['counted_cycles']:.0f} ck0 cycles were counted")

    for name in ("inl_ui", "step_ui", "max_step_ui", "lost_divider_cycles"):
        print_figure(name, figures[name])
