#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "${1:?usage: flow/run.sh WORK_FOLDER}"
work=$(cd "$1" && pwd)
platform="$FLOW_HOME/platforms/ihp-sg13g2"

# run-time copies
rm -rf "$work/design" "$work/results" "$work/logs" "$work/reports" "$work/objects"
mkdir -p "$work/design"
cp "$root/rtl/encoder.sv" "$root/flow/config.mk" "$root/flow/encoder.sdc" \
   "$root/flow/make_tracks.tcl" "$root/flow/fastroute.tcl" "$work/design/"

export TMPDIR=/tmp
make -C "$FLOW_HOME" DESIGN_CONFIG="$work/design/config.mk" WORK_HOME="$work" \
     NUM_CORES="${NUM_CORES:-2}" finish > "$work/flow.log" 2>&1 || {
  tail -n 40 "$work/flow.log" >&2
  exit 1
}

# timing of the routed design
export RESULTS="$work/results/ihp-sg13g2/encoder/base"
export SDC="$work/design/encoder.sdc"
export SLOW_LIB="$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib"
export FAST_LIB="$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib"
openroad -no_init -no_splash -exit "$root/flow/report.tcl" > "$work/report.log" 2>&1 || {
  tail -n 40 "$work/report.log" >&2
  exit 1
}
