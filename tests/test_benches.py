import sys
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import agc  # noqa: E402
import benchlib  # noqa: E402
import clock_sweep  # noqa: E402
import decks  # noqa: E402
import prbs7_pwl  # noqa: E402
import pytest  # noqa: E402

HEADER = """* run at tt, 1.8 V, 27 C
.param MC_MM_SWITCH=0
.include /kit/parameters_fet_tt.spice
.include /kit/parameters_res_nom.spice
.include /kit/parameters_cap_nom.spice
.include /kit/corners/tt.spice
.temp 27
.param vdd=1.8
"""


def environment(tmp_path, header, temp=27.0, vdd=1.8):
    path = tmp_path / "header.spice"
    path.write_text(header)
    return benchlib.Environment(header=path, netlist=path, folder=tmp_path, corner="tt", vdd=vdd, temp=temp,
                                process="tt", res="nom", cap="nom")


def test_the_sweep_makes_every_code_change_once_and_reads_its_first_code_again():
    codes = clock_sweep.sweep_codes()
    changes = list(zip(codes, codes[1:]))
    assert sorted(changes) == sorted((code, (code + 1) % decks.PI_CODES) for code in range(decks.PI_CODES))
    assert codes[0] == codes[-1]


def test_a_temperature_written_as_a_float_is_still_the_typical_reference(tmp_path):
    assert environment(tmp_path, HEADER.replace(".temp 27", ".temp 27.0")).is_typical_reference()


def test_another_corner_is_not_the_typical_reference(tmp_path):
    assert not environment(tmp_path, HEADER.replace("_tt", "_ss").replace("tt.spice", "ss.spice")).is_typical_reference()
    assert not environment(tmp_path, HEADER.replace(".temp 27", ".temp 150"), temp=150.0).is_typical_reference()


def test_sign_magnitude_codes():
    assert decks.trim_bits(-15) == [1, 1, 1, 1, 1]
    assert decks.trim_bits(6) == [0, 0, 1, 1, 0]
    assert decks.sign_magnitude(-31, 6) == [1, 1, 1, 1, 1, 1]
    assert decks.sign_magnitude(40, 6) == [0, 1, 1, 1, 1, 1]


def test_a_deck_runs_in_a_folder_of_its_own(tmp_path):
    env = environment(tmp_path, HEADER)
    first, second = decks.Deck(env, "first").write("R1 a 0 1k", []), decks.Deck(env, "second").write("R1 a 0 1k", [])
    assert first.path.parent != second.path.parent
    assert (first.folder / ".spiceinit").read_text() == "set num_threads=1\n"
    assert first.path.read_text().startswith("* hibex first tt\n")


def test_a_bench_runs_no_more_simulations_at_once_than_its_limit(tmp_path, monkeypatch):
    running, most = [0], [0]
    lock = threading.Lock()

    def process(argv, cwd=None):
        with lock:
            running[0] += 1
            most[0] = max(most[0], running[0])
        time.sleep(0.05)
        with lock:
            running[0] -= 1
        return 0, "", "", 0.0

    monkeypatch.setattr(benchlib, "run_process", process)
    env = environment(tmp_path, HEADER)
    runs = [(decks.Deck(env, f"deck{index}").write("R1 a 0 1k", []), []) for index in range(3 * benchlib.SIMULATIONS)]
    benchlib.run_all(runs)
    assert most[0] == benchlib.SIMULATIONS


def test_a_behavioural_pattern_has_the_same_corners(tmp_path):
    points = [(0.0, 0.0), (1e-9, 0.4), (2e-9, -0.4)]
    prbs7_pwl.write_pwl(tmp_path / "source.pwl", points)
    prbs7_pwl.write_pwl(tmp_path / "behavioural.pwl", points, breakpoints=False)
    source = (tmp_path / "source.pwl").read_text().splitlines()
    behavioural = (tmp_path / "behavioural.pwl").read_text().splitlines()
    assert source[0].startswith("Vpattern pattern_p pattern_n")
    assert behavioural[0] == "Bpattern pattern_p pattern_n v = pwl(time,"
    assert [line.replace(",", "").replace(")", "") for line in behavioural[1:]] == source[1:-1]
    assert behavioural[-1].endswith(")")


def test_the_rectified_loss_grows_as_the_response_loses_its_high_frequencies():
    harmonics = agc.SHAPE_HARMONICS + 1
    frequencies = [index / agc.PERIOD for index in range(harmonics)]
    # A response cut flat at the bit rate rings at every edge, which costs about 1 dB.
    flat = agc.rectified_loss_db([1.0] * harmonics)
    pole = agc.rectified_loss_db([1 / (1 + 1j * frequency / 400e6) for frequency in frequencies])
    assert 0.5 < flat < 1.5
    assert pole > flat + 2


class HeldLoop:
    """Held runs of a loop whose current falls through zero at root, 5 nA a mV."""

    def __init__(self, root):
        self.root = root
        self.sessions = []

    def __call__(self, env, sessions, rect_start):
        self.sessions.append(sessions)
        return {name: agc.HeldRun(vctrl=vctrl, loop_current=5e-6 * (self.root - vctrl),
                                  rectifier_error=0.5 * (vctrl - self.root), swing_mvppd=400 * 10 ** ((vctrl - 0.7) * 1.5),
                                  vga_input_mvppd=220, vga_input_common_mode=1.2, replica_input_mv=168,
                                  rect=1.0, ref=1.0, slicer_common_mode=1.1)
                for runs in sessions for name, vctrl in runs}


def search_start(seed):
    levels = [0.3 + 0.02 * index for index in range(76)]
    found = agc.Survey(ref=1.0, levels=levels, gains_db=[30 * (level - 0.7) for level in levels],
                       currents=[0.0] * len(levels), losses_db=[4.0, 4.0])
    return agc.Start(found=found, rect_start=1.0, limits=(0.5, 1.6), inner=(0.52, 1.58), seed=seed)


def test_a_pair_centred_on_the_root_gives_the_restoring_points(tmp_path, monkeypatch):
    loop = HeldLoop(0.7443)
    monkeypatch.setattr(agc, "held_runs", loop)
    env = environment(tmp_path, HEADER)
    ends = (("agc_low_end", 0.5), ("agc_high_end", 1.6))
    settled = agc.settle_vctrl(env, "held", search_start(0.75), recentre=True, riders=ends)
    assert settled.vctrl == pytest.approx(0.7443, abs=1e-6)
    assert [[len(runs) for runs in sessions] for sessions in loop.sessions] == [[2, 2], [2]]
    assert sorted(settled.riders) == ["agc_high_end", "agc_low_end"]
    below, above = agc._restoring_pair(settled.vctrl, settled.runs)
    assert (below.vctrl, above.vctrl) == (settled.runs[2].vctrl, settled.runs[3].vctrl)


def test_one_ngspice_run_holds_the_first_pair_and_its_riders(tmp_path, monkeypatch):
    loop = HeldLoop(0.7443)
    monkeypatch.setattr(agc, "held_runs", loop)
    ends = (("agc_low_end", 0.5), ("agc_high_end", 1.6))
    settled = agc.settle_vctrl(environment(tmp_path, HEADER), "held", search_start(0.75), recentre=True,
                               riders=ends, split=False)
    assert [[name for name, _ in runs] for sessions in loop.sessions for runs in sessions] == [
        ["held_1", "held_2", "agc_low_end", "agc_high_end"], ["held_3", "held_4"]]
    assert [run.vctrl for run in settled.runs] == [run.vctrl for run in settled.runs if 0.5 < run.vctrl < 1.6]
    assert len(settled.runs) == 4 and sorted(settled.riders) == ["agc_high_end", "agc_low_end"]


def test_a_seed_on_the_root_needs_one_pair(tmp_path, monkeypatch):
    loop = HeldLoop(0.7443)
    monkeypatch.setattr(agc, "held_runs", loop)
    settled = agc.settle_vctrl(environment(tmp_path, HEADER), "held", search_start(0.7448), recentre=True)
    assert len(settled.runs) == 2 and agc._restoring_pair(settled.vctrl, settled.runs)


def test_the_search_fails_when_no_pair_brackets_the_root(tmp_path, monkeypatch):
    loop = HeldLoop(5.0)
    monkeypatch.setattr(agc, "held_runs", loop)
    with pytest.raises(benchlib.BenchError, match="without a pair"):
        agc.settle_vctrl(environment(tmp_path, HEADER), "held", search_start(0.75), recentre=True)
    assert len(loop.sessions) == agc.PAIR_LIMIT
