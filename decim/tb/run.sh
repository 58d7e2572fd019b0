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

iverilog -g2012 -Wall -Wno-timescale -o "$out/$bench.vvp" "$root/decim/decim.sv" "$root/decim/tb/$bench.sv"
vvp -n "$out/$bench.vvp" "$@"
