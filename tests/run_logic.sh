#!/usr/bin/env bash
# Calibration logic bench in Icarus
set -euo pipefail
cd "$(dirname "$0")/.."
mkdir -p build/logic
tclsh benches/logic_bench.tcl | tee build/logic/logic_bench.txt
echo "checking the figures"
awk '/^cases = [0-9]+$/ { cases = $3 } END { exit !(cases >= 32) }' build/logic/logic_bench.txt
grep -Eq '^failures = 0$' build/logic/logic_bench.txt
grep -Eq '^reset_unknowns = 0$' build/logic/logic_bench.txt
grep -Eq '^misses = [0-9]+$' build/logic/logic_bench.txt
echo "logic bench passed"
tclsh tests/test_logic_detector.tcl
tclsh tests/test_flow_figures.tcl
openroad -exit -no_splash -threads 1 tests/test_output_sources.tcl
