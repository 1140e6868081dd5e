#!/usr/bin/env bash
# Calibration cosimulation smoke test

set -u
root="$(cd "$(dirname "$0")/../.." && pwd)"
cd "$root" || exit 1

build=build/rtl
vvp_file="$build/orcite_top_harness.vvp"
log_file="$build/harness.log"

fail() {
  echo "cosim smoke: FAIL ($1)"
  exit 1
}

# Build the harness
echo "cosim smoke: compiling $vvp_file"
mkdir -p "$build"
iverilog -g2012 -s orcite_top_harness -o "$vvp_file" \
  rtl/orcite_round96.sv rtl/orcite_clock_gate.sv rtl/orcite_cal.sv \
  benches/orcite_top_harness.sv || fail "iverilog could not compile the harness"

# Run ngspice from the build folder, where the deck expects the .vvp
echo "cosim smoke: running ngspice"
rm -f "$log_file"
TIMEFORMAT="cosim smoke: ngspice cpu %U s user, %S s system, %R s wall"
{ time (cd "$build" && timeout 900 ngspice -b ../../tests/rtl/cosim_smoke.sp > cosim_smoke.out 2>&1) ; } 2>&1
status=$?
[ "$status" -eq 0 ] || fail "ngspice exited with status $status, see $build/cosim_smoke.out"
[ -s "$log_file" ] || fail "no $log_file"

# Judge the log
result="$(awk '
  NR == 1 { next }
  $5 == 1 && done == 0 { done = $1 }
  $6 == 1 { failed = 1 }
  $7 == "BITS" && code == "" { code = $4 }
  $7 == "BITS" { bits++ }
  $7 == "DONE" { finish++ }
  END {
    if (code == "") code = "none"
    printf "%d %d %s %d %d\n", done, failed, code, bits, finish
  }' "$log_file")"
read -r done_cycle failed code bits finish <<< "$result"
echo "cosim smoke: cal_done at cycle $done_cycle, cal_fail $failed, code $code, $bits calibrated cycles, $finish closing rows"

[ "$done_cycle" -ge 1 ] && [ "$done_cycle" -le 150 ] || fail "cal_done not within 150 cycles"
[ "$failed" -eq 0 ] || fail "cal_fail asserted"
[ "$code" != "none" ] || fail "no BITS phase in the log"
[ "$code" -ge 35 ] && [ "$code" -le 39 ] || fail "code $code not within 2 of 37"
[ "$bits" -eq 100 ] || fail "$bits calibrated cycles, expected 100"
[ "$finish" -eq 1 ] || fail "$finish closing rows, expected 1"

echo "cosim smoke: PASS"
