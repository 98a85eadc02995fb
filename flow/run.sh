#!/bin/bash
# usage: flow/run.sh WORK_DIR  (ORFS results, logs, reports and objects go there)
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
work=$(mkdir -p "${1:?usage: flow/run.sh WORK_DIR}" && cd "$1" && pwd)

: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow}"
export TMPDIR=/tmp

# the commit that the run was made from, for plots and documents
git -C "$here" describe --always --dirty --abbrev=7 > "$work/source.txt" 2>/dev/null \
  || echo "not a git checkout" > "$work/source.txt"

make -C "$FLOW_HOME" --no-print-directory \
  DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" NUM_CORES=2 \
  finish
