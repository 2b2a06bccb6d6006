#!/usr/bin/env bash
# Usage: flow/run.sh WORK_DIR [TARGET...]
set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
work="${1:?usage: flow/run.sh WORK_DIR [TARGET...]}"
shift
mkdir -p "$work"
work="$(cd "$work" && pwd)"

: "${FLOW_HOME:=/opt/orfs/flow}"
: "${PDK_ROOT:=/opt/pdk}"
export FLOW_HOME PDK_ROOT

# yosys-abc hangs with a long TMPDIR
export TMPDIR=/tmp

orfs() {
  make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES=2 \
    "$@"
}

# The stock flow does not see a change of flow/config.mk or of the SDC, so
# every run starts from an empty design folder.
cd "$work"
orfs clean_all
orfs "$@"
