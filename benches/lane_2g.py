import hashlib
import re

import benchlib
from benchlib import BenchError, inform, print_figure

RECORDS = benchlib.ROOT / "runs" / "lane_2g"
BIT_RATE = "2e9"

# figures of the lane run worth a line, in the order the lane prints them
SHOWN = ("pi_code", "dac_code", "bit_errors", "bits_compared", "edge_errors", "eye_height_mv",
         "sampling_margin_ps", "model_eye_height_mv", "eye_height_error_pct", "energy_pj_per_bit")

COMMAND_LINE = re.compile(r"^\$ (.*)$")
COMMIT_LINE = re.compile(r"^at commit ([0-9a-f]{40})$")
STATUS_LINE = re.compile(r"^exit status (-?\d+)$")
DIGEST_LINE = re.compile(r"^netlist sha256 ([0-9a-f]{64})$")
CPU_LINE = re.compile(r"^CPU of the ngspice and model runs ([0-9.]+) s$")


def netlist_digest(path):
    """sha256 of the netlist without its comment lines, which name the bench."""
    lines = [line for line in path.read_text().splitlines() if not line.lstrip().startswith("*")]
    return hashlib.sha256("".join(line + "\n" for line in lines).encode()).hexdigest()


def read_record(path, corner, netlist):
    if not path.is_file():
        raise BenchError(f"{path.relative_to(benchlib.ROOT)} does not exist (make lane-2g)")
    lines = path.read_text(errors="replace").splitlines()
    if len(lines) < 3:
        raise BenchError(f"{path.name} holds {len(lines)} lines, not a lane record")

    # HEAD AND STATUS
    command = COMMAND_LINE.match(lines[0])
    commit = COMMIT_LINE.match(lines[1])
    if not command or not commit:
        raise BenchError(f"{path.name} does not start with the command and commit lines")
    words = command.group(1).split()
    if f"HIBEX_BIT_RATE={BIT_RATE}" not in words or "lane" not in words \
            or "--corner" not in words or words[words.index("--corner") + 1:][:1] != [corner]:
        raise BenchError(f"{path.name} is not a record of the lane at {corner} and {BIT_RATE} b/s: {command.group(1)}")
    if not any(line.startswith(f"lane at {corner}: ") and line.endswith(" 2 Gb/s") for line in lines):
        raise BenchError(f"{path.name} holds no lane run at {corner} that reports 2 Gb/s")
    statuses = [int(match.group(1)) for match in map(STATUS_LINE.match, lines) if match]
    if len(statuses) != 1 or not STATUS_LINE.match(lines[-1]):
        raise BenchError(f"{path.name} does not end with a single exit status line")

    # signoff sim also exits with 1 when the lane's own rows miss at this rate. The
    # record stands then only if the lane itself ran to its end.
    finished = (lines[2].startswith(f"lane {corner}: pi_code=") and "CPU whole lane" in "\n".join(lines)
                and not any(line.startswith("error: ") for line in lines))
    if statuses[0] != 0 and not (statuses[0] == 1 and finished):
        raise BenchError(f"the lane run of {path.name} exited with status {statuses[0]}")

    # A record holds only for the circuit that it ran.
    digest = DIGEST_LINE.match(lines[-2])
    if not digest:
        raise BenchError(f"{path.name} holds no netlist digest before its exit status")
    if digest.group(1) != netlist_digest(netlist):
        raise BenchError(f"{path.name} was run on another netlist than this corner's (make -B lane-2g)")

    # FIGURES
    figures = {}
    for line in lines[2:-2]:
        match = benchlib.FIGURE_LINE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
        elif re.match(r"^\s*[A-Za-z_]\w*\s*=", line):
            raise BenchError(f"{path.name}: unread figure line '{line.strip()}'")
    missing = [name for name in SHOWN if name not in figures]
    if missing:
        raise BenchError(f"{path.name} holds no {', '.join(missing)}")
    errors = figures["bit_errors"]
    if len(errors) != 1 or errors[0] < 0 or errors[0] != round(errors[0]):
        raise BenchError(f"{path.name} holds bit_errors {errors}, not one count")
    cpu = [float(match.group(1)) for match in map(CPU_LINE.match, lines) if match]
    return commit.group(1), figures, cpu, statuses[0]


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
