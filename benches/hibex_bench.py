#!/usr/bin/env python3
import importlib
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import benchlib

# bench name -> module whose run(env) makes it; sweep is the code sweep alone, outside sign-off
MODULES = {"agc": "agc", "blocks": "blocks", "lane": "lane", "lane_2g": "lane_2g", "logic": "logic",
           "logic_flow": "logic_flow", "sweep": "clock_sweep"}


def mode(name):
    return lambda env: importlib.import_module(MODULES[name]).run(env)


if __name__ == "__main__":
    sys.exit(benchlib.main({name: mode(name) for name in MODULES}))
