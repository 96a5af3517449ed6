#!/usr/bin/env bash
# -----------------------------------------------------------------------------
# ctrl_flow.sh  kimos_ctrl through the stock OpenROAD flow
# -----------------------------------------------------------------------------

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow

export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export KIMOS_ROOT=$root
export NUM_CORES=${NUM_CORES:-2}

# Yosys's abc can hang under a long TMPDIR.
export TMPDIR=/tmp

# fresh run
rm -rf "$work"
mkdir -p "$work"

orfs() {
    make -C "$work" -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" "$@"
}

orfs finish
orfs drc
