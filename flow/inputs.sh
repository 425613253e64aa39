#!/usr/bin/env bash
# The digest of what a flow run reads: the project's RTL, flow configuration, constraints and
# scripts, the two corners' Liberty files, and the versions of Yosys and OpenROAD. flow/run.sh
# records it beside its result; benches/selftest_flow.py reads a result only while it still matches.
set -euo pipefail
cd "$(dirname "$0")/.."
: "${PDK_ROOT:?PDK_ROOT is not set}"
lib="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"
sha256sum rtl/lecto_selftest.sv flow/config.mk flow/constraint.sdc flow/corner_slack.tcl flow/run.sh \
  flow/inputs.sh "$lib/sky130_fd_sc_hd__ss_100C_1v60.lib" "$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib"
echo "yosys $(yosys -V)"
echo "openroad $(openroad -version 2>&1 | head -n 1)"
echo "FLOW_HOME ${FLOW_HOME:-unset}"
