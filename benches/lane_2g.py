import re

import benchlib
from benchlib import BenchError, inform, print_figure
from records import check_digest, open_record, record_figures

RECORDS = benchlib.ROOT / "runs" / "lane_2g"
BIT_RATE = "2e9"

# figures of the lane run worth a line, in the order the lane prints them
SHOWN = ("pi_code", "dac_code", "bit_errors", "bits_compared", "edge_errors", "eye_height_mv",
         "sampling_margin_ps", "model_eye_height_mv", "eye_height_error_pct", "energy_pj_per_bit")

CPU_LINE = re.compile(r"^CPU of the ngspice and model runs ([0-9.]+) s$")


def read_record(path, corner, netlist):
    lines, command, commit, status = open_record(path, "lane-2g", "a lane record", 3)

    # HEAD AND STATUS
    words = command.split()
    if f"HIBEX_BIT_RATE={BIT_RATE}" not in words or "lane" not in words \
            or "--corner" not in words or words[words.index("--corner") + 1:][:1] != [corner]:
        raise BenchError(f"{path.name} is not a record of the lane at {corner} and {BIT_RATE} b/s: {command}")
    if not any(line.startswith(f"lane at {corner}: ") and line.endswith(" 2 Gb/s") for line in lines):
        raise BenchError(f"{path.name} holds no lane run at {corner} that reports 2 Gb/s")

    # signoff sim also exits with 1 when the lane's own rows miss at this rate. The
    # record stands then only if the lane itself ran to its end.
    finished = (lines[2].startswith(f"lane {corner}: pi_code=") and "CPU whole lane" in "\n".join(lines)
                and not any(line.startswith("error: ") for line in lines))
    if status != 0 and not (status == 1 and finished):
        raise BenchError(f"the lane run of {path.name} exited with status {status}")
    check_digest(path, lines, netlist, "lane-2g")

    # FIGURES
    figures = record_figures(path, lines)
    missing = [name for name in SHOWN if name not in figures]
    if missing:
        raise BenchError(f"{path.name} holds no {', '.join(missing)}")
    errors = figures["bit_errors"]
    if len(errors) != 1 or errors[0] < 0 or errors[0] != round(errors[0]):
        raise BenchError(f"{path.name} holds bit_errors {errors}, not one count")
    cpu = [float(match.group(1)) for match in map(CPU_LINE.match, lines) if match]
    return commit, figures, cpu, status


def run(env):
    path = RECORDS / f"{env.corner}.txt"
    commit, figures, cpu, status = read_record(path, env.corner, env.netlist)
    inform(f"{path.relative_to(benchlib.ROOT)}: lane at {BIT_RATE} b/s, commit {commit[:7]}"
           + (f", {cpu[-1]:.0f} CPU s" if cpu else "")
           + (", rows of the lane bench missed (exit status 1)" if status else ""))
    for name in SHOWN:
        for value in figures[name]:
            print_figure(name, value)
    if cpu:
        print_figure("lane_cpu_s", cpu[-1])
