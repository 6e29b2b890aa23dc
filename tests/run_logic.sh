#!/usr/bin/env bash
# Calibration logic test in Icarus
set -euo pipefail
cd "$(dirname "$0")/.."
mkdir -p build/logic
echo "compiling anp_cal and its testbench"
iverilog -g2012 -Wall -o build/logic/tb_anp_cal tests/tb_anp_cal.sv rtl/anp_cal.sv
echo "running"
vvp -n build/logic/tb_anp_cal | tee build/logic/tb_anp_cal.log
grep -Eq '^[0-9]+ passed, 0 failed$' build/logic/tb_anp_cal.log
