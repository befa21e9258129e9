#!/bin/sh
set -u
here=$(cd "$(dirname "$0")" && pwd)
work=${1:-${SIGNOFF_DIR:-}}
if [ -z "$work" ]; then
  work=$(mktemp -d) || exit 1
fi
mkdir -p "$work" || exit 1

iverilog -g2012 -s tb_nentsd -o "$work/tb_nentsd.vvp" \
  "$here/tb_nentsd.sv" "$here/nentsd.sv" || { echo "run_tb: compile failed" >&2; exit 1; }

vvp -n "$work/tb_nentsd.vvp" > "$work/tb_nentsd.log" 2>&1
rc=$?
cat "$work/tb_nentsd.log"
if [ $rc -ne 0 ]; then
  echo "run_tb: vvp exited with $rc" >&2
  exit 1
fi
grep -Eq '^failures = [0-9]+$' "$work/tb_nentsd.log" || { echo "run_tb: no failures line" >&2; exit 1; }
exit 0
