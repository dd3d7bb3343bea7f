#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import benchlib


def run_agc(env):
    import agc
    agc.run(env)


def run_blocks(env):
    import blocks
    blocks.run(env)


def run_lane(env):
    import lane
    benchlib.lead_the_slots()
    lane.run(env)


def run_lane_2g(env):
    import lane_2g
    lane_2g.run(env)


def run_pi(env):
    import pi
    pi.run(env)


def run_logic(env):
    import logic
    logic.run(env)


def run_logic_flow(env):
    import logic_flow
    logic_flow.run(env)


# The lane's runs are the longest of a sign-off run and set its wall time, so on a
# shared machine the other benches' simulations leave the processor to them first.
YIELDING = {"agc", "blocks", "logic", "pi"}

if __name__ == "__main__":
    if sys.argv[1:] and sys.argv[1] in YIELDING:
        os.nice(10)
    sys.exit(benchlib.main({"agc": run_agc, "blocks": run_blocks, "lane": run_lane, "lane_2g": run_lane_2g,
                              "logic": run_logic, "logic_flow": run_logic_flow, "pi": run_pi}))
