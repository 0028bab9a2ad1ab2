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
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$work" \
  NUM_CORES="$cores" FLOW_VARIANT=base > "$work/flow.log" 2>&1 || {
  tail -n 40 "$work/flow.log" >&2
  exit 1
}
