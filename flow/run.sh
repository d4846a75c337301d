#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}

fail() {
    echo "flow bench: $*" >&2
    exit 1
}

[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
for tool in make yosys openroad timeout; do
    command -v "$tool" >/dev/null || fail "$tool not found"
done

# abc, inside Yosys, writes its temporary files under $TMPDIR: keep them on /tmp
export TMPDIR=/tmp

orfs=(make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk")

# every run starts clean, so that no stage is taken from an older one
mkdir -p "$work"
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

start=$SECONDS
timeout 1500 "${orfs[@]}" finish >"$work/flow.log" 2>&1 \
    || { tail -n 30 "$work/flow.log" >&2; fail "the flow stopped (log: $work/flow.log)"; }
echo "flow: $((SECONDS - start)) s" >"$work/flow_time.txt"

# the flow's own file lists
flow_var() {
    local line
    line=$("${orfs[@]}" -s "print-$1") || fail "could not read $1 from the flow"
    [[ $line == "$1: "?* && $line != *$'\n'* ]] || fail "unexpected value of $1: '$line'"
    echo "${line#"$1: "}"
}
results=$(flow_var RESULTS_DIR)
[[ $results == /* ]] || results=$work/$results
sdc=$(flow_var SDC_FILE)
slow_libs=$(flow_var SLOW_LIB_FILES)
fast_libs=$(flow_var FAST_LIB_FILES)
export CP_CTRL_RESULTS=$results CP_CTRL_SDC=$sdc CP_CTRL_SLOW_LIBS=$slow_libs CP_CTRL_FAST_LIBS=$fast_libs
export CP_CTRL_FIGURES=$work/figures.txt
rm -f "$CP_CTRL_FIGURES"

cat >"$work/report.tcl" <<'TCL'
set results $::env(CP_CTRL_RESULTS)
foreach f {6_final.odb 6_final.spef} {
  if { ![file exists $results/$f] } { error "the flow left no $f" }
}

define_corners slow fast
foreach lib $::env(CP_CTRL_SLOW_LIBS) { read_liberty -corner slow $lib }
foreach lib $::env(CP_CTRL_FAST_LIBS) { read_liberty -corner fast $lib }
read_db $results/6_final.odb
if { ![design_is_routed] } { error "the final design has unrouted nets" }
read_sdc $::env(CP_CTRL_SDC)
# the flow extracts one set of parasitics, with the platform's rules, for both corners
foreach corner {slow fast} { read_spef -corner $corner $results/6_final.spef }
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set block [ord::get_db_block]
set drc [$block findMarkerCategory DRC]
if { $drc == "NULL" } { error "the final design holds no DRC markers from detailed routing" }
set drc_count [$drc getMarkerCount]
set antenna_nets [check_antennas]
if { ![string is integer -strict $antenna_nets] } { error "check_antennas gave '$antenna_nets'" }

proc worst { min_max } {
  set worst {}
  foreach corner {slow fast} {
    set slack [sta::worst_slack $min_max -corner $corner]
    # a huge slack means that no path is constrained
    if { ![string is double -strict $slack] || abs($slack) > 1e6 } {
      error "no $min_max slack at the $corner corner: '$slack'"
    }
    puts "$min_max slack at $corner: $slack ns"
    if { $worst == {} || $slack < $worst } { set worst $slack }
  }
  return $worst
}
set setup [worst -max]
set hold [worst -min]

set cells 0
foreach inst [$block getInsts] {
  foreach mterm [[$inst getMaster] getMTerms] {
    if { [$mterm getSigType] ni {POWER GROUND} } {
      incr cells
      break
    }
  }
}
set core [$block getCoreArea]
set dbu [$block getDbUnitsPerMicron]
set core_area [expr { double([$core dx]) * [$core dy] / $dbu / $dbu }]

set out [open $::env(CP_CTRL_FIGURES) w]
puts $out "violations = [expr { $drc_count + $antenna_nets }]"
puts $out [format "setup_slack_ns = %.3f" $setup]
puts $out [format "hold_slack_ns = %.3f" $hold]
puts $out "cells = $cells"
puts $out [format "core_area_um2 = %.1f" $core_area]
close $out
TCL

(cd "$work" && timeout 600 openroad -no_init -no_splash -exit report.tcl) >"$work/report.log" 2>&1 \
    || { tail -n 20 "$work/report.log" >&2; fail "the report failed (log: $work/report.log)"; }
[ "$(grep -cE '^[a-z_0-9]+ = -?[0-9.]+$' "$CP_CTRL_FIGURES")" -eq 5 ] \
    || fail "the report wrote unreadable figures ($CP_CTRL_FIGURES)"
cat "$CP_CTRL_FIGURES"
