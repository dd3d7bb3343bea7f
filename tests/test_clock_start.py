import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import benchlib  # noqa: E402
import clock_start  # noqa: E402
import records  # noqa: E402
import pytest  # noqa: E402
from decks import CLOCK_PERIOD  # noqa: E402

QUARTER = CLOCK_PERIOD / 4
NETLIST = "* cells\n.subckt divider a b\nR1 a b 1k\n.ends divider\n"


def test_loads_a_quarter_period_apart_in_clock_order_are_in_order():
    base = 1.45 * CLOCK_PERIOD
    assert clock_start.out_of_order([base + index * QUARTER for index in range(4)]) == 0


def test_two_counters_a_period_late_are_two_out_of_order():
    base = 3.42 * CLOCK_PERIOD
    phases = [base, base + QUARTER, base + 2 * QUARTER + CLOCK_PERIOD, base + 3 * QUARTER + CLOCK_PERIOD]
    phases = [phase % clock_start.WORD_PERIOD for phase in phases]
    assert clock_start.out_of_order(phases) == 2


def record_text(netlist_path, corner="ss_hot", command=None, out_of_order=0, status=0, digest=None):
    command = command or (f"signoff sim build/clock_start/clock_start.toml clock_start_run --corner {corner} "
                          f"--out build/clock_start/{corner}")
    digest = digest or records.netlist_digest(netlist_path)
    return (f"$ {command}\nat commit {'a' * 40}\nclock_start_run {corner}: releases_checked=16\n"
            f"releases_checked = 16\ndeserialisers_out_of_order = {out_of_order}\nload_spread_ps = 1.2\n"
            f"netlist sha256 {digest}\nexit status {status}\n")


def write(tmp_path, text):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    path = tmp_path / "ss_hot.txt"
    path.write_text(text(netlist))
    return path, netlist


def test_a_record_of_this_netlist_gives_its_figures(tmp_path):
    path, netlist = write(tmp_path, lambda netlist: record_text(netlist, out_of_order=2))
    _, figures = clock_start.read_record(path, "ss_hot", netlist)
    assert figures == {"releases_checked": 16, "deserialisers_out_of_order": 2, "load_spread_ps": 1.2}


def test_a_record_of_another_netlist_is_refused(tmp_path):
    path, netlist = write(tmp_path, lambda netlist: record_text(netlist, digest="0" * 64))
    with pytest.raises(benchlib.BenchError, match="another netlist"):
        clock_start.read_record(path, "ss_hot", netlist)


def test_a_record_of_another_corner_is_refused(tmp_path):
    path, netlist = write(tmp_path, lambda netlist: record_text(netlist, corner="tt"))
    with pytest.raises(benchlib.BenchError, match="not a record"):
        clock_start.read_record(path, "ss_hot", netlist)


def test_a_record_of_a_moved_corner_is_refused(tmp_path):
    command = ("signoff sim build/clock_start/clock_start.toml clock_start_run --corner ss_hot --at temp=-40 "
               "--out build/clock_start/x")
    path, netlist = write(tmp_path, lambda netlist: record_text(netlist, command=command))
    with pytest.raises(benchlib.BenchError, match="moves the corner"):
        clock_start.read_record(path, "ss_hot", netlist)


def test_a_failed_run_is_refused(tmp_path):
    path, netlist = write(tmp_path, lambda netlist: record_text(netlist, status=1))
    with pytest.raises(benchlib.BenchError, match="exited with status 1"):
        clock_start.read_record(path, "ss_hot", netlist)


def hold_record_text(netlist_path, out_of_order=0):
    command = ("signoff sim build/clock_hold/clock_hold.toml clock_hold_run --corner ss_hot "
               "--out build/clock_hold/ss_hot")
    return (f"$ {command}\nat commit {'a' * 40}\nclock_hold_run ss_hot: holds_checked=4\n"
            f"holds_checked = 4\ndeserialisers_out_of_order = {out_of_order}\nload_spread_ps = 3.5\n"
            f"netlist sha256 {records.netlist_digest(netlist_path)}\nexit status 0\n")


def test_a_held_clock_record_gives_its_figures(tmp_path):
    path, netlist = write(tmp_path, lambda netlist: hold_record_text(netlist, out_of_order=1))
    _, figures = clock_start.read_record(path, "ss_hot", netlist, "clock_hold_run")
    assert figures == {"holds_checked": 4, "deserialisers_out_of_order": 1, "load_spread_ps": 3.5}


def test_a_clock_start_record_is_not_read_as_a_held_clock_record(tmp_path):
    path, netlist = write(tmp_path, lambda netlist: record_text(netlist))
    with pytest.raises(benchlib.BenchError, match="not a record of clock_hold_run"):
        clock_start.read_record(path, "ss_hot", netlist, "clock_hold_run")


def test_one_edge_counter_a_period_late_after_standing_clocks_is_one_misplaced():
    # loads in clock periods after clk_div4 rises: e1 a period late, as when the clocks
    # start 3 us after the release at 150 C on a divider whose stages leak
    reference = [phase * CLOCK_PERIOD for phase in (1.42, 1.66, 1.91, 2.16)]
    phases = [phase * CLOCK_PERIOD for phase in (1.44, 1.67, 1.95, 3.20)]
    assert clock_start.misplaced(phases, reference) == 1


def test_loads_in_order_but_a_period_from_the_settled_start_are_misplaced():
    reference = [phase * CLOCK_PERIOD for phase in (1.42, 1.66, 1.91, 2.16)]
    phases = [phase + CLOCK_PERIOD for phase in reference]
    assert clock_start.out_of_order(phases) == 0
    assert clock_start.misplaced(phases, reference) == 4
