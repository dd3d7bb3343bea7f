import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import agc  # noqa: E402
import benchlib  # noqa: E402
import pi  # noqa: E402

HEADER = """* tt
.param mismatch_factor=1
.include /kit/parameters_fet_tt.spice
.temp 27
.param vdd=1.8
"""
CELLS = ("rx_pad", "termination", "bias", "ctle", "offset_dac", "vga", "rectifier", "loop_amp",
         "clock_rx", "phase_interp", "clock_driver", "slicer", "divider", "deser")


def netlist(changed=None):
    blocks = []
    for cell in CELLS:
        body = "R1 a b 1k" if cell != changed else "R1 a b 2k"
        blocks.append(f"* {cell} from its schematic\n.subckt {cell} a b\n{body}\n.ends {cell}\n")
    return "\n".join(blocks)


def environment(tmp_path, name, header=HEADER, cells=None):
    folder = tmp_path / name
    folder.mkdir()
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text(netlist(cells))
    return benchlib.Environment(header=folder / "header.spice", netlist=folder / "cells.spice", folder=folder,
                                corner="tt", vdd=1.8, temp=27.0, process="tt", res="nom", cap="nom")


def keys(env):
    cells, path = pi.clock_path_files(env)
    return agc.search_key(env), pi.sweep_key(env, cells, path)


def test_comments_and_number_forms_leave_the_keys(tmp_path):
    header = HEADER.replace("* tt", "* tt temp=27.0").replace(".temp 27", ".temp 27.0")
    assert keys(environment(tmp_path, "plain")) == keys(environment(tmp_path, "written", header=header))


@pytest.mark.parametrize("cell", CELLS)
def test_a_cell_moves_exactly_the_keys_that_simulate_it(tmp_path, cell):
    search, sweep = keys(environment(tmp_path, "clean"))
    changed_search, changed_sweep = keys(environment(tmp_path, "changed", cells=cell))
    assert (changed_search != search) == (cell in agc.FRONT_CELLS)
    assert (changed_sweep != sweep) == (cell in pi.CLOCK_CELLS)


def test_the_corner_moves_both_keys(tmp_path):
    search, sweep = keys(environment(tmp_path, "tt"))
    slow = HEADER.replace("fet_tt", "fet_ss").replace(".temp 27", ".temp 150")
    other_search, other_sweep = keys(environment(tmp_path, "ss", header=slow))
    assert other_search != search and other_sweep != sweep


def test_a_missing_cell_fails(tmp_path):
    env = environment(tmp_path, "short")
    env.netlist.write_text(netlist().replace(".subckt vga", ".subckt vga_other"))
    with pytest.raises(benchlib.BenchError):
        agc.search_key(env)
