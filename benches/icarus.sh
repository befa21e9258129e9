#!/bin/sh
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
case "${1:-}" in
  model) top=tb_nentsd; sources="$root/model/tb_nentsd.sv $root/model/nentsd.sv" ;;
  reset) top=tb_trim_reset; sources="$root/benches/logic/reset_tb.sv $root/rtl/nentsd_trim.sv" ;;
  selfcheck)
    top=tb_trim_selfcheck
    sources="$root/benches/logic/selfcheck_tb.sv $root/rtl/nentsd_trim.sv $root/model/nentsd.sv" ;;
  *) echo "usage: icarus.sh model | reset | selfcheck [folder]" >&2; exit 1 ;;
esac
work=${2:-${SIGNOFF_DIR:-}}
if [ -z "$work" ]; then
  work=$(mktemp -d) || exit 1
fi
mkdir -p "$work" || exit 1

# shellcheck disable=SC2086
iverilog -g2012 -s "$top" -o "$work/$top.vvp" $sources || { echo "icarus.sh: compile failed" >&2; exit 1; }
vvp -n "$work/$top.vvp" > "$work/$top.log" 2>&1
status=$?
cat "$work/$top.log"
if [ $status -ne 0 ]; then
  echo "icarus.sh: vvp exited with $status" >&2
  exit 1
fi
grep -Eq '^failures = [0-9]+$' "$work/$top.log" || { echo "icarus.sh: no failures line" >&2; exit 1; }
exit 0
