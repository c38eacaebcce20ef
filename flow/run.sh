#!/bin/sh
# Runs the kit's stock OpenROAD flow (ORFS, make -C $FLOW_HOME) on rtl/sar_logic.sv with
# flow/config.mk, its work, results, reports and logs in the folder given (default build/flow), and
# ends with the CPU time that the flow took (user and system, from the shell's times).
# Usage: flow/run.sh [FOLDER [ORFS TARGET OR VARIABLE ...]], the target by default finish.
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
[ $# -gt 0 ] && shift
[ $# -gt 0 ] || set -- finish
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
# run from the project's make, ORFS must not inherit its variables (CORNER, for one, is both's)
unset MAKEFLAGS MFLAGS MAKEOVERRIDES MAKELEVEL
make -C "${FLOW_HOME:-/opt/orfs/flow}" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" "$@"
echo "flow CPU time, user and system (the second line counts the tools):"
times
