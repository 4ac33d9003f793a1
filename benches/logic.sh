#!/usr/bin/env bash
# ============================================================================
# logic.sh: trim search and flags around the model, in Icarus
# ============================================================================

set -u -o pipefail

root=$(pwd)
work=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$work"

sources=(
  "$root/benches/logic_tb.sv"
  "$root/rtl/balpfm_sequencer.sv"
  "$root/rtl/balpfm_trim.sv"
  "$root/rtl/balpfm_logic.sv"
  "$root/model/balpfm_model.sv"
)

if ! iverilog -g2012 -s logic_tb -o "$work/logic_tb.vvp" "${sources[@]}" > "$work/compile.log" 2>&1; then
  cat "$work/compile.log"
  echo "logic: compile failed" >&2
  exit 1
fi

cd "$work" || exit 1
vvp -n logic_tb.vvp > run.log 2>&1
status=$?
cat run.log

if [ $status -ne 0 ] || ! grep -q '^failures = [0-9][0-9]*$' run.log; then
  echo "logic: simulation did not finish" >&2
  exit 1
fi
