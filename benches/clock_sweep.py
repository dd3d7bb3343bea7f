from dataclasses import dataclass, field

from benchlib import BenchError, UI, inform, measure, print_figure
from decks import (CLOCK_LOADS, CLOCK_NAMES, CLOCK_PERIOD, PI_CODES, WORDS, Deck, bias_lines, clock_lines,
                   control_pwl, gray_step_lines, logic_load_lines, supply_lines, transient, trim_lines, trim_names)

# CODES
# One run holds the first code from the operating point, then makes every one of the 64
# one-code changes once, the quadrant boundaries and the wrap from 63 to 0 included, and
# reads the first code again after the last change.
FIRST_CODE = 8

# From the operating point every pin comes within 1.5 ps of its phase by 4.2 ns at
# ss_hot, and the first code is read from 0.8 period before its hold ends. The first
# code is held two periods beyond that, for the divider's synchroniser, which releases
# the divide flops on the fourth ck0 edge after div_rst falls, so the dividers run
# before the first change. Each code is read at the pin's last edge before the next
# change can reach it, so at least DWELL + LATENCY - 1 period after its own change:
# 1.5 periods, where every edge at ss_hot lay within 0.6 ps of its final phase
# (doc/notes/pi.md).
SETTLE = 5.25e-9 + 2 * CLOCK_PERIOD
DWELL = 2.3 * CLOCK_PERIOD
LATENCY = 0.2 * CLOCK_PERIOD  # a code change reaches no clock pin sooner at any corner
CLOCK_TRTOL = 20  # the lane's transistor run's

PINS = ("ck0", "ck90", "ck180", "ck270")
DIVIDERS = (("v(xclock.clk_div2)", 2), ("v(clk_div4)", 4))
FIGURES = ("inl_ui", "step_ui", "max_step_ui", "lost_divider_cycles")
RESULTS = FIGURES + ("max_settled_step_ui", "max_first_step_ui", "repeat_spread_ui", "early_move_ui",
                     "counted_cycles")
QUARTER_ORDER = ("d0", "e0", "d1", "e1")
QUARTER_CODES = PI_CODES // 4


def sweep_codes():
    return [(FIRST_CODE + step) % PI_CODES for step in range(PI_CODES + 1)]


def windows(codes):
    """(start, stop, code) of each code's read window. The first code is held from the
    start, so its window is the last dwell before the first change."""
    result = [(SETTLE - DWELL, SETTLE, codes[0])]
    for index, code in enumerate(codes[1:]):
        start = SETTLE + index * DWELL
        result.append((start, start + DWELL, code))
    return result


def clock_path_lines():
    """Bias and rx_clock with every load: slicers with their inputs at a small DC differential,
    divider, deserialisers, and the logic's inputs on the words."""
    return f"""
{bias_lines(CLOCK_LOADS)}

Vslc_p slc_p_source 0 {{2*vdd/3 + 0.025}}
Vslc_n slc_n_source 0 {{2*vdd/3 - 0.025}}
Rslc_p slc_p_source slc_p 200
Rslc_n slc_n_source slc_n 200
Cw_slc_p slc_p vss 20f
Cw_slc_n slc_n vss 20f
{trim_lines({})}
{logic_load_lines()}

xclock ck_i_p ck_i_n ck_q_p ck_q_n nb_clkrx nb_pi slc_p slc_n div_rst
+ gray5 gray4 gray3 gray2 gray1 gray0
+ {trim_names()}
+ {' '.join(WORDS[0])}
+ {' '.join(WORDS[1])}
+ clk_div4 vdd vss rx_clock
"""


def sweep_deck(env):
    codes = sweep_codes()
    deck = Deck(env, "clock_sweep")
    stop = SETTLE + (len(codes) - 1) * DWELL + LATENCY + 0.05 * CLOCK_PERIOD
    deck.file("windows.txt").write_text("".join(f"{start:.6e} {end:.6e} {code}\n"
                                                for start, end, code in windows(codes)))
    body = f"""
{supply_lines()}
{clock_lines()}
{control_pwl("div_rst", [(0.0, 1), (1e-9, 0)])}
{gray_step_lines(codes, SETTLE - DWELL, DWELL)}
{clock_path_lines()}

* The looser truncation tolerance of the lane's transistor run.
.options method=gear klu trtol={CLOCK_TRTOL}
"""
    pins = " ".join(f"v(xclock.{pin})" for pin in PINS)
    return deck.write(body, [transient(stop), "let clock_i = v(ck_i_p) - v(ck_i_n)",
                             f"wrdata sweep.dat clock_i {pins} " + " ".join(divider for divider, _ in DIVIDERS)])


def read_table(path):
    """{pin: [settled phase (s) after the bench clock I crossing, modulo the clock period, by code]}."""
    lines = path.read_text().split("\n")
    names = lines[0].split()
    columns = {pin: names.index(f"v(xclock.{pin})_settled_ps") for pin in PINS}
    rows = [[float(value) for value in line.split()] for line in lines[1:] if line.strip()]
    if [int(row[0]) for row in rows] != list(range(PI_CODES)):
        raise BenchError(f"{path.name} does not hold codes 0 to {PI_CODES - 1} in order")
    return {pin: [row[column] * 1e-12 % CLOCK_PERIOD for row in rows] for pin, column in columns.items()}


def wrapped(time, period):
    return (time + period / 2) % period - period / 2


@dataclass
class Sweep:
    figures: dict  # hibex-measure interpolator's
    reference: float  # s, bench clock I rising zero crossing modulo the clock period
    phases: dict  # slicer name -> 64 phases (s) after the bench clock I crossing
    checks: dict = field(default_factory=dict)  # printed beside the block figures


def sweep(env):
    """Phase against code at the four slicer clock pins over every code, every quadrant
    boundary and the wrap."""
    deck = sweep_deck(env)
    deck.run(["sweep.dat"])
    table = env.folder / "pi_phases.txt"
    figures = measure("interpolator", wave=str(deck.file("sweep.dat")), schedule=str(deck.file("windows.txt")),
                      reference="clock_i", pins=[f"v(xclock.{pin})" for pin in PINS],
                      threshold=env.vdd / 2, period=CLOCK_PERIOD, ui=UI, codes=PI_CODES, latency=LATENCY,
                      counted="v(xclock.ck0)", dividers=[divider for divider, _ in DIVIDERS],
                      ratios=[ratio for _, ratio in DIVIDERS], out=table)
    missing = [name for name in RESULTS if name not in figures]
    if missing:
        raise BenchError("hibex-measure interpolator printed no " + ", ".join(missing))
    if figures["counted_cycles"] < PI_CODES * DWELL / CLOCK_PERIOD / 2:
        raise BenchError(f"only {figures['counted_cycles']:.0f} ck0 cycles were counted")
    reference = measure("phase", wave=deck.file("sweep.dat"), signal="clock_i", threshold=0.0, edge="rise",
                        period=CLOCK_PERIOD, start=SETTLE / 2, stop=SETTLE)["phase_ps"] * 1e-12

    for index, pin in enumerate(PINS):
        inform(f"{pin}: INL {figures[f'inl_ui_{index}']:.4f} UI, slope {figures[f'step_ui_{index}']:.5f} UI a code")
    inform(f"largest step settled to settled {figures['max_settled_step_ui']:.4f} UI, settled to first edge "
           f"{figures['max_first_step_ui']:.4f} UI; code {FIRST_CODE} after start-up and after the last change "
           f"agrees within {figures['repeat_spread_ui']:.4f} UI; edges within {LATENCY * 1e12:.0f} ps of a change moved "
           f"{figures['early_move_ui']:.4f} UI at most; {figures['counted_cycles']:.0f} ck0 cycles counted; "
           f"phases in {table.name}")

    pins = read_table(table)
    phases = {slicer: pins[CLOCK_NAMES[slicer]] for slicer in CLOCK_NAMES}
    # A quarter turn of codes (ck90 at code c against ck0 at code c + 16, and so on
    # round the clocks) is only printed.
    symmetry = 0.0
    for position, slicer in enumerate(QUARTER_ORDER):
        following = QUARTER_ORDER[(position + 1) % 4]
        for code in range(PI_CODES - QUARTER_CODES):
            symmetry = max(symmetry, abs(wrapped(phases[slicer][code + QUARTER_CODES] - phases[following][code],
                                                 CLOCK_PERIOD)))
    for slicer in QUARTER_ORDER:
        inform(f"{CLOCK_NAMES[slicer]} phase after clock I (ps): "
               + " ".join(f"{phase * 1e12:.0f}" for phase in phases[slicer]))
    inform(f"a quarter turn of codes lies within {symmetry * 1e12:.1f} ps of the next clock")
    checks = dict(pi_symmetry_ps=symmetry * 1e12, pi_repeat_spread_ps=figures["repeat_spread_ui"] * UI * 1e12)
    return Sweep(figures=figures, reference=reference, phases=phases, checks=checks)


def print_figures(result):
    for name in FIGURES:
        print_figure(name, result.figures[name])


# MODE

def run(env):
    """The sweep alone, outside sign-off (make crossed-pi)."""
    print_figures(sweep(env))
