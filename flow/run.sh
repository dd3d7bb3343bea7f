#!/bin/sh
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)

# A second run into the same folder waits for the first and finds its steps done.
exec 9> "$work.lock"
flock 9

# The flow's make skips every step whose results exist, so a folder made from other
# sources starts again empty.
sources=$(cat "$root"/flow/*.mk "$root"/flow/*.sdc "$root"/flow/*.tcl "$root"/rtl/*.sv | sha256sum | cut -d' ' -f1)
if [ "$(cat "$work/sources.sha256" 2>/dev/null)" != "$sources" ]; then
    rm -rf "$work"
    mkdir -p "$work"
    echo "$sources" > "$work/sources.sha256"
fi

# The flow's lvs target fails as installed, so the run ends with the final report.
cd "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish
