#!/usr/bin/env bash
# ============================================================================
# flow.sh: balpfm_logic through the stock flow, then slack and routing
# ============================================================================

set -u -o pipefail

root=$(pwd)
work=$root/build/flow
design=balpfm_logic
platform=sky130hd
results=$work/results/$platform/$design/base
reports=$work/reports/$platform/$design/base
logs=$work/logs/$platform/$design/base
timing=$work/sta
rules=$PDK_ROOT/sky130A/libs.tech/openlane
cores=2

fail() {
  echo "flow: $*" >&2
  exit 1
}

setting() {
  make -s -f "$root/flow/config.mk" -f - print <<< "print: ; @echo \$($1)"
}

# ----------------------------------------------------------------------------
# Stock flow from a clean work area
# ----------------------------------------------------------------------------
rm -rf "$work"/{results,logs,reports,objects}/$platform/$design "$timing"
mkdir -p "$work" "$timing"

start=$(date +%s)
if ! make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
     WORK_HOME="$work" NUM_CORES=$cores > "$work/flow.log" 2>&1; then
  tail -30 "$work/flow.log"
  fail "stock flow failed, see build/flow/flow.log"
fi
echo "stock flow took $(( $(date +%s) - start )) s"
[ -f "$results/6_final.odb" ] || fail "no final database"

# ----------------------------------------------------------------------------
# Parasitics at maximum and minimum RC
# ----------------------------------------------------------------------------
for rc in max min; do
  FINAL_ODB=$results/6_final.odb RC_CORNER=$rc \
  RC_RULES=$rules/rules.openrcx.sky130A.$rc.calibre \
  SPEF_OUT=$timing/$design.$rc.spef NETLIST_OUT=$timing/$design.v \
    openroad -exit -no_init -no_splash -threads $cores "$root/flow/extract.tcl" \
    > "$timing/extract_$rc.log" 2>&1 || fail "extraction at $rc RC failed"
  [ -s "$timing/$design.$rc.spef" ] || fail "no parasitics at $rc RC"
done

# ----------------------------------------------------------------------------
# Slack, one cell corner a session: slow with maximum RC, fast with minimum
# ----------------------------------------------------------------------------
run_corner() {
  local corner=$1 lib=$2 rc=$3
  STA_CORNER=$corner STA_LIB=$lib STA_NETLIST=$timing/$design.v \
  STA_SPEF=$timing/$design.$rc.spef STA_SDC=$root/flow/constraint.sdc \
  STA_REPORT=$timing/$corner \
    sta -no_init -no_splash -exit "$root/flow/sta.tcl" > "$timing/sta_$corner.log" 2>&1 \
    || fail "timing at the $corner corner failed"
  grep "^corner $corner:" "$timing/sta_$corner.log" || fail "no slack at the $corner corner"
}

run_corner slow "$(setting SLOW_LIB_FILES)" max > "$timing/slack.txt" || exit 1
run_corner fast "$(setting FAST_LIB_FILES)" min >> "$timing/slack.txt" || exit 1
cat "$timing/slack.txt"

setup=$(awk '{ v = $5 + 0; if (NR == 1 || v < m) m = v } END { printf "%.3f", m }' "$timing/slack.txt")
hold=$(awk '{ v = $9 + 0; if (NR == 1 || v < m) m = v } END { printf "%.3f", m }' "$timing/slack.txt")
unconstrained=$(awk '$13 ~ /^[0-9]+$/ { n += $13; seen++ } END { if (seen == 2) print n }' "$timing/slack.txt")
[ -n "$unconstrained" ] || fail "no count of unconstrained endpoints at both corners"

# ----------------------------------------------------------------------------
# Violations left by the detailed router; its report is empty when clean
# ----------------------------------------------------------------------------
drc=$reports/5_route_drc.rpt
[ -f "$drc" ] || fail "no report from the detailed router"
violations=$(grep -c 'violation type' "$drc")
logged=$(grep 'DRT-0199' "$logs/5_2_route.log" | tail -1 | sed 's/.*= *\([0-9]*\).*/\1/')
[ -n "$logged" ] || fail "no violation count in the router's log"
[ "$logged" -gt "$violations" ] && violations=$logged

echo "unconstrained_endpoints = $unconstrained"
[ "$unconstrained" -eq 0 ] || fail "$unconstrained unconstrained endpoints, see build/flow/sta"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $violations"
