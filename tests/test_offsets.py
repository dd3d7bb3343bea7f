import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import benchlib  # noqa: E402
import decks  # noqa: E402
import offsets  # noqa: E402
import pytest  # noqa: E402

HEADER = """* ss_hot
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.include /kit/parameters_fet_ss.spice
.include /kit/corners/ss.spice
.option seed=1 
.temp 150
.param vdd=1.71
"""


def environment(tmp_path, header=HEADER):
    path = tmp_path / "corner.spice"
    path.write_text(header)
    return benchlib.Environment(header=path, netlist=path, folder=tmp_path, corner="ss_hot", vdd=1.71, temp=150.0,
                                process="ss", res="high", cap="high")


def test_a_sample_header_is_the_corners_with_mismatch_and_its_seed(tmp_path):
    sample = offsets.sample_environment(environment(tmp_path), 7, tmp_path / "seed_7")
    lines = [line.strip() for line in sample.header.read_text().splitlines() if not line.startswith("*")]
    expected = [line.strip() for line in HEADER.splitlines() if not line.startswith("*")]
    expected[expected.index(".param MC_MM_SWITCH=0")] = ".param MC_MM_SWITCH=1"
    expected[expected.index(".option seed=1")] = ".option seed=7"
    assert lines == expected
    assert sample.folder == tmp_path / "seed_7" and (sample.folder / ".spiceinit").is_file()
    assert sample.netlist == tmp_path / "corner.spice"


def test_a_header_without_its_mismatch_switch_or_seed_is_refused(tmp_path):
    for missing in (".param MC_MM_SWITCH=0\n", ".option seed=1 \n"):
        with pytest.raises(benchlib.BenchError):
            offsets.sample_environment(environment(tmp_path, HEADER.replace(missing, "")), 2, tmp_path / "seed")


def test_a_moved_header_changes_the_temperature_alone(tmp_path):
    moved = offsets.moved_environment(environment(tmp_path), -40.0)
    assert moved.temp == -40.0
    assert moved.header.read_text() == HEADER.replace(".temp 150", ".temp -40.0")


def test_the_trim_search_stops_once_adjacent_codes_bracket_the_need():
    assert offsets.next_trim_code({0: 0.0, 1: 0.005}, 0.003, 0.005) is None
    assert offsets.next_trim_code({0: 0.0}, 0.012, 0.005) == 2
    assert offsets.next_trim_code({0: 0.0, 2: 0.011}, 0.014, 0.005) == 3
