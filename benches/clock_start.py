import benchlib
from benchlib import BenchError, inform, measure, print_figure, run_all
from clock_sweep import clock_path_lines, wrapped
from records import check_digest, open_record, record_figures
from decks import CLOCK_PERIOD, Deck, control_pwl, gray_lines, supply_lines, transient

# The I and Q clocks sit at a full differential low or high and start at CLOCK_START,
# Q a quarter period after I. div_rst falls at each instant of RELEASES, in a run of its
# own: from before the clocks start, through the clock driver's re-centring (about 30 ns
# at ss_hot from a held low), to well after it.
CODE = 31  # edge samples on the data crossings
CLOCK_START = 1.25e-9
LEVELS = {"low": -1, "high": 1}
RELEASES = (0.5e-9, 4e-9, 8e-9, 12e-9, 16e-9, 20e-9, 25e-9, 40e-9)

# Each deserialiser's load counter is read over the last READ_WORDS clk_div4 periods of
# its run. The run ends after the divider's SYNC_EDGES ck0 edges from the later of the
# release and ck0's first edge (by 9.2 ns at ss_hot after a held low), the hand-off, a
# counter's first load and the words read.
WORD_PERIOD = 4 * CLOCK_PERIOD
SYNC_EDGES = 4
FIRST_CK0 = 10e-9
READ_WORDS = 2


def stop_time(release):
    return max(release, FIRST_CK0) + (SYNC_EDGES + 3) * CLOCK_PERIOD + (READ_WORDS + 0.5) * WORD_PERIOD


# Deserialisers in the order of their clocks, with each one's load counter
ORDER = (("d0", "ck0", "xdesd0"), ("e0", "ck90", "xdese0"), ("d1", "ck180", "xdesd1"), ("e1", "ck270", "xdese1"))
TRUNCATION = 20  # the lane's and the code sweep's trtol


def clock_held_lines(level, start=CLOCK_START):
    freq = 1 / CLOCK_PERIOD
    return (f"xsource_i ck_i_p ck_i_n bench_clock_held freq={freq:.6e} start={start:.6e} level={level}\n"
            f"xsource_q ck_q_p ck_q_n bench_clock_held freq={freq:.6e} "
            f"start={start + CLOCK_PERIOD / 4:.6e} level={level}")


def load_nodes():
    return [f"v(xclock.{instance}.count1)" for _, _, instance in ORDER]


def path_deck(env, name, level, start, div_rst, control, include=""):
    """The clock path with every load, I and Q held at level until start, div_rst through
    the (time, level) points div_rst, and the control lines given."""
    deck = Deck(env, name)
    body = f"""
{supply_lines()}
{clock_held_lines(level, start)}
{control_pwl("div_rst", div_rst)}
{gray_lines(CODE)}
{clock_path_lines()}
{include}
* The looser truncation tolerance of the lane's transistor run.
.options method=gear klu trtol={TRUNCATION}
"""
    return deck.write(body, control)


def start_control(stop):
    """A transient to stop with the clock-start runs' steps, and each load node and
    slicer clock pin to start.dat."""
    pins = " ".join(f"v(xclock.{clock})" for _, clock, _ in ORDER)
    return [transient(stop), f"wrdata start.dat v(clk_div4) {' '.join(load_nodes())} {pins}"]


def start_deck(env, name, level, release):
    return path_deck(env, name, level, CLOCK_START, [(0.0, 1), (release, 0)], start_control(stop_time(release)))


def load_phases(env, deck, stop):
    """Each deserialiser's load edge after a clk_div4 rising edge (s), and the spread of
    those edges over the words read."""
    phases, spread = [], 0.0
    for node in load_nodes():
        figures = measure("phase", wave=deck.file("start.dat"), signal=node, threshold=env.vdd / 2, edge="rise",
                          period=WORD_PERIOD, start=stop - READ_WORDS * WORD_PERIOD - CLOCK_PERIOD / 2,
                          stop=stop - CLOCK_PERIOD / 8,
                          reference="v(clk_div4)")
        if figures.get("crossings", 0) < READ_WORDS:
            raise BenchError(f"{deck.name}: {node} loads {figures.get('crossings', 0):.0f} times in the words read")
        phases.append(figures["phase_ps"] * 1e-12)
        spread = max(spread, figures["phase_spread_ps"] * 1e-12)
    return phases, spread


def out_of_order(phases):
    """Deserialisers whose load does not follow the one before by 0 to half a period, or that
    lie a period or more from the first: the loads of one word must come in the order of
    their clocks within one period."""
    count = 0
    for index in range(1, len(phases)):
        step = phases[index] - phases[index - 1]
        span = (phases[index] - phases[0]) % WORD_PERIOD
        if not (0 < step % WORD_PERIOD < CLOCK_PERIOD / 2) or span >= CLOCK_PERIOD:
            count += 1
    return count


def misplaced(phases, reference):
    """Loads out of clock order, or further than half a clock period from the same
    deserialiser's load in the reference run."""
    moved = sum(1 for phase, settled in zip(phases, reference)
                if abs(wrapped(phase - settled, WORD_PERIOD)) > CLOCK_PERIOD / 2)
    return max(moved, out_of_order(phases))


def describe(phases):
    return " ".join(f"{name} {phase / CLOCK_PERIOD:.2f}" for (name, _, _), phase in zip(ORDER, phases))


def run(env):
    runs = []
    for level_name, level in LEVELS.items():
        for release in RELEASES:
            name = f"held_{level_name}_{release * 1e9:g}ns".replace(".", "p")
            runs.append((level_name, release, start_deck(env, name, level, release)))
    run_all([(deck, ["start.dat"]) for _, _, deck in runs])

    results = {}
    for level_name, release, deck in runs:
        phases, spread = load_phases(env, deck, stop_time(release))
        results[(level_name, release)] = (phases, spread)

    # Against the settled start: each load within half a clock period of the same
    # deserialiser's load after the latest release from the same held level.
    total = 0
    worst_spread = 0.0
    for level_name in LEVELS:
        reference, _ = results[(level_name, RELEASES[-1])]
        for release in RELEASES:
            phases, spread = results[(level_name, release)]
            bad = misplaced(phases, reference)
            total += bad
            worst_spread = max(worst_spread, spread)
            inform(f"held {level_name}, div_rst falls at {release * 1e9:g} ns: loads after clk_div4 rises "
                   f"{describe(phases)} clock periods, {bad} out of order")

    print_figure("releases_checked", len(runs))
    print_figure("deserialisers_out_of_order", total)
    print_figure("load_spread_ps", worst_spread * 1e12)


# CLOCKS STANDING AFTER THE RELEASE
# div_rst falls at HOLD_RELEASE while I and Q stand at a full differential low or high,
# and the clocks start HOLDS later, as when the clocks are enabled long after power-on
# reset ends. While they stand, leakage moves every node that only charge holds, most
# at 150 C. Each held level has a reference run, clock_start_run's latest release.
#
# Each case is two ngspice runs. Nothing switches while the clocks stand, so the first,
# the stand, takes steps of up to HOLD_STEP. The node voltages at its end start the
# second, in which the clocks start at CLOCK_START with div_rst already low, with the
# clock-start runs' steps. At their 20 ps step limit a 3 us stand would take at least
# 150,000 steps, 25 times the stand's own.
HOLD_RELEASE = 0.5e-9
HOLDS = (0.2e-6, 3e-6)
HOLD_STEP = 0.5e-9


def stand_deck(env, name, level, hold):
    """The clocks standing at level from the release to hold, its last points to hold.raw."""
    return path_deck(env, name, level, 1.0, [(0.0, 1), (HOLD_RELEASE, 0)],
                     ["set filetype=ascii",
                      f"tran {HOLD_STEP:.1e} {hold:.6e} {hold - 4 * HOLD_STEP:.6e} {HOLD_STEP:.1e}",
                      "write hold.raw"])


def initial_conditions(raw, path):
    """.ic of every circuit node at the last point of an ascii raw file; the models'
    internal body nodes (named with #) and branch currents are left to the solver."""
    lines = raw.read_text().splitlines()
    count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
    first = lines.index("Variables:") + 1
    names = [lines[first + index].split()[1] for index in range(count)]
    values = " ".join(lines[lines.index("Values:") + 1:]).split()
    if len(values) % (count + 1) or not values:
        raise BenchError(f"{raw.name} holds {len(values)} numbers, not points of {count} vectors")
    last = values[-count:]
    path.write_text("".join(f".ic {name}={float(value):.9g}\n" for name, value in zip(names, last)
                            if name.startswith("v(") and "#" not in name))


def started_deck(env, name, level, initial):
    """The clocks start at CLOCK_START from the node voltages in initial, div_rst low."""
    deck = path_deck(env, name, level, CLOCK_START, [(0.0, 0)], start_control(stop_time(HOLD_RELEASE)),
                     include=".include hold.ic\n")
    initial_conditions(initial, deck.file("hold.ic"))
    return deck


def hold_run(env):
    stands = []
    for level_name, level in LEVELS.items():
        for hold in HOLDS:
            name = f"held_{level_name}_{hold * 1e6:g}us".replace(".", "p")
            stands.append((level_name, hold, name, stand_deck(env, f"{name}_stand", level, hold)))
    run_all([(deck, ["hold.raw"]) for *_, deck in stands])

    runs = [(level_name, None, start_deck(env, f"held_{level_name}_reference", level, RELEASES[-1]))
            for level_name in LEVELS]
    runs += [(level_name, hold, started_deck(env, name, LEVELS[level_name], stand.file("hold.raw")))
             for level_name, hold, name, stand in stands]
    run_all([(deck, ["start.dat"]) for _, _, deck in runs])

    references, total, worst_spread = {}, 0, 0.0
    for level_name, hold, deck in runs:
        if hold is None:
            references[level_name], _ = load_phases(env, deck, stop_time(RELEASES[-1]))
            inform(f"held {level_name}, reference: loads after clk_div4 rises "
                   f"{describe(references[level_name])} clock periods")
            continue
        phases, spread = load_phases(env, deck, stop_time(HOLD_RELEASE))
        bad = misplaced(phases, references[level_name])
        total += bad
        worst_spread = max(worst_spread, spread)
        inform(f"held {level_name}, div_rst falls at {HOLD_RELEASE * 1e9:g} ns, clocks start {hold * 1e6:g} us later: "
               f"loads after clk_div4 rises {describe(phases)} clock periods, {bad} out of order")

    print_figure("holds_checked", len(stands))
    print_figure("deserialisers_out_of_order", total)
    print_figure("load_spread_ps", worst_spread * 1e12)


# RECORDS
# make clock-start records the clock_start_run mode at each corner and make clock-hold
# the clock_hold_run mode, and the sign-off benches clock_start and clock_hold read the
# record of their own corner.
RECORDS = {"clock_start_run": (benchlib.ROOT / "runs" / "clock_start", "clock-start",
                               ("releases_checked", "deserialisers_out_of_order", "load_spread_ps")),
           "clock_hold_run": (benchlib.ROOT / "runs" / "clock_hold", "clock-hold",
                              ("holds_checked", "deserialisers_out_of_order", "load_spread_ps"))}


def read_record(path, corner, netlist, mode="clock_start_run"):
    """(commit, {figure: value}) of a record of mode at corner on netlist."""
    _, target, names = RECORDS[mode]
    lines, command, commit, status = open_record(path, target, "a record", 4)
    words = command.split()
    at_corner = "--corner" in words and words[words.index("--corner") + 1:][:1] == [corner]
    if mode not in words or not at_corner:
        raise BenchError(f"{path.name} is not a record of {mode} at {corner}: {command}")
    if "--at" in words:
        raise BenchError(f"{path.name} moves the corner: {command}")
    if status != 0:
        raise BenchError(f"the run of {path.name} exited with status {status}")
    check_digest(path, lines, netlist, target)

    figures = record_figures(path, lines)
    repeated = [name for name, values in figures.items() if len(values) > 1]
    if repeated:
        raise BenchError(f"{path.name} gives {', '.join(repeated)} twice")
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"{path.name} holds no {', '.join(missing)}")
    return commit, {name: values[0] for name, values in figures.items()}


def read_mode(env, mode, what):
    folder, _, names = RECORDS[mode]
    path = folder / f"{env.corner}.txt"
    commit, figures = read_record(path, env.corner, env.netlist, mode)
    inform(f"{path.relative_to(benchlib.ROOT)}: {what} at {env.corner}, commit {commit[:7]}")
    for name in names:
        print_figure(name, figures[name])


def record(env):
    read_mode(env, "clock_start_run", "clock start")


def hold_record(env):
    read_mode(env, "clock_hold_run", "clocks standing after the release")
