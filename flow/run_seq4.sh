#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/flow_seq4
export PROJECT_ROOT=$root
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
lib=$FLOW_HOME/platforms/ihp-sg13g2/lib
start=$SECONDS

fail() {
  echo "flow_seq4: $*" >&2
  exit 1
}

rm -rf "$work"
mkdir -p "$work"
cd "$work"

# STOCK FLOW
make -C "$FLOW_HOME" --no-print-directory \
  DESIGN_CONFIG="$root/flow/config_seq4.mk" WORK_HOME="$work" NUM_CORES=2 \
  OPENROAD_EXE="$(command -v openroad)" YOSYS_EXE="$(command -v yosys)" \
  finish > flow.log 2>&1 || { tail -n 20 flow.log >&2; fail "the stock flow failed, see build/flow_seq4/flow.log"; }

results=$work/results/ihp-sg13g2/ug_seq4/base
reports=$work/reports/ihp-sg13g2/ug_seq4/base
export ROUTED_ODB=$results/6_final.odb
export ROUTED_SPEF=$results/6_final.spef
export ROUTED_VERILOG=$work/ug_seq4_routed.v
[ -s "$ROUTED_ODB" ] && [ -s "$ROUTED_SPEF" ] || fail "the flow left no routed design or parasitics"

# ROUTED NETLIST AND ANTENNAS
openroad -exit -no_init -threads 2 "$root/flow/routed.tcl" > routed.log 2>&1 || fail "writing the routed netlist failed, see build/flow_seq4/routed.log"
antenna=$(sed -n 's/^antenna_violations = \([0-9]\+\)$/\1/p' routed.log)
[ -n "$antenna" ] || fail "no antenna count in build/flow_seq4/routed.log"

# ROUTING DRC
# The detailed router writes its last iteration's markers here, an empty file when clean.
[ -f "$reports/5_route_drc.rpt" ] || fail "the detailed router wrote no DRC report"
drc=$(grep -c '^violation type' "$reports/5_route_drc.rpt" || true)

# TIMING
# One corner loaded at a time, with derates and the routed parasitics
export FLOW_SDC=$root/flow/ug_seq4.sdc
setup=""
hold=""
for corner in slow_1p08V_125C fast_1p32V_m40C; do
  log=timing_${corner%%_*}.log
  CORNER_LIB=$lib/sg13g2_stdcell_$corner.lib openroad -exit -no_init -threads 2 "$root/flow/timing.tcl" > "$log" 2>&1 \
    || fail "timing at $corner failed, see build/flow_seq4/$log"
  corner_setup=$(sed -n 's/^setup_slack_ns = \(-\?[0-9.]\+\)$/\1/p' "$log")
  corner_hold=$(sed -n 's/^hold_slack_ns = \(-\?[0-9.]\+\)$/\1/p' "$log")
  [ -n "$corner_setup" ] && [ -n "$corner_hold" ] || fail "no finite slack in build/flow_seq4/$log"
  setup=$(printf '%s\n' $setup "$corner_setup" | sort -g | head -n 1)
  hold=$(printf '%s\n' $hold "$corner_hold" | sort -g | head -n 1)
done

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "violations = $((drc + antenna))"

# COMMITTED SUBCIRCUIT
python3 "$root/scripts/routed_spice.py" --name ug_seq4_routed --source flow/run_seq4.sh \
  "$ROUTED_VERILOG" "$work/ug_seq4_routed.spice" || fail "the routed netlist could not be turned into SPICE"
cmp -s "$work/ug_seq4_routed.spice" "$root/spice/ug_seq4_routed.spice" \
  || fail "spice/ug_seq4_routed.spice is stale: copy build/flow_seq4/ug_seq4_routed.spice over it"

echo "flow_seq4: done in $((SECONDS - start)) s" >&2
