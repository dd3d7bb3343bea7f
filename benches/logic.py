import subprocess

import benchlib
from benchlib import BenchError, inform, parse_figures, print_figure

CASES = benchlib.ROOT / "tests" / "cases" / "logic"


def _run(argv, what):
    result = subprocess.run(argv, cwd=benchlib.ROOT, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    if result.stderr.strip():
        inform(result.stderr.rstrip())
    if result.returncode != 0:
        raise BenchError(f"{what} failed with exit code {result.returncode}")
    return result.stdout


def _figure(figures, name, what):
    if name not in figures:
        raise BenchError(f"{what} printed no {name}")
    return figures[name]


def run(env):
    start_cpu = benchlib.cpu_seconds()

    # The model is rebuilt here when the logic changed since the last build, so the
    # cases always run the logic that is in the tree.
    _run(["make", "-s", "-C", "model", "VERILATOR_JOBS=1"], "building the model")
    if not benchlib.MODEL_TOOL.is_file():
        raise BenchError(f"{benchlib.MODEL_TOOL} is missing")

    cases = sorted(CASES.glob("*.case"))
    if not cases:
        raise BenchError(f"no cases in {CASES}")
    model = parse_figures(_run([str(benchlib.MODEL_TOOL), "logic"] + [str(path) for path in cases], "hibex-model logic"))
    failures = _figure(model, "failures", "hibex-model logic")
    count = _figure(model, "cases", "hibex-model logic")
    if count != len(cases):
        raise BenchError(f"hibex-model logic ran {count:g} of {len(cases)} cases")

    reset = parse_figures(_run(["make", "-s", "logic-reset"], "the Icarus reset test"))
    unknown = _figure(reset, "unknown_outputs", "the Icarus reset test")

    inform(f"logic bench: {benchlib.cpu_seconds() - start_cpu:.1f} s CPU in its tools")
    print_figure("failures", failures)
    print_figure("cases", count)
    print_figure("unknown_outputs", unknown)
