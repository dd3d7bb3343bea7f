#!/bin/sh
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)

# The flow's make skips every step whose results exist, so each run starts empty.
cd "$work"
rm -rf objects results logs reports

# The flow's lvs target fails as installed, so the run ends with the final report.
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish
