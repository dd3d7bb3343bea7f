import contextlib
import fcntl
import hashlib
import json
import os
import re
import resource
import subprocess
import sys
import tempfile
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
MEASURE_TOOL = ROOT / "build" / "bin" / "hibex-measure"
SHARED = ROOT / "build" / "shared"

# The script benches time everything that follows the data from UI. The plain
# decks in benches/ keep 1.6 Gb/s whatever HIBEX_BIT_RATE (bits a second) says.
BIT_RATE = float(os.environ.get("HIBEX_BIT_RATE") or 1.6e9)
if not 1e8 <= BIT_RATE <= 1e10:
    raise SystemExit(f"HIBEX_BIT_RATE {BIT_RATE:g} is no bit rate in bits a second")
UI = 1 / BIT_RATE
PRBS7_BITS = 127

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eEinfaINFA]+)\s*$")

# ngspice prints these for failures that still leave an exit code of zero
NGSPICE_FAILURES = (
    re.compile(r"^\s*Error", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"could not find a valid modelname", re.IGNORECASE),
    re.compile(r"unknown subckt", re.IGNORECASE),
    re.compile(r"singular matrix", re.IGNORECASE),
    re.compile(r"no convergence", re.IGNORECASE),
    re.compile(r"^\s*\w+\s+failed\s*$"),
)


class BenchError(Exception):
    pass


@dataclass
class Environment:
    header: Path
    netlist: Path
    folder: Path
    corner: str
    vdd: float
    temp: float
    process: str
    res: str
    cap: str

    def is_typical_reference(self):
        typical = ("", "typ", "nom", "typical")
        return (self.process in ("tt", "") and self.res in typical and self.cap in typical
                and abs(self.temp - 27.0) < 1e-9 and abs(self.vdd - 1.8) < 1e-9
                and _model_lines(typical_header(self.header_text())) == _model_lines(self.header_text()))

    def header_text(self):
        return self.header.read_text()


def _model_lines(text):
    """The header without its temperature and supply lines, which are compared as numbers."""
    return [line for line in text.splitlines()
            if not re.match(r"\s*\.(temp\s|param\s+vdd\s*=)", line, re.IGNORECASE)]


def _required(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set")
    return value


def environment():
    header = Path(_required("SIGNOFF_HEADER")).resolve()
    netlist = Path(_required("SIGNOFF_NETLIST")).resolve()
    folder = Path(_required("SIGNOFF_DIR")).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"{path} does not exist")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")

    text = header.read_text()
    vdd = os.environ.get("SIGNOFF_VDD") or _header_value(text, r"^\s*\.param\s+vdd\s*=\s*([-+0-9.eE]+)")
    temp = os.environ.get("SIGNOFF_TEMP") or _header_value(text, r"^\s*\.temp\s+([-+0-9.eE]+)")
    if vdd is None or temp is None:
        raise BenchError("neither the environment nor the header gives vdd and temp")
    return Environment(
        header=header,
        netlist=netlist,
        folder=folder,
        corner=os.environ.get("SIGNOFF_CORNER", "unnamed"),
        vdd=float(vdd),
        temp=float(temp),
        process=os.environ.get("SIGNOFF_PROCESS", "").lower(),
        res=os.environ.get("SIGNOFF_RES", "").lower(),
        cap=os.environ.get("SIGNOFF_CAP", "").lower(),
    )


def _header_value(text, pattern):
    match = re.search(pattern, text, re.IGNORECASE | re.MULTILINE)
    return match.group(1) if match else None


def header_vdd(env):
    """The supply that the environment's header itself sets."""
    value = _header_value(env.header_text(), r"^\s*\.param\s+vdd\s*=\s*([-+0-9.eE]+)")
    if value is None:
        raise BenchError(f"{env.header} sets no vdd parameter")
    return float(value)


# TYPICAL REFERENCE HEADER

_TYPICAL_SUBSTITUTIONS = (
    (r"parameters_fet_\w+\.spice", "parameters_fet_tt.spice"),
    (r"parameters_res_\w+\.spice", "parameters_res_nom.spice"),
    (r"parameters_cap_\w+\.spice", "parameters_cap_nom.spice"),
    (r"corners/(tt|ss|ff|sf|fs)\.spice", "corners/tt.spice"),
    (r"corners/(tt|ss|ff|sf|fs)/", "corners/tt/"),
    (r"rescap/res_\w+?__cap_\w+?(__lin)?\.spice",
     lambda match: "rescap/res_typical__cap_typical" + (match.group(1) or "") + ".spice"),
    (r"^(\s*\.lib\s+\S+\s+)(tt|ss|ff|sf|fs)(_mm)?\s*$", lambda match: match.group(1) + "tt" + (match.group(3) or "")),
    (r"^(\s*\.temp\s+).*$", r"\g<1>27"),
    (r"^(\s*\.param\s+vdd\s*=\s*)\S+", r"\g<1>1.8"),
)


def typical_header(text):
    """The corner's header with typical sections, 27 C and vdd = 1.8 V."""
    for pattern, replacement in _TYPICAL_SUBSTITUTIONS:
        text = re.sub(pattern, replacement, text, flags=re.MULTILINE)
    if not re.search(r"^\s*\.temp\s", text, re.MULTILINE):
        text += "\n.temp 27\n"
    if not re.search(r"^\s*\.param\s+vdd\s*=", text, re.MULTILINE):
        text += "\n.param vdd=1.8\n"
    return text


def reference_environment(env):
    """The typical reference in its own subfolder, with its own header."""
    folder = env.folder / "reference"
    folder.mkdir(exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    header = folder / "typical_header.spice"
    header.write_text(typical_header(env.header_text()))
    return Environment(header=header, netlist=env.netlist, folder=folder, corner="tt_reference",
                       vdd=1.8, temp=27.0, process="tt", res="nom", cap="nom")


# SHARED RESULTS

def source_digest():
    """Digest of the bench sources and the measurement tool, so that a shared result
    never outlives a change to the code that made it."""
    digest = hashlib.sha256()
    paths = sorted(path for path in BENCHES.iterdir() if path.is_file() and path.suffix in (".py", ".sp", ".pwl"))
    for path in paths + [MEASURE_TOOL]:
        digest.update(path.name.encode())
        digest.update(path.read_bytes() if path.is_file() else b"missing")
    version = subprocess.run(["ngspice", "--version"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    digest.update(version.stdout.encode())
    return digest.hexdigest()


def code_lines(text):
    """A netlist's text without its comment lines, which name the bench."""
    return "\n".join(line for line in text.splitlines() if not line.lstrip().startswith("*")) + "\n"


def header_key(text):
    """A header's code lines with every number written one way, since `--at temp=27`
    writes `.temp 27.0` where the corner's own header has `.temp 27`."""
    number = r"(?<![\w.])[-+]?\d+(\.\d*)?([eE][-+]?\d+)?(?![\w.])"
    return re.sub(number, lambda match: repr(float(match.group(0))), code_lines(text))


def corner_key(env):
    """Header and netlist of a run without their comment lines."""
    return code_lines(env.header_text()) + code_lines(env.netlist.read_text())


def subckt_blocks(text, names):
    """The .subckt ... .ends blocks of text that define names, in the order given."""
    found = {}
    for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends\b[^\n]*\n?", text, re.MULTILINE | re.DOTALL | re.IGNORECASE):
        found.setdefault(match.group(1).lower(), match.group(0))
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise BenchError("no subcircuit " + ", ".join(missing) + " in the netlist")
    return "".join(found[name.lower()] for name in names)


def shared_result(kind, key_text, compute):
    """compute(files)'s result (a dict of numbers), made once for every bench run that
    asks for the same kind and key on this machine; files is a folder that keeps the
    waveforms that go with it.

    The key must hold every input of the computation: header, netlist and sources. A
    run that finds another computing the same key waits on its lock and then reads its
    result, so it repeats no simulation. If the other run fails, the next one computes
    it itself. Returns (result, files, True when another run made it)."""
    # the rate sets every bench time, so no result crosses rates
    key_text = f"bit rate {BIT_RATE!r}\n" + key_text
    digest = hashlib.sha256((key_text + source_digest()).encode()).hexdigest()[:32]
    folder = SHARED / kind
    folder.mkdir(parents=True, exist_ok=True)
    result = folder / f"{digest}.json"
    files = folder / digest
    lock_path = folder / f"{digest}.lock"
    with open(lock_path, "w") as lock:
        try:
            fcntl.flock(lock, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            # A leading run lends its rank to the run that is making the result.
            marker = folder / f"{lock_path.name}.wanted.{os.getpid()}"
            if _current_rank(0) == LEAD_RANK:
                marker.touch()
            try:
                fcntl.flock(lock, fcntl.LOCK_EX)
            finally:
                marker.unlink(missing_ok=True)
        if result.is_file():
            return json.loads(result.read_text()), files, True
        files.mkdir(exist_ok=True)
        with _making_lock:
            _making.add(lock_path)
        try:
            value = compute(files)
        finally:
            with _making_lock:
                _making.discard(lock_path)
        partial = folder / f"{digest}.json.{os.getpid()}"
        partial.write_text(json.dumps(value, indent=1) + "\n")
        partial.replace(result)
        return value, files, False


# DECKS

def bias_source_lines():
    """The bench's reference current, 50 uA behind 1 Mohm to ground, in every bench."""
    return "Iref 0 iref 50u\nRref iref 0 1meg"


def control_block(lines):
    body = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=9"]
    body += list(lines)
    return ".control\n" + "\n".join(body) + "\nquit\n.endc\n"


def write_deck(env, name, body, header=None, includes=(), netlist=None):
    header_path = Path(header) if header else env.header
    netlist_path = Path(netlist) if netlist else env.netlist
    lines = [f"* hibex {name} {env.corner}", f".include {header_path}", f".include {netlist_path}"]
    lines += [f".include {Path(path).resolve()}" for path in includes]
    deck = env.folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n\n" + body.rstrip() + "\n.end\n")
    return deck


# NGSPICE

_cpu_total = 0.0
_cpu_lock = threading.Lock()
_thread = threading.local()


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_process(argv, cwd=None):
    """(exit code, stdout, stderr, CPU seconds) of one child process.

    The CPU is read from that child's own usage, so that simulations running side
    by side in other threads (the clock sweep beside the gain-loop search) are not
    counted in it."""
    global _cpu_total
    with tempfile.TemporaryFile("w+") as out, tempfile.TemporaryFile("w+") as err:
        process = subprocess.Popen(argv, cwd=cwd, stdin=subprocess.DEVNULL, stdout=out, stderr=err, text=True)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        out.seek(0)
        err.seek(0)
        stdout, stderr = out.read(), err.read()
    spent = usage.ru_utime + usage.ru_stime
    with _cpu_lock:
        _cpu_total += spent
    _thread.cpu = thread_cpu_seconds() + spent
    return process.returncode, stdout, stderr, spent


def thread_cpu_seconds():
    """CPU of the child processes that the calling thread has run."""
    return getattr(_thread, "cpu", 0.0)


def in_thread(name, function, *args):
    """function(*args) started in a thread of its own; returns its future. Each ngspice
    run that it makes still has one thread."""
    pool = ThreadPoolExecutor(max_workers=1, thread_name_prefix=name)
    future = pool.submit(function, *args)
    pool.shutdown(wait=False)
    return future


def run_ngspice_all(runs, side_by_side=2, rank_offset=0):
    """run_ngspice for each (deck, outputs), side_by_side at a time, in the order given.
    The calling thread's CPU counts every run."""
    def one(run):
        deck, outputs = run
        before = thread_cpu_seconds()
        log = run_ngspice(deck, outputs, rank_offset)
        return log, thread_cpu_seconds() - before

    with ThreadPoolExecutor(max_workers=side_by_side) as pool:
        results = list(pool.map(one, runs))
    _thread.cpu = thread_cpu_seconds() + sum(spent for _, spent in results)
    return [log for log, _ in results]


# SIMULATION SLOTS
# The sign-off run starts a bench in each of its slots, and a bench runs up to four
# simulations side by side, so the benches together would start two or three ngspice
# runs a core. Every bench on the machine takes one of these slots, a lock file each,
# for each ngspice run, so that no more simulations run than the machine has cores.
#
# The lanes' runs set the sign-off run's wall time, so waiting runs take slots in the
# order of their rank, and by arrival within a rank: the lane's own runs first, then
# the lane's code sweep, then every other bench's. A run that makes a shared result
# for which a lane is waiting takes the lane's rank. A sweep segment holds its slot
# for minutes, so while a lane runs, runs of the later ranks leave LEAD_RESERVE slots
# to the lane's own.
SLOT_FOLDER = Path(tempfile.gettempdir()) / f"hibex-simulation-slots-{os.getuid()}"
SLOT_POLL = 0.25  # s between looks at the slots
LEAD_RANK, OTHER_RANK = 0, 2
SWEEP_RANK_OFFSET = 1
LEAD_RESERVE = 2

_rank = {"base": OTHER_RANK}
_making = set()  # lock files of the shared results that this process is making
_making_lock = threading.Lock()


def lead_the_slots():
    """Called by the lane bench: its runs and the shared results it waits for come first."""
    _rank["base"] = LEAD_RANK
    SLOT_FOLDER.mkdir(parents=True, exist_ok=True)
    (SLOT_FOLDER / f"lead.{os.getpid()}").touch()


def _live(folder, pattern, pid_of):
    """Markers under folder whose process still runs; those of ended processes are removed."""
    count = 0
    for marker in folder.glob(pattern):
        if _alive(pid_of(marker)):
            count += 1
        else:
            marker.unlink(missing_ok=True)
    return count


def _reserve(rank):
    """Slots that a run of this rank must leave free: what the lead reserve lacks while a
    lane runs."""
    if rank == LEAD_RANK or not _live(SLOT_FOLDER, "lead.*", lambda marker: int(marker.name.split(".", 1)[1])):
        return 0
    held = _live(SLOT_FOLDER, "*.held_by_lead", lambda marker: int(marker.read_text() or 0))
    return max(0, LEAD_RESERVE - held)


def slot_count():
    return int(os.environ.get("HIBEX_SIMULATION_SLOTS") or len(os.sched_getaffinity(0)))


def _alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True


def _wanted(lock_path):
    """True while a leading run waits for the shared result behind lock_path."""
    return _live(lock_path.parent, lock_path.name + ".wanted.*", lambda marker: int(marker.name.rsplit(".", 1)[1])) > 0


def _current_rank(offset):
    with _making_lock:
        making = list(_making)
    if _rank["base"] == LEAD_RANK or any(_wanted(path) for path in making):
        return LEAD_RANK + offset
    return OTHER_RANK


def _queue_head(queue):
    entries = []
    for entry in queue.iterdir():
        fields = entry.name.split("-")
        if len(fields) != 4 or not _alive(int(fields[2])):
            entry.unlink(missing_ok=True)
            continue
        entries.append((int(fields[0]), int(fields[1]), entry.name))
    return min(entries)[2] if entries else None


@contextlib.contextmanager
def simulation_slot(rank_offset=0):
    queue = SLOT_FOLDER / "queue"
    queue.mkdir(parents=True, exist_ok=True)
    arrival = time.time_ns()
    tag = f"{arrival:020d}-{os.getpid()}-{threading.get_ident()}"
    entry = queue / f"{_current_rank(rank_offset)}-{tag}"
    entry.touch()
    try:
        while True:
            rank = _current_rank(rank_offset)
            if not entry.name.startswith(f"{rank}-"):
                moved = queue / f"{rank}-{tag}"
                entry.rename(moved)
                entry = moved
            if _queue_head(queue) == entry.name:
                reserve = _reserve(rank)
                free = []
                for index in range(slot_count()):
                    handle = open(SLOT_FOLDER / f"{index}.lock", "w")
                    try:
                        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                    except BlockingIOError:
                        handle.close()
                        continue
                    free.append((index, handle))
                    if len(free) > reserve:
                        break
                if len(free) > reserve:
                    index, handle = free.pop()
                    for _, other in free:
                        other.close()
                    entry.unlink(missing_ok=True)
                    held = SLOT_FOLDER / f"{index}.held_by_lead"
                    if rank == LEAD_RANK:
                        held.write_text(str(os.getpid()))
                    try:
                        yield index
                    finally:
                        if rank == LEAD_RANK:
                            held.unlink(missing_ok=True)
                        handle.close()
                    return
                for _, other in free:
                    other.close()
            time.sleep(SLOT_POLL)
    finally:
        entry.unlink(missing_ok=True)


def run_ngspice(deck, outputs=(), rank_offset=0):
    deck = Path(deck)
    log = deck.with_suffix(".log")
    for output in outputs:
        Path(output).unlink(missing_ok=True)
    start_wall = time.monotonic()
    with simulation_slot(rank_offset):
        returncode, stdout, stderr, spent = run_process(["ngspice", "-b", "-o", str(log), deck.name], cwd=deck.parent)
    inform(f"{deck.name}: {spent:.1f} s CPU, {time.monotonic() - start_wall:.1f} s wall")

    text = (log.read_text(errors="replace") if log.exists() else "") + stdout + stderr
    failures = [line.strip() for line in text.splitlines()
                if any(pattern.search(line) for pattern in NGSPICE_FAILURES)]
    if returncode != 0 or failures:
        detail = "; ".join(failures[:5]) or f"exit code {returncode}"
        raise BenchError(f"ngspice failed on {deck.name} ({detail}), see {log}")
    for output in outputs:
        if not Path(output).is_file() or Path(output).stat().st_size == 0:
            raise BenchError(f"ngspice wrote no {Path(output).name} from {deck.name}, see {log}")
    return log


def total_cpu_seconds():
    return _cpu_total


# MEASUREMENTS

def _option_value(value):
    if isinstance(value, (list, tuple)):
        return ",".join(_option_value(item) for item in value)
    if isinstance(value, float):
        return repr(value)
    return str(value)


def measure(command, **options):
    if not MEASURE_TOOL.is_file():
        raise BenchError(f"{MEASURE_TOOL} is missing (make -C measure)")
    argv = [str(MEASURE_TOOL), command]
    for key, value in options.items():
        if value is None:
            continue
        argv += ["--" + key.replace("_", "-"), _option_value(value)]
    result = subprocess.run(argv, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"hibex-measure {command} failed: {result.stderr.strip()}")
    figures = parse_figures(result.stdout)
    if not figures:
        raise BenchError(f"hibex-measure {command} printed no figures")
    return figures


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def read_wave(path):
    import numpy

    path = Path(path)
    with path.open() as handle:
        names = handle.readline().split()
    data = numpy.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] == 0 or data.shape[1] != len(names):
        raise BenchError(f"{path.name}: {data.shape[1]} columns against {len(names)} names")
    return {name: data[:, index] for index, name in enumerate(names)}


# OUTPUT

def print_figure(name, value):
    if value is None or value != value:
        raise BenchError(f"{name} has no value")
    print(f"{name} = {value:.6g}", flush=True)


def inform(text):
    """Progress and notes go to stderr, so that stdout holds figures only."""
    print(text, file=sys.stderr, flush=True)


def main(modes):
    if len(sys.argv) != 2 or sys.argv[1] not in modes:
        inform(f"usage: {sys.argv[0]} {'|'.join(sorted(modes))}")
        return 2
    try:
        env = environment()
        inform(f"{sys.argv[1]} at {env.corner}: vdd {env.vdd} V, {env.temp} C, {BIT_RATE / 1e9:g} Gb/s")
        modes[sys.argv[1]](env)
    except BenchError as error:
        inform(f"error: {error}")
        return 1
    finally:
        inform(f"CPU of the ngspice and model runs {total_cpu_seconds():.1f} s")
    return 0
