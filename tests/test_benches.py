import sys
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import benchlib  # noqa: E402
import clock_sweep  # noqa: E402
import decks  # noqa: E402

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
