#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
out=${1:-${SIGNOFF_DIR:-build/flow}}
design=${2:-control}
: "${FLOW_HOME:?FLOW_HOME must point at the installed ORFS flow folder}"
: "${PDK_ROOT:?PDK_ROOT must hold sky130A}"
export TMPDIR=/tmp

fail() {
  echo "error: $1" >&2
  [ -f "${2:-}" ] && tail -n 20 "$2" >&2
  exit 1
}

# DESIGN
# config.mk and sta.tcl take the design and its constraints from these two.
case $design in
  control) export FLOW_SDC=$root/flow/constraint.sdc ;;
  control_iq) export FLOW_SDC=$root/flow/constraint_iq.sdc ;;
  *) fail "no constraints for design $design" ;;
esac
export FLOW_DESIGN=$design

mkdir -p "$out"
out=$(cd "$out" && pwd)
rm -rf "$out/logs" "$out/objects" "$out/reports" "$out/results" "$out/sta"
mkdir -p "$out/sta"

variant=base
results=$out/results/sky130hd/$design/$variant
reports=$out/reports/sky130hd/$design/$variant
logs=$out/logs/sky130hd/$design/$variant
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
sta=${OPENSTA_EXE:-$FLOW_HOME/../tools/install/OpenROAD/bin/sta}

# STOCK FLOW
# The final report step writes the OpenRCX SPEF. The GDS is written too.
start=$(date +%s)
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out" FLOW_VARIANT=$variant \
  finish >"$out/flow.log" 2>&1 || fail "the flow failed" "$out/flow.log"
for file in "$results/6_final.v" "$results/6_final.spef" "$reports/5_route_drc.rpt" "$logs/5_2_route.log"; do
  [ -f "$file" ] || fail "the flow left no $file"
done

# TIMING, ONE CORNER AT A TIME
# Both corners read the flow's one SPEF, which OpenRCX extracts at nominal RC.
for corner in ss_100C_1v60 ff_n40C_1v95; do
  FLOW_LIBERTY=$liberty/sky130_fd_sc_hd__$corner.lib \
  FLOW_NETLIST=$results/6_final.v \
  FLOW_SPEF=$results/6_final.spef \
    "$sta" -no_init -no_splash -exit "$root/flow/sta.tcl" >"$out/sta/$corner.rpt" 2>&1 \
    || fail "OpenSTA failed at $corner" "$out/sta/$corner.rpt"
done
echo "flow and timing took $(($(date +%s) - start)) s" >&2

# FIGURES
python3 "$root/flow/figures.py" \
  --sta "$out/sta/ss_100C_1v60.rpt" "$out/sta/ff_n40C_1v95.rpt" \
  --drc "$reports/5_route_drc.rpt" --route-log "$logs/5_2_route.log"
