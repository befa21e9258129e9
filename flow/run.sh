#!/bin/sh
set -u
here=$(cd "$(dirname "$0")" && pwd)
root=$(dirname "$here")
work=${1:-build/flow}
mkdir -p "$work" || exit 1
work=$(cd "$work" && pwd)

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

make -C "$FLOW_HOME" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" NUM_CORES=2 \
  > "$work/flow.log" 2>&1
status=$?
tail -n 20 "$work/flow.log"
if [ $status -ne 0 ]; then
  echo "run.sh: the flow stopped with $status, log in $work/flow.log" >&2
  exit 1
fi
