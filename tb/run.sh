#!/bin/sh
set -u

case "${1:-}" in
  readout) top=tiq_readout_tb; figure=failures ;;
  reset)   top=tiq_readout_reset_tb; figure=unknown_outputs ;;
  *) echo "usage: $0 readout|reset" >&2; exit 2 ;;
esac

root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/tb}
mkdir -p "$out" || exit 1
log="$out/$top.log"

# COMPILE
if ! iverilog -g2012 -Wall -o "$out/$top.vvp" -s "$top" \
    "$root/rtl/tiq_readout.sv" "$root/tb/$top.sv" > "$out/$top.compile.log" 2>&1; then
  cat "$out/$top.compile.log" >&2
  echo "$1: compilation failed" >&2
  exit 1
fi

# RUN
vvp -n "$out/$top.vvp" > "$log" 2>&1
status=$?
grep -v "^$figure = " "$log" >&2
if [ "$status" -ne 0 ]; then
  echo "$1: simulation exited with status $status" >&2
  exit 1
fi

# FIGURE
lines=$(grep -c "^$figure = [0-9][0-9]*\$" "$log")
if [ "$lines" -ne 1 ]; then
  echo "$1: expected one '$figure' line in $log, found $lines" >&2
  exit 1
fi
grep "^$figure = " "$log"
