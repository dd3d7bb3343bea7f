import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import blocks  # noqa: E402
import slicers  # noqa: E402
from front_end import Loop  # noqa: E402


def straight_loop(zero=0.0):
    """A loop amplifier whose current falls by 1 uA a mV of rect - ref, through zero at zero."""
    return Loop(ota_input=[-0.1, 0.1], ota_current=[(0.1 + zero) * 1e-3, (-0.1 + zero) * 1e-3], loop_cap=1e-12,
                vctrl_range=(0.4, 1.6), rect_tau=20e-9, range_sweeps=())


def test_the_loop_settles_where_the_rectifier_balances_at_the_scaled_swing():
    # 20 dB/V of VGA gain; the pulse gives 0.3 Vppd at 0.7 V, and the rectifier balances at 0.6 Vppd,
    # 6.02 dB more, so the root lies 0.301 V above the pulse's vctrl.
    vga_vctrl, vga_gain = [0.3, 1.5], [0.0, 24.0]
    rect = [(0.0, -0.2), (0.3, -0.1), (0.9, 0.1)]
    root = blocks.loop_root(vga_vctrl, vga_gain, rect, straight_loop(), 0.3, 0.7, (0.4, 1.6))
    assert math.isclose(root, 0.7 + 20 * math.log10(2) / 20, abs_tol=1e-4)


def test_the_loop_amplifier_offset_moves_the_root():
    vga_vctrl, vga_gain = [0.3, 1.5], [0.0, 24.0]
    rect = [(0.0, -0.2), (0.3, -0.1), (0.9, 0.1)]
    balanced = blocks.loop_root(vga_vctrl, vga_gain, rect, straight_loop(), 0.3, 0.7, (0.4, 1.6))
    shifted = blocks.loop_root(vga_vctrl, vga_gain, rect, straight_loop(zero=0.01), 0.3, 0.7, (0.4, 1.6))
    assert shifted > balanced


def test_a_loop_without_a_root_rails_at_the_end_it_is_driven_to():
    vga_vctrl, vga_gain = [0.3, 1.5], [0.0, 24.0]
    small = [(0.0, -0.3), (5.0, -0.2)]
    assert blocks.loop_root(vga_vctrl, vga_gain, small, straight_loop(), 0.3, 0.7, (0.4, 1.6)) == 1.6
    large = [(0.0, 0.2), (5.0, 0.3)]
    assert blocks.loop_root(vga_vctrl, vga_gain, large, straight_loop(), 0.3, 0.7, (0.4, 1.6)) == 0.4


def test_points_of_nearly_one_swing_become_one_point_of_the_rectifier_curve():
    # The 2 Gb/s lane at tt: the front run at the settled vctrl and the held run 0.1 mV above it
    points = [(0.4639, -0.00047), (0.0, -0.1668), (0.4623, 0.00387), (0.3807, -0.0224)]
    curve = blocks.rect_curve(points)
    assert [round(swing, 4) for swing, _ in curve] == [0.0, 0.3807, 0.4631]
    assert math.isclose(curve[-1][1], 0.0017, abs_tol=1e-6)
    assert all(later[1] > earlier[1] for earlier, later in zip(curve, curve[1:]))
    assert blocks.rect_curve([(0.3, 0.01), (0.2, -0.01)]) == [(0.2, -0.01), (0.3, 0.01)]


def test_tables_are_held_or_carried_on_past_their_ends():
    assert blocks.piecewise([0.0, 1.0], [0.0, 2.0], 2.0, False) == 2.0
    assert blocks.piecewise([0.0, 1.0], [0.0, 2.0], 2.0, True) == 4.0
    assert blocks.piecewise([0.0, 1.0, 2.0], [0.0, 2.0, 3.0], 1.5, False) == 2.5


def test_a_code_between_anchors_is_searched_near_their_line_and_inside_their_span():
    found = {slicers.search_name(code, 0): -0.005 * code for code in (0,) + slicers.ANCHORS}
    low, high = slicers.between_anchors(found, 6, 0)
    assert math.isclose(low, -0.030 - slicers.BETWEEN_BRACKET)
    assert math.isclose(high, -0.030 + slicers.BETWEEN_BRACKET)

    found[slicers.search_name(8, 0)] = -0.024
    low, high = slicers.between_anchors(found, 6, 0)
    assert math.isclose(low, -0.024 - slicers.MONOTONIC_MARGIN)
    assert math.isclose(high, -0.020 + slicers.MONOTONIC_MARGIN)

    found.update({slicers.search_name(-code, 0): 0.005 * code for code in slicers.ANCHORS})
    low, high = slicers.between_anchors(found, -3, 0)
    assert low < 0.015 < high


def test_every_pass_runs_the_steps_its_widest_bracket_needs():
    searches = [slicers.Search(f"s{index}", 0, 0, (0.0, width)) for index, width in
                enumerate((0.001, 0.002, 0.004, 0.1, 0.0016))]
    passes = slicers.in_passes(searches)
    assert [len(group) for group, _ in passes] == [4, 1]
    assert [steps for _, steps in passes] == [math.ceil(math.log2(0.004 / slicers.RESOLUTION)), 10]
