#!/bin/bash
# Stock OpenROAD flow for chop_seq on sky130hd, from a clean build/flow
set -euo pipefail

export PROJECT_ROOT=$(cd "$(dirname "$0")/.." && pwd)
export NUM_CORES=${NUM_CORES:-$(nproc)}
work=$PROJECT_ROOT/build/flow

# the abc inside Yosys needs a short TMPDIR
export TMPDIR=$(mktemp -d /tmp/flow.XXXXXX)
trap 'rm -rf "$TMPDIR"' EXIT

rm -rf "$work"
mkdir -p "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$PROJECT_ROOT/flow/config.mk" WORK_HOME="$work" "$@"
