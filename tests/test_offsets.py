import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import benchlib  # noqa: E402
import decks  # noqa: E402
import lane_mismatch  # noqa: E402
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


def test_a_sweep_passes_each_window_up_and_down_from_the_end_nearer_zero():
    assert lane_mismatch.sweep_legs([(0.01, 0.02), (-0.03, -0.01)], -0.05) == [
        (-0.03, True), (-0.01, False), (-0.03, False), (0.01, True), (0.02, False), (0.01, False)]
    assert lane_mismatch.sweep_legs([(-0.01, 0.01)], 0.05) == [(0.01, True), (-0.01, False), (0.01, False)]


def test_a_sweep_moves_at_its_rate_without_a_step_and_dwells_at_each_end():
    legs = [(-0.01, True), (0.01, False), (-0.01, False)]
    points, end = lane_mismatch.sweep_points(legs, 0.002, 20e-9, 0.0, 0.5)
    assert points[:2] == [(0.0, 0.0), (20e-9, 0.0)]
    speeds = []
    for (first_time, first), (second_time, second) in zip(points[1:], points[2:]):
        periods = round((second_time - first_time) / decks.CLOCK_PERIOD)
        speeds.append(abs(second - first) * 0.5 / periods)
    limits = [0.002 * lane_mismatch.TRAVEL, 0, 0.002, 0, 0.002, 0]
    assert all(speed <= limit + 1e-12 for speed, limit in zip(speeds, limits))
    assert speeds[2] == speeds[4] == pytest.approx(0.002)
    assert end == points[-1][0]


def test_both_thresholds_come_from_decisions_and_their_history():
    high, low = 1.8, 0.0
    # after a zero the slicer turns at 2 mV, after a one at -1 mV
    levels = [-0.004, -0.002, 0.0, 0.001, 0.003, 0.004, 0.002, 0.0, -0.002, -0.004]
    decisions, last = [], low
    for level in levels:
        last = high if level > (0.002 if last == low else -0.001) else low
        decisions.append((0.0, level, last))
    (after_zero, after_one), widest = lane_mismatch.bracket(decisions, 1.8)
    assert (after_zero, after_one) == (pytest.approx(0.002), pytest.approx(-0.001))
    assert widest == pytest.approx(0.002)
    assert offsets.steady((after_zero, after_one)) == pytest.approx((after_zero + after_one) / 2)


def test_a_sweep_that_misses_a_threshold_is_refused():
    decisions = [(0.0, level, 0.0) for level in (-0.004, -0.002, 0.0)]
    with pytest.raises(benchlib.BenchError, match="never brackets"):
        lane_mismatch.bracket(decisions, 1.8)


def test_overlapping_windows_merge():
    assert lane_mismatch.merged([(0.0, 0.01), (-0.02, -0.005), (0.005, 0.02)]) == [(-0.02, -0.005), (0.0, 0.02)]
