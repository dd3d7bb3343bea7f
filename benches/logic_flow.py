import json
import re
import time

import benchlib
from benchlib import BenchError, inform, print_figure, run_process

FLOW_SCRIPT = benchlib.ROOT / "flow" / "run.sh"
DESIGN = ("sky130hd", "hibex_logic", "base")

TABLE_LINE = re.compile(r"^hibex_logic (\w+) (setup|hold)$")
GROUP_LINE = re.compile(r"^(\S.*?)\s+([-+]?[0-9]+\.[0-9]+)$")
CLOCK_LINE = re.compile(r"^(\w+)\s+([0-9.]+)\s+[0-9.]+\s+[0-9.]+(?:\s+\(generated\))?\s*$")
DERATE_LINE = re.compile(r"^set_timing_derate\s+(.*?)\s+([0-9.]+)\s*$")
CPU_LINE = re.compile(r"CPU time: user ([0-9.]+) sys ([0-9.]+)")


def _read(path, what):
    if not path.is_file():
        raise BenchError(f"the flow wrote no {what} ({path})")
    return path.read_text(errors="replace")


def corner_slacks(text, corners):
    """Worst setup and hold slack of each corner, the least of the path groups' worst
    slacks that the final report's STA printed for that corner."""
    groups = {}
    table = None
    for line in text.splitlines():
        line = line.strip()
        match = TABLE_LINE.match(line)
        if match:
            table = (match.group(1), match.group(2))
            groups[table] = []
            continue
        if table is None or line.startswith("Group") or line.startswith("---"):
            continue
        if not line:
            if groups[table]:
                table = None
            continue
        match = GROUP_LINE.match(line)
        if not match:
            raise BenchError(f"unparsed line in the {table[0]} {table[1]} slacks: {line}")
        groups[table].append(float(match.group(2)))
    slacks = {}
    for corner in corners:
        for kind in ("setup", "hold"):
            if not groups.get((corner, kind)):
                raise BenchError(f"the final report gives no {kind} slack at the {corner} corner")
            slacks[(corner, kind)] = min(groups[(corner, kind)])
    return slacks


def clock_periods(text):
    """Clock periods (ns) from the final report's clock table."""
    periods = {}
    inside = False
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("Clock") and "Period" in line:
            inside = True
            continue
        if not inside or not line or line.startswith("-"):
            continue
        match = CLOCK_LINE.match(line)
        if not match:
            inside = False
            continue
        periods[match.group(1)] = float(match.group(2))
    return periods


def derate_percent(text):
    """The smallest early and late derate of cells and nets in the flow's final SDC."""
    found = {}
    for line in text.splitlines():
        match = DERATE_LINE.match(line.strip())
        if not match:
            continue
        options = match.group(1).split()
        value = float(match.group(2))
        if "-clock" in options or "-data" in options or any(not option.startswith("-") for option in options):
            raise BenchError(f"unexpected derate in the final SDC: {line.strip()}")
        kinds = [kind for kind in ("-cell_delay", "-net_delay") if kind in options] or ["-cell_delay", "-net_delay"]
        sides = [side for side in ("-early", "-late") if side in options]
        if len(sides) != 1:
            raise BenchError(f"derate with no single side in the final SDC: {line.strip()}")
        for kind in kinds:
            found[(sides[0], kind)] = value
    percents = []
    for side in ("-early", "-late"):
        for kind in ("-cell_delay", "-net_delay"):
            if (side, kind) not in found:
                raise BenchError(f"the final SDC sets no {side[1:]} {kind[1:]} derate")
            value = found[(side, kind)]
            percents.append(100 * (1 - value) if side == "-early" else 100 * (value - 1))
    return round(min(percents), 4)


def route_violations(work):
    platform, design, variant = DESIGN
    metrics = json.loads(_read(work / "logs" / platform / design / variant / "5_2_route.json",
                               "detailed-route metrics"))
    # An antenna left after the router's own repair is a violation of the routed block too.
    keys = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
    missing = [key for key in keys if key not in metrics]
    if missing:
        raise BenchError(f"the detailed-route metrics hold no {', '.join(missing)}")
    return sum(float(metrics[key]) for key in keys)


def flow_cpu_seconds(work):
    """CPU of every step of the flow, from the flow's own logs."""
    platform, design, variant = DESIGN
    total = 0.0
    for log in sorted((work / "logs" / platform / design / variant).glob("*.log")):
        match = CPU_LINE.search(log.read_text(errors="replace"))
        if match:
            total += float(match.group(1)) + float(match.group(2))
    return total


def run(env):
    work = env.folder / "flow"
    start = time.monotonic()
    returncode, stdout, stderr, spent = run_process(["sh", str(FLOW_SCRIPT), str(work)], cwd=benchlib.ROOT)
    (env.folder / "flow.log").write_text(stdout + stderr)
    inform(f"stock flow: {spent:.1f} s CPU in this run, {time.monotonic() - start:.1f} s wall, "
           f"{flow_cpu_seconds(work):.0f} s CPU in the flow's steps by their logs")
    if returncode != 0:
        raise BenchError(f"the flow failed with exit code {returncode}, see {env.folder / 'flow.log'}")

    platform, design, variant = DESIGN
    report = _read(work / "logs" / platform / design / variant / "6_report.log", "final report log")
    slacks = corner_slacks(report, ("slow", "fast"))
    periods = clock_periods(report)
    for clock in ("clk_div4", "word_clk"):
        if clock not in periods or periods[clock] <= 0:
            raise BenchError(f"the final report's clock table has no period for {clock}")
    derate = derate_percent(_read(work / "results" / platform / design / variant / "6_final.sdc", "final SDC"))
    violations = route_violations(work)

    print_figure("setup_slack_slow_ns", slacks[("slow", "setup")])
    print_figure("hold_slack_slow_ns", slacks[("slow", "hold")])
    print_figure("setup_slack_fast_ns", slacks[("fast", "setup")])
    print_figure("hold_slack_fast_ns", slacks[("fast", "hold")])
    print_figure("derate_pct", derate)
    print_figure("word_clock_mhz", 1000 / periods["word_clk"])
    print_figure("capture_clock_mhz", 1000 / periods["clk_div4"])
    print_figure("route_violations", violations)
