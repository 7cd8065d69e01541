#!/bin/sh
# cb_logic through the stock ORFS flow, synthesis to routing and finishing, into WORK (the
# flow's WORK_HOME). NUM_CORES from the environment, 4 by default.
#   flow/run.sh WORK
set -eu
[ $# -eq 1 ] || { echo "usage: flow/run.sh WORK" >&2; exit 2; }
: "${FLOW_HOME:?FLOW_HOME must name the ORFS flow folder}"
here=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)
export TMPDIR="${TMPDIR:-/tmp}"
export NUM_CORES="${NUM_CORES:-4}"
cd "$work"
exec make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" \
  FLOW_VARIANT=base finish
