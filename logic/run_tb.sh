#!/usr/bin/env bash
# Encoder bench in Icarus
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic_tb}
mkdir -p "$work"

# compile and run
echo "logic_tb: compiling in $work"
iverilog -g2012 -Wall -o "$work/encoder_tb.vvp" "$root/logic/encoder.sv" "$root/logic/encoder_tb.sv"
echo "logic_tb: running"
vvp -n "$work/encoder_tb.vvp" | tee "$work/encoder_tb.log"

# a run that printed no figures has failed
grep -q '^failures = ' "$work/encoder_tb.log" && grep -q '^unknown_outputs = ' "$work/encoder_tb.log"
