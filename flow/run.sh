#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)

# DESIGN
# ug_seq by default; ug_seq4, the array's sequencer, with its own configuration and constraints
design=${1:-ug_seq}
case $design in
  ug_seq) tag=flow; config=config.mk ;;
  ug_seq4) tag=flow_seq4; config=config_seq4.mk ;;
  *) echo "flow: unknown design $design" >&2; exit 1 ;;
esac
work=$root/build/$tag
export PROJECT_ROOT=$root
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
lib=$FLOW_HOME/platforms/ihp-sg13g2/lib
start=$SECONDS

fail() {
  echo "$tag: $*" >&2
  exit 1
}

rm -rf "$work"
mkdir -p "$work"
cd "$work"

# STOCK FLOW
make -C "$FLOW_HOME" --no-print-directory \
  DESIGN_CONFIG="$root/flow/$config" WORK_HOME="$work" NUM_CORES=2 \
  OPENROAD_EXE="$(command -v openroad)" YOSYS_EXE="$(command -v yosys)" \
  finish > flow.log 2>&1 || { tail -n 20 flow.log >&2; fail "the stock flow failed, see build/$tag/flow.log"; }

results=$work/results/ihp-sg13g2/$design/base
reports=$work/reports/ihp-sg13g2/$design/base
export ROUTED_ODB=$results/6_final.odb
export ROUTED_SPEF=$results/6_final.spef
export ROUTED_VERILOG=$work/${design}_routed.v
[ -s "$ROUTED_ODB" ] && [ -s "$ROUTED_SPEF" ] || fail "the flow left no routed design or parasitics"

# ROUTED NETLIST AND ANTENNAS
openroad -exit -no_init -threads 2 "$root/flow/routed.tcl" > routed.log 2>&1 || fail "writing the routed netlist failed, see build/$tag/routed.log"
antenna=$(sed -n 's/^antenna_violations = \([0-9]\+\)$/\1/p' routed.log)
[ -n "$antenna" ] || fail "no antenna count in build/$tag/routed.log"

# ROUTING DRC
# The detailed router writes its last iteration's markers here, an empty file when clean.
[ -f "$reports/5_route_drc.rpt" ] || fail "the detailed router wrote no DRC report"
drc=$(grep -c '^violation type' "$reports/5_route_drc.rpt" || true)

# TIMING
# One corner loaded at a time, with derates and the routed parasitics
export FLOW_SDC=$root/flow/$design.sdc
setup=""
hold=""
for corner in slow_1p08V_125C fast_1p32V_m40C; do
  log=timing_${corner%%_*}.log
  CORNER_LIB=$lib/sg13g2_stdcell_$corner.lib openroad -exit -no_init -threads 2 "$root/flow/timing.tcl" > "$log" 2>&1 \
    || fail "timing at $corner failed, see build/$tag/$log"
  corner_setup=$(sed -n 's/^setup_slack_ns = \(-\?[0-9.]\+\)$/\1/p' "$log")
  corner_hold=$(sed -n 's/^hold_slack_ns = \(-\?[0-9.]\+\)$/\1/p' "$log")
  [ -n "$corner_setup" ] && [ -n "$corner_hold" ] || fail "no finite slack in build/$tag/$log"
  setup=$(printf '%s\n' $setup "$corner_setup" | sort -g | head -n 1)
  hold=$(printf '%s\n' $hold "$corner_hold" | sort -g | head -n 1)
done

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "violations = $((drc + antenna))"

# COMMITTED SUBCIRCUIT
routed=${design}_routed
source="flow/run.sh${1:+ $design}"
python3 "$root/scripts/routed_spice.py" --name "$routed" --source "$source" "$ROUTED_VERILOG" "$work/$routed.spice" \
  || fail "the routed netlist could not be turned into SPICE"
cmp -s "$work/$routed.spice" "$root/spice/$routed.spice" \
  || fail "spice/$routed.spice is stale: copy build/$tag/$routed.spice over it"

# TX STATE OF THE POWER-DOWN BENCH
# Only the single macro's pd bench starts its sequencer from a settled state
if [ "$design" = ug_seq ]; then
  python3 "$root/scripts/seq_state_ic.py" "$work/$routed.spice" "$work/${routed}_tx.ic" || fail "the settled TX state of the routed netlist could not be found"
  cmp -s "$work/${routed}_tx.ic" "$root/spice/${routed}_tx.ic" \
    || fail "spice/${routed}_tx.ic is stale: copy build/$tag/${routed}_tx.ic over it"
fi

echo "$tag: done in $((SECONDS - start)) s" >&2
