#!/usr/bin/env bash
set -u

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(cd "$here/../.." && pwd)
work="$root/build/tests/logic"
passed=0
failed=0

mkdir -p "$work"

# A bench that does not compile, crashes, times out or stops before its
# END line is counted as one more failure, on top of the cases it printed.
run_bench() {
  local bench=$1
  local status=0

  rm -f "$work/$bench.vvp" "$work/$bench.log"
  if ! iverilog -g2012 -Wall -s "$bench" -o "$work/$bench.vvp" \
      "$root/rtl/cal_sar.sv" "$here/$bench.sv" >"$work/$bench.build.log" 2>&1; then
    cat "$work/$bench.build.log"
    echo "FAIL ${bench}_build"
    failed=$((failed + 1))
    return
  fi

  timeout 300 vvp -n "$work/$bench.vvp" >"$work/$bench.log" 2>&1 || status=$?
  grep -E '^(PASS|FAIL) ' "$work/$bench.log"
  passed=$((passed + $(grep -c '^PASS ' "$work/$bench.log")))
  failed=$((failed + $(grep -c '^FAIL ' "$work/$bench.log")))

  if [ "$status" -ne 0 ] || ! grep -q "^END $bench " "$work/$bench.log"; then
    echo "FAIL ${bench}_run (exit status $status, log in $work/$bench.log)"
    failed=$((failed + 1))
  fi
}

run_bench tb_cal_sar
run_bench tb_cal_sar_reset

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
