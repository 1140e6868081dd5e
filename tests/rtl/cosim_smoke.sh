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

# Hold a code through ovr_code: the same deck with +hold_code in the harness's arguments
echo "cosim smoke: running ngspice with the code held at -37"
rm -f "$log_file"
sed 's/sim_args=\["orcite_top_harness.vvp"\]/sim_args=["orcite_top_harness.vvp" "+hold_code=-37"]/' \
  tests/rtl/cosim_smoke.sp > "$build/cosim_hold.sp"
grep -q 'hold_code=-37' "$build/cosim_hold.sp" || fail "the held deck has no +hold_code"
{ time (cd "$build" && timeout 900 ngspice -b cosim_hold.sp > cosim_hold.out 2>&1) ; } 2>&1
status=$?
[ "$status" -eq 0 ] || fail "ngspice exited with status $status on the held deck, see $build/cosim_hold.out"
[ -s "$log_file" ] || fail "no $log_file from the held deck"
result="$(awk '
  NR == 1 { next }
  $7 == "LEAD" { lead++ }
  $7 == "BITS" { bits++; if ($4 != -37) other++ }
  $7 == "CAL" { cal++ }
  $5 == 1 { done = 1 }
  END { printf "%d %d %d %d %d\n", lead, bits, other, cal, done }' "$log_file")"
read -r lead bits other cal done_flag <<< "$result"
echo "cosim smoke: held run with $lead lead cycles, $bits bits, $other at another code, $cal calibrating rows, cal_done $done_flag"
[ "$lead" -ge 1 ] || fail "no lead cycles in the held run"
[ "$bits" -eq 100 ] || fail "$bits held bits, expected 100"
[ "$other" -eq 0 ] || fail "$other held bits at a code other than -37"
[ "$cal" -eq 0 ] && [ "$done_flag" -eq 0 ] || fail "the held run calibrated"

echo "cosim smoke: PASS"
