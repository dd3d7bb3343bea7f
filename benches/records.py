import hashlib
import re

import benchlib
from benchlib import BenchError

# A record of a make target starts with its command and commit, and ends with the
# digest of its run's netlist and the exit status.
COMMAND_LINE = re.compile(r"^\$ (.*)$")
COMMIT_LINE = re.compile(r"^at commit ([0-9a-f]{40})$")
STATUS_LINE = re.compile(r"^exit status (-?\d+)$")
DIGEST_LINE = re.compile(r"^netlist sha256 ([0-9a-f]{64})$")


def netlist_digest(path):
    """sha256 of the netlist without its comment lines, which name the bench."""
    lines = [line for line in path.read_text().splitlines() if not line.lstrip().startswith("*")]
    return hashlib.sha256("".join(line + "\n" for line in lines).encode()).hexdigest()


def open_record(path, target, what, least_lines):
    """(lines, command words, commit, exit status) of the record at path."""
    if not path.is_file():
        raise BenchError(f"{path.relative_to(benchlib.ROOT)} does not exist (make {target})")
    lines = path.read_text(errors="replace").splitlines()
    if len(lines) < least_lines:
        raise BenchError(f"{path.name} holds {len(lines)} lines, not {what}")
    command = COMMAND_LINE.match(lines[0])
    commit = COMMIT_LINE.match(lines[1])
    if not command or not commit:
        raise BenchError(f"{path.name} does not start with the command and commit lines")
    statuses = [int(match.group(1)) for match in map(STATUS_LINE.match, lines) if match]
    if len(statuses) != 1 or not STATUS_LINE.match(lines[-1]):
        raise BenchError(f"{path.name} does not end with a single exit status line")
    return lines, command.group(1), commit.group(1), statuses[0]


def check_digest(path, lines, netlist, target):
    """A record holds only for the circuit that it ran."""
    digest = DIGEST_LINE.match(lines[-2])
    if not digest:
        raise BenchError(f"{path.name} holds no netlist digest before its exit status")
    if digest.group(1) != netlist_digest(netlist):
        raise BenchError(f"{path.name} was run on another netlist than this corner's (make -B {target})")


def record_figures(path, lines):
    """{figure: [values in order]} between the head and the digest."""
    figures = {}
    for line in lines[2:-2]:
        match = benchlib.FIGURE_LINE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
        elif re.match(r"^\s*[A-Za-z_]\w*\s*=", line):
            raise BenchError(f"{path.name}: unread figure line '{line.strip()}'")
    return figures
