#!/usr/bin/env bash
set -uo pipefail
cd "$(dirname "$0")/.."

out=${SIGNOFF_DIR:-build/seq}
mkdir -p "$out"

fail() {
  echo "seq bench: $*" >&2
  exit 1
}

# One figure line that the testbench printed before its closing line
figure() {
  local log=$1 name=$2 closing=$3 found
  grep -qx "$closing" "$log" || fail "$log does not reach '$closing'"
  found=$(grep -E "^$name = [0-9]+$" "$log")
  [ "$(printf '%s\n' "$found" | grep -c .)" -eq 1 ] || fail "$log holds no single line '$name = N'"
  printf '%s\n' "$found"
}

# COMPILE
iverilog -g2012 -I model -s seq_tb -o "$out/seq_tb.vvp" \
  rtl/ug_seq.sv model/ug_model.sv benches/seq_tb.sv > "$out/compile.log" 2>&1 \
  || { cat "$out/compile.log" >&2; fail "seq_tb does not compile"; }
iverilog -g2012 -s seq_reset_tb -o "$out/seq_reset_tb.vvp" \
  rtl/ug_seq.sv benches/seq_reset_tb.sv >> "$out/compile.log" 2>&1 \
  || { cat "$out/compile.log" >&2; fail "seq_reset_tb does not compile"; }
iverilog -g2012 -s seq_recovery_tb -o "$out/seq_recovery_tb.vvp" \
  rtl/ug_seq.sv benches/seq_recovery_tb.sv >> "$out/compile.log" 2>&1 \
  || { cat "$out/compile.log" >&2; fail "seq_recovery_tb does not compile"; }

# RUN
# seq_tb stops itself at a limit of simulated time
vvp -n "$out/seq_tb.vvp" > "$out/seq_tb.log" 2>&1 \
  || fail "seq_tb run failed with exit $?, see $out/seq_tb.log"
vvp -n "$out/seq_reset_tb.vvp" > "$out/seq_reset_tb.log" 2>&1 \
  || fail "seq_reset_tb run failed with exit $?, see $out/seq_reset_tb.log"
vvp -n "$out/seq_recovery_tb.vvp" > "$out/seq_recovery_tb.log" 2>&1 \
  || fail "seq_recovery_tb run failed with exit $?, see $out/seq_recovery_tb.log"

failures=$(figure "$out/seq_tb.log" failures "seq_tb finished") || exit 1
unknown=$(figure "$out/seq_reset_tb.log" unknown_outputs "seq_reset_tb finished") || exit 1
recovery=$(figure "$out/seq_recovery_tb.log" recovery_cycles "seq_recovery_tb finished") || exit 1
unrecovered=$(figure "$out/seq_recovery_tb.log" unrecovered_starts "seq_recovery_tb finished") || exit 1

grep '^FAIL' "$out/seq_tb.log" "$out/seq_recovery_tb.log" >&2
echo "$failures"
echo "$unknown"
echo "$recovery"
echo "$unrecovered"
