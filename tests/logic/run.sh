#!/usr/bin/env bash
# Controller bench, reset test and controller-upset bench
set -uo pipefail

cd "$(dirname "$0")/../.."
root=$PWD
out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"
out=$(cd "$out" && pwd)
params=$root/tests/cases/ideal_model.params
sources=("$root/model/obelisk_adc_model.sv" "$root/rtl/sar_controller.sv")

# Compile and run one testbench, then print its figures
# Progress lines pass through as they come. Only the figure lines, checked afterwards, may hold '='.
run_bench() {
  local top=$1 status line figure
  shift
  echo "logic: compiling $top"
  if ! iverilog -g2012 -o "$out/$top.vvp" -s "$top" "${sources[@]}" "$root/tests/logic/$top.sv" \
      > "$out/$top.compile.log" 2>&1; then
    cat "$out/$top.compile.log" >&2
    echo "logic: iverilog failed on $top" >&2
    exit 1
  fi

  echo "logic: running $top"
  (cd "$out" && vvp -n "$top.vvp" "+obelisk_params=$params") 2>&1 | tee "$out/$top.log" | grep -v '='
  status=${PIPESTATUS[0]}
  if [ "$status" -ne 0 ]; then
    echo "logic: vvp exited with status $status on $top" >&2
    exit 1
  fi

  for figure in "$@"; do
    line=$(grep -E "^$figure = [0-9]+$" "$out/$top.log")
    if [ "$(printf '%s\n' "$line" | grep -c .)" -ne 1 ]; then
      echo "logic: $top printed no single $figure line" >&2
      exit 1
    fi
    echo "$line"
  done
}

# Run the controller bench and reset test, or with 'upset' the controller-upset bench
case "${1:-logic}" in
  logic)
    run_bench logic_tb failures
    run_bench reset_tb unknowns
    ;;
  upset)
    run_bench upset_tb injections wrong_words unrepaired analog_output_changes
    ;;
  *)
    echo "logic: unknown bench ${1}" >&2
    exit 1
    ;;
esac
