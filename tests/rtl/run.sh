#!/usr/bin/env bash
# Calibration logic tests

set -u
root="$(cd "$(dirname "$0")/../.." && pwd)"
cd "$root" || exit 1

build=build/rtl
sources=(rtl/orcite_round96.sv rtl/orcite_clock_gate.sv rtl/orcite_cal.sv)
bench_cases=10
passed=0
failed=0
mkdir -p "$build"

record() {
  if [ "$1" -eq 0 ]; then
    passed=$((passed + 1))
  else
    failed=$((failed + 1))
  fi
}

# Lint the logic
echo "run: verilator lint of rtl/"
verilator --lint-only -Wall --top-module orcite_cal "${sources[@]}" > "$build/lint.out" 2>&1
lint_status=$?
if [ "$lint_status" -eq 0 ] && ! grep -q '%Warning\|%Error' "$build/lint.out"; then
  echo "PASS lint: no warnings"
  record 0
else
  grep '%Warning\|%Error' "$build/lint.out" | head -20
  echo "FAIL lint: verilator status $lint_status, see $build/lint.out"
  record 1
fi

# Compile and run the testbench
echo "run: compiling orcite_cal_tb"
if iverilog -g2012 -s orcite_cal_tb -o "$build/orcite_cal_tb.vvp" "${sources[@]}" \
    tests/rtl/orcite_cal_tb.sv; then
  echo "run: simulating orcite_cal_tb"
  timeout 600 vvp -n "$build/orcite_cal_tb.vvp" | tee "$build/orcite_cal_tb.out"
  sim_status=${PIPESTATUS[0]}
  bench_passed=$(grep -c '^PASS ' "$build/orcite_cal_tb.out")
  bench_failed=$(grep -c '^FAIL ' "$build/orcite_cal_tb.out")
  passed=$((passed + bench_passed))
  failed=$((failed + bench_failed))
  if [ "$sim_status" -ne 0 ] || ! grep -q '^orcite_cal_tb: .* passed, .* failed' "$build/orcite_cal_tb.out" ||
     [ $((bench_passed + bench_failed)) -ne "$bench_cases" ]; then
    echo "FAIL testbench: vvp status $sim_status, $((bench_passed + bench_failed)) of $bench_cases cases reported"
    record 1
  fi
else
  echo "FAIL testbench: iverilog could not compile orcite_cal_tb"
  record 1
fi

# Run the cosimulation smoke test
echo "run: cosimulation smoke test"
tests/rtl/cosim_smoke.sh
record $?

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
