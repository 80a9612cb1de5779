#!/usr/bin/env bash
# SAR controller through the stock OpenROAD flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

# Yosys's abc can hang when TERM is unset and TMPDIR is long, as in a sign-off run.
export TMPDIR=/tmp

fail() {
  echo "flow: $*" >&2
  exit 1
}

flow_make() {
  make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 "$@"
}

setting() {
  flow_make -s "print-$1" < /dev/null | sed -n "s/^$1: //p"
}

started=$SECONDS

# Start from an empty build folder
mkdir -p "$work"
cd "$work"
rm -rf logs objects reports results
results=$(setting RESULTS_DIR) && reports=$(setting REPORTS_DIR) && logs=$(setting LOG_DIR) \
  && constraints=$(setting CONTROLLER_SDC) || fail "can't read the flow's settings from $root/flow/config.mk"
[ -n "$results" ] && [ -n "$reports" ] && [ -n "$logs" ] || fail "no build folders from $root/flow/config.mk"
[ -f "$constraints" ] || fail "no SDC from $root/flow/config.mk"

# Run the flow one stage at a time
for stage in synth:synthesis floorplan:floorplan place:placement cts:"clock tree" route:routing finish:finishing; do
  target=${stage%%:*}
  label=${stage#*:}
  if ! flow_make "$target" > "make_$target.log" 2>&1 < /dev/null; then
    tail -n 30 "make_$target.log" >&2
    fail "$label failed, see $work/make_$target.log"
  fi
  echo "flow: $label done"
done
for file in 6_final.odb 6_final.spef; do
  [ -s "$results/$file" ] || fail "the flow wrote no $file"
done

# Time the routed block one Liberty corner at a time
# At 1.60 V the cells are slower at -40 C than at 100 C, so setup is timed at both ends, and
# hold at both ends of the fast supply. The kit has no view above 100 C.
timing_corners="ss_n40C_1v60 ss_100C_1v60 ff_n40C_1v95 ff_100C_1v95"
library_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
timing_logs=()
for corner in $timing_corners; do
  library=$library_dir/sky130_fd_sc_hd__$corner.lib
  [ -f "$library" ] || fail "no Liberty view $library"
  if ! RESULTS_DIR=$results CONTROLLER_SDC=$constraints TIMING_CORNER=$corner TIMING_LIB=$library \
      openroad -exit -no_init -threads 2 "$root/flow/timing.tcl" > "timing_$corner.log" 2>&1 < /dev/null; then
    tail -n 20 "timing_$corner.log" >&2
    fail "timing at $corner failed"
  fi
  timing_logs+=("timing_$corner.log")
  echo "flow: $corner timed"
done

# Check antennas on the final layout
if ! RESULTS_DIR=$results openroad -exit -no_init "$root/flow/antennas.tcl" > antennas.log 2>&1 < /dev/null; then
  tail -n 20 antennas.log >&2
  fail "antenna check failed"
fi
echo "flow: antennas checked"

# List the routed block's registers and area
if ! RESULTS_DIR=$results openroad -exit -no_init "$root/flow/registers.tcl" > registers.log 2>&1 < /dev/null; then
  tail -n 20 registers.log >&2
  fail "register list failed"
fi

# Read the register bits of one copy from the RTL
if ! yosys -q -p "read_slang --top sar_controller_copy $root/rtl/sar_controller.sv; write_json copy.json" \
    > copy.log 2>&1 < /dev/null; then
  tail -n 20 copy.log >&2
  fail "Yosys could not read the copy module"
fi
echo "flow: registers listed"

# Report the figures
python3 "$root/flow/figures.py" \
  --timing "${timing_logs[@]}" \
  --delay-corner ss_n40C_1v60 \
  --sdc "$constraints" \
  --deck "$root/spice/obelisk_adc.spice" \
  --route-log "$logs/5_2_route.log" \
  --drc-report "$reports/5_route_drc.rpt" \
  --antennas antennas.log \
  --registers registers.log \
  --copy-ports copy.json
echo "flow: finished in $((SECONDS - started)) s"
