#!/usr/bin/env bash
# rfsw_seq through the kit's stock OpenROAD flow in build/flow, timed at the slow and fast Liberty
# corners and checked against the gate netlist that the transistor benches simulate
set -euo pipefail
cd "$(dirname "$0")/.."
root=$(pwd)
work=$root/build/flow
results=$work/results/ihp-sg13g2/rfsw_seq/base
reports=$work/reports/ihp-sg13g2/rfsw_seq/base
kit=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell
: "${FLOW_HOME:?FLOW_HOME is not set}"

for tool in yosys openroad klayout make python3; do
  command -v "$tool" >/dev/null || { echo "flow: missing tool $tool" >&2; exit 1; }
done
for file in build/rfsw_seq.json build/rfsw_seq.spice "$FLOW_HOME/Makefile"; do
  test -f "$file" || { echo "flow: missing $file (make netlist)" >&2; exit 1; }
done

# the simulated gate netlist as the flow's synthesis result
rm -rf "$work"
mkdir -p "$work"
yosys -q -p "read_json build/rfsw_seq.json; write_verilog -noattr $work/rfsw_seq.v"

make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  FLOW_PROJECT="$root" FLOW_NETLIST="$work/rfsw_seq.v" KIT_LIBERTY="$kit/lib" finish \
  > "$work/flow.log" 2>&1 || { tail -40 "$work/flow.log" >&2; echo "flow: the stock flow failed (build/flow/flow.log)" >&2; exit 1; }

# each Liberty corner in its own session
for corner in slow_1p08V_125C fast_1p32V_m40C; do
  FLOW_RESULTS="$results" FLOW_CORNER="${corner%%_*}" FLOW_LIBERTY="$kit/lib/sg13g2_stdcell_$corner.lib" \
    FLOW_SDC="$root/rtl/rfsw_seq.sdc" openroad -no_init -exit -threads 1 flow/report.tcl \
    > "$work/report_${corner%%_*}.log" 2>&1 \
    || { tail -20 "$work/report_${corner%%_*}.log" >&2; echo "flow: timing report at $corner failed" >&2; exit 1; }
done

python3 scripts/flow_check.py "$work/report_slow.log" "$work/report_fast.log" \
  --drc "$reports/5_route_drc.rpt" --routed "$results/6_final.v" \
  --simulated build/rfsw_seq.spice --kit "$kit/spice/sg13g2_stdcell.spice"
