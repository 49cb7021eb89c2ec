#!/usr/bin/env bash
# Sensor logic flow

set -euo pipefail

fail() {
  echo "error: $*" >&2
  exit 1
}

# check the tools, the kit and the run folder
for tool in make openroad yosys klayout python3; do
  command -v "$tool" >/dev/null || fail "$tool is not on PATH"
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold OpenROAD-flow-scripts"
[ -d "$FLOW_HOME/platforms/sky130hd" ] || fail "the flow has no sky130hd platform"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
[ -n "${SIGNOFF_DIR:-}" ] || fail "SIGNOFF_DIR is not set"
sources="rtl/sensor_logic.sv rtl/trim_controller.sv rtl/temp_reader.sv rtl/reading_fit.svh"
for file in $sources; do
  [ -f "$file" ] || fail "no $file; run from the project's root"
done

cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
rules=$PDK_ROOT/sky130A/libs.tech/openlane
declare -A liberty=([slow]=$cells/sky130_fd_sc_hd__ss_n40C_1v60.lib [fast]=$cells/sky130_fd_sc_hd__ff_n40C_1v95.lib)
declare -A wiring=([slow]=$rules/rules.openrcx.sky130A.max.calibre [fast]=$rules/rules.openrcx.sky130A.min.calibre)
for file in "${liberty[@]}" "${wiring[@]}"; do
  [ -f "$file" ] || fail "missing $file"
done

# copy the design into the run folder, where the flow writes everything
run=$(mkdir -p "$SIGNOFF_DIR" && cd "$SIGNOFF_DIR" && pwd)
[ "$run" != "$PWD" ] || fail "SIGNOFF_DIR must not be the project's root, which the flow never writes"
design=$run/design
rm -rf "$design" "$run/results" "$run/logs" "$run/reports" "$run/objects"
mkdir -p "$design"
cp flow/config.mk flow/constraint.sdc $sources "$design/"

# run the stock flow from RTL to GDS
echo "running the OpenROAD flow on sensor_logic in $run"
began=$(date +%s)
if ! (cd "$run" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$design/config.mk" WORK_HOME="$run" FLOW_VARIANT=base) \
    >"$run/flow.log" 2>&1; then
  tail -n 20 "$run/flow.log" >&2
  fail "the flow failed; see $run/flow.log"
fi
echo "flow finished in $(( $(date +%s) - began )) s"

final=$run/results/sky130hd/sensor_logic/base/6_final.odb
[ -f "$final" ] || fail "the flow left no $final"

# time the routed design one corner at a time
for corner in slow fast; do
  echo "timing the routed design at the $corner corner"
  TIMING_ODB=$final TIMING_SDC=$design/constraint.sdc TIMING_LIB=${liberty[$corner]} \
    TIMING_RC=${wiring[$corner]} TIMING_SPEF=$run/timing_$corner.spef \
    openroad -no_init -exit flow/timing.tcl >"$run/timing_$corner.log" 2>&1 \
    || fail "openroad failed at the $corner corner; see $run/timing_$corner.log"
done

python3 -m leitho.flow \
  --route-drc "$run/reports/sky130hd/sensor_logic/base/5_route_drc.rpt" \
  --route-log "$run/logs/sky130hd/sensor_logic/base/5_2_route.log" \
  --slow "$run/timing_slow.log" --fast "$run/timing_fast.log"
