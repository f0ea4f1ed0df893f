#!/usr/bin/env bash
# ------------------------------------------------------------------
# run.sh   decoder through the stock ORFS flow, slack and violations
# ------------------------------------------------------------------
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
cd "$root"

fail() { echo "flow: $*" >&2; exit 1; }

# Yosys's abc can hang with an unset or dumb terminal and a long TMPDIR
export TMPDIR=/tmp
case "${TERM:-dumb}" in dumb) export TERM=xterm ;; esac

# ------------------------------------------------------------------
# Tools and kit
# ------------------------------------------------------------------
[ -f "${FLOW_HOME:-}/Makefile" ] || fail "FLOW_HOME does not hold ORFS"
liberty=${PDK_ROOT:-}/sky130A/libs.ref/sky130_fd_sc_hd/lib
[ -d "$liberty" ] || fail "no sky130_fd_sc_hd Liberty under PDK_ROOT"
for tool in make yosys openroad sta klayout python3; do
  command -v "$tool" >/dev/null || fail "$tool is not on PATH"
done

# ------------------------------------------------------------------
# Flow to the routed result and its DRC
# ------------------------------------------------------------------
rm -rf "$work"
mkdir -p "$work/timing"
make -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="${NUM_CORES:-2}" \
  YOSYS_EXE="$(command -v yosys)" OPENROAD_EXE="$(command -v openroad)" \
  OPENSTA_EXE="$(command -v sta)" KLAYOUT_CMD="$(command -v klayout)" \
  finish drc > "$work/flow.log" 2>&1 \
  || { tail -n 20 "$work/flow.log" >&2; fail "the flow failed (build/flow/flow.log)"; }

results=$work/results/sky130hd/ps_decode/base
reports=$work/reports/sky130hd/ps_decode/base
logs=$work/logs/sky130hd/ps_decode/base

# ------------------------------------------------------------------
# Timing at both temperature ends of the slow and fast files
# ------------------------------------------------------------------
timing=()
for corner in slow_cold:ss_n40C_1v60 slow_hot:ss_100C_1v60 \
              fast_cold:ff_n40C_1v95 fast_hot:ff_100C_1v95; do
  name=${corner%%:*}
  LIBERTY=$liberty/sky130_fd_sc_hd__${corner#*:}.lib \
  NETLIST=$results/6_final.v SPEF=$results/6_final.spef SDC=$root/flow/constraint.sdc \
    sta -no_init -exit flow/timing.tcl > "$work/timing/$name.rpt" 2>&1 \
    || { tail -n 20 "$work/timing/$name.rpt" >&2; fail "timing at $name failed"; }
  timing+=(--timing "$name=$work/timing/$name.rpt")
done

# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------
python3 flow/figures.py "${timing[@]}" \
  --endpoints d0 d1 d2 d3 ri rq \
  --route-metrics "$logs/5_2_route.json" \
  --route-report "$reports/5_route_drc.rpt" \
  --klayout "$reports/6_drc.lyrdb"
