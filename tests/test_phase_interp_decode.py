import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "analog" / "generators"))

import phase_interp  # noqa: E402


def test_every_code_sets_its_weights_and_every_step_moves_one_unit():
    table = phase_interp.check(phase_interp.decode().devices)
    assert [code for code, _, _ in table] == list(range(phase_interp.CODES))


def test_swapped_code_bits_are_refused():
    swap = {"gray1": "gray2", "gray2": "gray1"}
    devices = [(kind, drain, swap.get(gate, gate), source)
               for kind, drain, gate, source in phase_interp.decode().devices]
    with pytest.raises(phase_interp.CheckError, match="ring order"):
        phase_interp.check(devices)


def test_and_or_multiplexer_is_refused():
    # Unit 1 as an AOI22 on code0 and code0_b: with both inputs high, a select edge that
    # leaves both terms off for a moment pulls the output up.
    devices = [device for device in phase_interp.decode().devices
               if device[1] != "to_q1" and not device[1].startswith("to_q1_")]
    high, low = "even_quadrant", "to_i2"
    devices += [("n", "to_q1", "code0", "high_stack"), ("n", "high_stack", high, "vss"),
                ("n", "to_q1", "code0_b", "low_stack"), ("n", "low_stack", low, "vss"),
                ("p", "pull_up", "code0", "vdd"), ("p", "pull_up", high, "vdd"),
                ("p", "to_q1", "code0_b", "pull_up"), ("p", "to_q1", low, "pull_up")]
    with pytest.raises(phase_interp.CheckError, match="can glitch"):
        phase_interp.check(devices)
