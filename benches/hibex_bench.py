#!/usr/bin/env python3
import importlib
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import benchlib

# bench name -> (module, function) that makes it; sweep, offset_chain, offset_run,
# lane_mismatch, clock_start_run and clock_hold_run run outside sign-off, from the Makefile
MODES = {"agc": ("agc", "run"), "blocks": ("blocks", "run"), "lane": ("lane", "run"), "lane_2g": ("lane_2g", "run"),
         "logic": ("logic", "run"), "logic_flow": ("logic_flow", "run"), "sweep": ("clock_sweep", "run"),
         "offset_chain": ("offsets", "chain"), "offset_run": ("offsets", "offset_run"),
         "lane_mismatch": ("lane_mismatch", "run"),
         "clock_start": ("clock_start", "record"),
         "clock_start_run": ("clock_start", "run"),
         "clock_hold": ("clock_start", "hold_record"),
         "clock_hold_run": ("clock_start", "hold_run")}


def mode(name):
    module, function = MODES[name]
    return lambda env: getattr(importlib.import_module(module), function)(env)


if __name__ == "__main__":
    sys.exit(benchlib.main({name: mode(name) for name in MODES}))
