#!/usr/bin/env python3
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
    lane.run(env)


def run_logic(env):
    import logic
    logic.run(env)


if __name__ == "__main__":
    sys.exit(benchlib.main({"agc": run_agc, "blocks": run_blocks, "lane": run_lane, "logic": run_logic}))
