#!/bin/sh
# Compile one bench of tb/ with the sequencer and the model, and run it.
set -eu
top=$1
out="${SIGNOFF_DIR:-build/sim}/$top.vvp"
mkdir -p "$(dirname "$out")"
iverilog -g2012 -o "$out" -s "$top" "tb/$top.sv" rtl/dapcdc_seq.sv model/dapcdc_pm.sv
exec vvp -n "$out"
