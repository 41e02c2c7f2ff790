#!/bin/sh
set -u

parameters=
stem=
case "${1:-}" in
  readout)    top=tiq_readout_tb; rtl=tiq_readout; figure=failures ;;
  readout15)  top=tiq_readout_tb; rtl=tiq_readout; figure=failures; parameters=-Ptiq_readout_tb.WIDTH=15; stem=tiq_readout15_tb ;;
  reset)      top=tiq_readout_reset_tb; rtl=tiq_readout; figure=unknown_outputs ;;
  trim)       top=tiq_trim_tb; rtl=tiq_trim; figure=failures ;;
  trim_reset) top=tiq_trim_reset_tb; rtl=tiq_trim; figure=unknown_outputs ;;
  *) echo "usage: $0 readout|readout15|reset|trim|trim_reset" >&2; exit 2 ;;
esac
stem=${stem:-$top}

root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/tb}
mkdir -p "$out" || exit 1
log="$out/$stem.log"

# COMPILE
if ! iverilog -g2012 -Wall $parameters -o "$out/$stem.vvp" -s "$top" \
    "$root/rtl/$rtl.sv" "$root/tb/$top.sv" > "$out/$stem.compile.log" 2>&1; then
  cat "$out/$stem.compile.log" >&2
  echo "$1: compilation failed" >&2
  exit 1
fi

# RUN
vvp -n "$out/$stem.vvp" > "$log" 2>&1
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
