#!/usr/bin/env bash
# Runs OpenROAD-flow-scripts on lecto_selftest (flow/config.mk, flow/constraint.sdc) from RTL to the
# final layout and its reports. Every output goes under build/flow (WORK_HOME), emptied first; the
# flow itself is read from $FLOW_HOME and left untouched. On success it writes build/flow/inputs.sha256,
# the digest of the files the run read (flow/inputs.sh), so that a reader can tell a stale result.
# NUM_CORES (default 2) is the flow's thread count.
set -euo pipefail
ROOT="$(cd "$(dirname "$0")/.." && pwd)"
WORK="$ROOT/build/flow"
: "${FLOW_HOME:?FLOW_HOME is not set (the OpenROAD-flow-scripts flow folder)}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
for tool in make yosys openroad flock sha256sum; do
  command -v "$tool" >/dev/null || { echo "flow/run.sh: $tool is not on PATH" >&2; exit 1; }
done
[ -f "$FLOW_HOME/Makefile" ] || { echo "flow/run.sh: no Makefile in $FLOW_HOME" >&2; exit 1; }

# Run the flow as a make of its own: under `make -j3 test` the parent's MAKEFLAGS (its -j and job
# server) reached the flow's make through signoff, which then built its steps out of order and
# stopped ("No rule to make target .../2_1_floorplan.sdc", CI run of commit d5b6e08).
unset MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES
mkdir -p "$ROOT/build"
exec 9>"$ROOT/build/flow.lock"
flock 9   # one flow run at a time in build/flow
rm -rf "$WORK"
mkdir -p "$WORK"
start=$(date +%s)
make -C "$WORK" -f "$FLOW_HOME/Makefile" --no-print-directory \
  DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$WORK" FLOW_HOME="$FLOW_HOME" \
  NUM_CORES="${NUM_CORES:-2}" 2>&1 | tee "$WORK/flow.log"
status=${PIPESTATUS[0]}
echo "flow/run.sh: the flow took $(( $(date +%s) - start )) s on ${NUM_CORES:-2} threads, exit $status" \
  | tee -a "$WORK/flow.log"
[ "$status" = 0 ] || exit "$status"
"$ROOT/flow/inputs.sh" > "$WORK/inputs.sha256"
