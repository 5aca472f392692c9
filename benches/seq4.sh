#!/usr/bin/env bash
set -uo pipefail
cd "$(dirname "$0")/.."

out=${SIGNOFF_DIR:-build/seq4}
mkdir -p "$out"

fail() {
  echo "seq4 bench: $*" >&2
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
iverilog -g2012 -I model -s seq4_tb -o "$out/seq4_tb.vvp" \
  rtl/ug_seq.sv rtl/ug_seq4.sv model/ug_model.sv benches/seq4_tb.sv > "$out/compile.log" 2>&1 \
  || { cat "$out/compile.log" >&2; fail "seq4_tb does not compile"; }
iverilog -g2012 -s seq4_reset_tb -o "$out/seq4_reset_tb.vvp" \
  rtl/ug_seq.sv rtl/ug_seq4.sv benches/seq4_reset_tb.sv >> "$out/compile.log" 2>&1 \
  || { cat "$out/compile.log" >&2; fail "seq4_reset_tb does not compile"; }

# RUN
# seq4_tb stops itself at a limit of simulated time
vvp -n "$out/seq4_tb.vvp" > "$out/seq4_tb.log" 2>&1 \
  || fail "seq4_tb run failed with exit $?, see $out/seq4_tb.log"
vvp -n "$out/seq4_reset_tb.vvp" > "$out/seq4_reset_tb.log" 2>&1 \
  || fail "seq4_reset_tb run failed with exit $?, see $out/seq4_reset_tb.log"

failures=$(figure "$out/seq4_tb.log" failures "seq4_tb finished") || exit 1
unknown=$(figure "$out/seq4_reset_tb.log" unknown_outputs "seq4_reset_tb finished") || exit 1

grep '^FAIL' "$out/seq4_tb.log" >&2
echo "$failures"
echo "$unknown"
