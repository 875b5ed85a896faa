#!/usr/bin/env bash
# Run the logic flow
set -euo pipefail
here="$(cd "$(dirname "$0")" && pwd)"
work="$(cd "$here/.." && pwd)/build/flow"
mkdir -p "$work"

# run ORFS on one thread, its results under build/flow
make -C "$FLOW_HOME" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" NUM_CORES=1 "${@:-finish}"
