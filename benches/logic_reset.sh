#!/usr/bin/env bash
# ============================================================================
# logic_reset.sh: outputs of the logic after reset, in Icarus
# ============================================================================

set -u -o pipefail

root=$(pwd)
work=${SIGNOFF_DIR:-$root/build/logic_reset}
mkdir -p "$work"

sources=(
  "$root/benches/logic_reset_tb.sv"
  "$root/rtl/balpfm_sequencer.sv"
  "$root/rtl/balpfm_trim.sv"
  "$root/rtl/balpfm_logic.sv"
)

if ! iverilog -g2012 -s logic_reset_tb -o "$work/logic_reset_tb.vvp" "${sources[@]}" > "$work/compile.log" 2>&1; then
  cat "$work/compile.log"
  echo "logic_reset: compile failed" >&2
  exit 1
fi

cd "$work" || exit 1
vvp -n logic_reset_tb.vvp > run.log 2>&1
status=$?
cat run.log

if [ $status -ne 0 ] || ! grep -q '^unknown_outputs = [0-9][0-9]*$' run.log; then
  echo "logic_reset: simulation did not finish" >&2
  exit 1
fi
