#!/usr/bin/env bash
set -euo pipefail
bench="$1"
shift
for tool in iverilog vvp; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool"; exit 1; }
done
root="$(cd "$(dirname "$0")/../.." && pwd)"
out="${SIGNOFF_DIR:-$root/build/decim}"
mkdir -p "$out"

# the self-checking bench takes a bitstream from the project's model unless one is given
extra=()
if [ "$bench" = decim_tb ] && [[ " $* " != *" +bits="* ]]; then
  command -v verilator >/dev/null || { echo "missing tool: verilator"; exit 1; }
  python3 "$root/model/bitstream.py" "$out/model_bits.txt"
  extra=("+bits=$out/model_bits.txt")
fi

iverilog -g2012 -Wall -Wno-timescale -o "$out/$bench.vvp" "$root/decim/decim.sv" "$root/decim/tb/$bench.sv"
vvp -n "$out/$bench.vvp" "${extra[@]}" "$@"
