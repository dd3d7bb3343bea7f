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
MODEL_TOOL = ROOT / "build" / "bin" / "hibex-model"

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
        """True where the header is the typical one but for how it writes its numbers, as
        with `--at temp=27`, which writes `.temp 27.0`."""
        text = self.header_text()
        return (abs(self.temp - 27.0) < 1e-9 and abs(self.vdd - 1.8) < 1e-9
                and _numbers_alike(typical_header(text)) == _numbers_alike(text))

    def header_text(self):
        return self.header.read_text()


def _numbers_alike(text):
    """A header's lines but its comments, with every number written one way."""
    number = r"(?<![\w.])[-+]?\d+(\.\d*)?([eE][-+]?\d+)?(?![\w.])"
    lines = [line for line in text.splitlines() if not line.lstrip().startswith("*")]
    return [re.sub(number, lambda match: repr(float(match.group(0))), line) for line in lines]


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


def run_all(runs):
    """Deck.run(outputs) for each (deck, outputs), side by side within the bench's limit.
    The calling thread's CPU counts every run."""
    def one(run):
        deck, outputs = run
        before = thread_cpu_seconds()
        log = deck.run(outputs)
        return log, thread_cpu_seconds() - before

    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        results = list(pool.map(one, runs))
    _thread.cpu = thread_cpu_seconds() + sum(spent for _, spent in results)
    return [log for log, _ in results]


# A bench runs at most this many ngspice runs at once, each with one thread.
# HIBEX_SIMULATIONS lowers it where a machine is shared.
SIMULATIONS = int(os.environ.get("HIBEX_SIMULATIONS") or 4)
if not 1 <= SIMULATIONS <= 4:
    raise SystemExit(f"HIBEX_SIMULATIONS {SIMULATIONS} is not 1 to 4")
_simulations = threading.BoundedSemaphore(SIMULATIONS)


def run_ngspice(deck, outputs=()):
    deck = Path(deck)
    log = deck.with_suffix(".log")
    for output in outputs:
        Path(output).unlink(missing_ok=True)
    with _simulations:
        start_wall = time.monotonic()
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


def echoed(log, key):
    """Rows of numbers from the echo lines 'key a b ...' of an ngspice log, in order."""
    rows = []
    for match in re.finditer(rf"^{re.escape(key)}\s+(.*)$", Path(log).read_text(errors="replace"), re.MULTILINE):
        try:
            rows.append([float(word) for word in match.group(1).split()])
        except ValueError:
            raise BenchError(f"{Path(log).name}: unreadable line '{match.group(0)}'")
    if not rows:
        raise BenchError(f"{Path(log).name} holds no '{key}' line")
    return rows


def eye_amplitude(wave, start, stop, pos="v(slc_p)", neg="v(slc_n)"):
    """Eye amplitude (V) over a window. The PRBS alignment needs an open eye, so four
    instants a quarter UI apart are tried and the one with the highest eye counts."""
    best = None
    failures = []
    for quarter in range(4):
        instant = start + (quarter + 0.5) * UI / 4
        try:
            figures = measure("eye", wave=wave, pos=pos, neg=neg, ui=UI, instant=instant, start=start, stop=stop)
        except BenchError as error:
            failures.append(str(error))
            continue
        if best is None or figures["eye_height_mv"] > best["eye_height_mv"]:
            best = figures
    if best is None:
        raise BenchError(f"no eye found in {Path(wave).name}: {failures[0]}")
    return best["eye_amplitude_mv"] / 1000


def read_wave(path):
    import numpy

    path = Path(path)
    with path.open() as handle:
        names = handle.readline().split()
    data = numpy.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] == 0 or data.shape[1] != len(names):
        raise BenchError(f"{path.name}: {data.shape[1]} columns against {len(names)} names")
    return {name: data[:, index] for index, name in enumerate(names)}


# LINK MODEL

def run_model(env, command, parameters, *options):
    if not MODEL_TOOL.is_file():
        raise BenchError(f"{MODEL_TOOL} is missing (make model)")
    argv = [str(MODEL_TOOL), command, "--parameters", str(parameters), *[str(option) for option in options]]
    returncode, stdout, stderr, spent = run_process(argv, cwd=env.folder)
    inform(f"hibex-model {command}: {spent:.1f} s CPU")
    (env.folder / f"model_{command}.log").write_text(stdout + stderr)
    if returncode != 0:
        raise BenchError(f"hibex-model {command} failed: {stderr.strip()[-400:]}")
    figures = parse_figures(stdout)
    if not figures:
        raise BenchError(f"hibex-model {command} printed no figures")
    return figures


def required(figures, name, command):
    if name not in figures:
        raise BenchError(f"hibex-model {command} printed no {name}")
    return figures[name]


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
