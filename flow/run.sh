#!/bin/bash
# Runs the register through ORFS into a work folder: flow/run.sh WORK [NUM_CORES]
set -euo pipefail

if [ $# -lt 1 ]; then
  echo "usage: flow/run.sh WORK [NUM_CORES]" >&2
  exit 2
fi

flow=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)
cores=${2:-1}

cd "$work"
# The flow's stages run one after another. A caller's parallel make (make -j build) would
# pass its job server down through MAKEFLAGS, and the flow's Makefile then started stages
# before the files they need, so its own make starts clean of the caller's flags.
env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$work" \
  NUM_CORES="$cores" FLOW_VARIANT=base > "$work/flow.log" 2>&1 || {
  tail -n 40 "$work/flow.log" >&2
  exit 1
}
