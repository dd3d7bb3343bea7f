import sys
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import benchlib  # noqa: E402


def order_of(requests, tmp_path, monkeypatch, lead=False):
    """Names in the order that they took the one slot, each asked while another holds it."""
    monkeypatch.setenv("HIBEX_SIMULATION_SLOTS", "1")
    monkeypatch.setattr(benchlib, "SLOT_FOLDER", tmp_path)
    monkeypatch.setitem(benchlib._rank, "base", benchlib.LEAD_RANK if lead else benchlib.OTHER_RANK)
    taken = []

    def take(name, offset, hold):
        with benchlib.simulation_slot(offset):
            taken.append(name)
            time.sleep(hold)

    holder = threading.Thread(target=take, args=("holder", 0, 1.0))
    holder.start()
    time.sleep(0.3)
    waiting = [threading.Thread(target=take, args=(name, offset, 0.3)) for name, offset in requests]
    for thread in waiting:
        thread.start()
        time.sleep(0.05)
    for thread in [holder] + waiting:
        thread.join()
    return taken


def test_a_lower_rank_goes_first_whatever_its_arrival(tmp_path, monkeypatch):
    taken = order_of([("sweep", benchlib.SWEEP_RANK_OFFSET), ("chain", 0)], tmp_path, monkeypatch, lead=True)
    assert taken == ["holder", "chain", "sweep"]


def test_equal_ranks_go_by_arrival(tmp_path, monkeypatch):
    taken = order_of([("first", 0), ("second", 0), ("third", 0)], tmp_path, monkeypatch)
    assert taken == ["holder", "first", "second", "third"]


def test_a_wanted_result_lends_its_maker_the_lead(tmp_path, monkeypatch):
    monkeypatch.setitem(benchlib._rank, "base", benchlib.OTHER_RANK)
    lock = tmp_path / "result.lock"
    lock.touch()
    monkeypatch.setattr(benchlib, "_making", {lock})
    assert benchlib._current_rank(0) == benchlib.OTHER_RANK
    (tmp_path / "result.lock.wanted.1").touch()
    assert benchlib._current_rank(0) == benchlib.LEAD_RANK


def test_while_a_lane_runs_the_later_ranks_leave_slots_to_it(tmp_path, monkeypatch):
    monkeypatch.setenv("HIBEX_SIMULATION_SLOTS", str(benchlib.LEAD_RESERVE + 1))
    monkeypatch.setattr(benchlib, "SLOT_FOLDER", tmp_path)
    monkeypatch.setitem(benchlib._rank, "base", benchlib.OTHER_RANK)
    (tmp_path / f"lead.{__import__('os').getpid()}").touch()
    held, started = threading.Event(), []

    def take(name):
        with benchlib.simulation_slot():
            started.append(name)
            held.wait(2.0)

    threads = [threading.Thread(target=take, args=(name,)) for name in ("first", "second")]
    for thread in threads:
        thread.start()
    time.sleep(1.0)
    assert started == ["first"]
    held.set()
    for thread in threads:
        thread.join()
    assert started == ["first", "second"]


def test_a_lane_that_holds_its_reserve_leaves_the_rest_to_the_others(tmp_path, monkeypatch):
    monkeypatch.setenv("HIBEX_SIMULATION_SLOTS", str(benchlib.LEAD_RESERVE + 1))
    monkeypatch.setattr(benchlib, "SLOT_FOLDER", tmp_path)
    pid = __import__("os").getpid()
    (tmp_path / f"lead.{pid}").touch()
    for index in range(benchlib.LEAD_RESERVE):
        (tmp_path / f"{index}.held_by_lead").write_text(str(pid))
    assert benchlib._reserve(benchlib.OTHER_RANK) == 0
    (tmp_path / "0.held_by_lead").unlink()
    assert benchlib._reserve(benchlib.OTHER_RANK) == 1
    assert benchlib._reserve(benchlib.LEAD_RANK) == 0
