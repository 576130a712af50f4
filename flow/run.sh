#!/usr/bin/env bash
# sar_logic through the stock OpenROAD flow on ihp-sg13g2, then timed at the slow and fast corners.
# The flow writes only into the run folder ($SIGNOFF_DIR, else build/flow), never into
# $FLOW_HOME or flow/. Each corner is timed alone in its own openroad session on the
# routed design with the flow's extracted parasitics: a session with both corners
# loaded can mix their clock latencies.
set -euo pipefail

root=$(pwd)
[ -f "$root/flow/config.mk" ] || { echo "run from the project's root: no flow/config.mk here" >&2; exit 2; }
out=${SIGNOFF_DIR:-build/flow}
mkdir -p "$out"
out=$(cd "$out" && pwd)

for tool in make openroad yosys klayout; do
  command -v "$tool" >/dev/null || { echo "$tool is not on PATH" >&2; exit 2; }
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] \
  || { echo "FLOW_HOME does not name OpenROAD-flow-scripts' flow folder" >&2; exit 2; }

export TMPDIR=/tmp                 # yosys-abc hangs on a long TMPDIR
export OR_SEED=7                   # the flow's only seed (detailed routing)
export NUM_CORES=1                 # a few hundred cells; the sign-off run shares the machine
rm -rf "$out/results" "$out/logs" "$out/reports" "$out/objects"

flow_make() {
  make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$out" FLOW_VARIANT=base "$@"
}
if ! flow_make finish drc > "$out/flow.log" 2>&1; then
  tail -n 30 "$out/flow.log" >&2
  echo "the flow failed; see $out/flow.log" >&2
  exit 2
fi

res=$out/results/ihp-sg13g2/sar_logic/base
rep=$out/reports/ihp-sg13g2/sar_logic/base
for f in "$res/6_final.odb" "$res/6_final.spef" "$rep/5_route_drc.rpt" "$rep/6_drc.lyrdb" "$rep/6_drc_count.rpt"; do
  [ -f "$f" ] || { echo "the flow left no $f" >&2; exit 2; }
done
lib=$FLOW_HOME/platforms/ihp-sg13g2/lib     # as SLOW_LIB_FILES and FAST_LIB_FILES in flow/config.mk

# detailed routing's DRC report: one "violation type:" line a marker, empty when clean
route_drc=$(grep -c '^ *violation type:' "$rep/5_route_drc.rpt" || true)
[ "$route_drc" -gt 0 ] || [ ! -s "$rep/5_route_drc.rpt" ] \
  || { echo "$rep/5_route_drc.rpt holds text but no marker this script can read" >&2; exit 2; }
# the flow's KLayout DRC (the platform's minimal deck on 6_final.gds), counted by rule.
# Its global density rules (Activ, GatPoly and metal coverage of the whole die) are
# the chip's, met by the chip's fill around the macro: printed apart, not summed.
read -r klayout_drc density < <(python3 - "$rep/6_drc.lyrdb" <<'PY'
import re, sys
text = open(sys.argv[1]).read()
cats = dict(re.findall(r"<category>\s*<name>(.*?)</name>\s*<description>(.*?)</description>", text, re.S))
if not cats:
    sys.exit("no rule categories in " + sys.argv[1])
shape = density = 0
for name, values in re.findall(r"<item>.*?<category>'?(.*?)'?</category>.*?<values>(.*?)</values>", text, re.S):
    if name not in cats:
        sys.exit("marker of unknown rule " + name)
    n = values.count("<value>")
    if re.search(r"density|coverage", cats[name], re.I):
        density += n
    else:
        shape += n
print(shape, density)
PY
)
[[ "${klayout_drc:-}" =~ ^[0-9]+$ && "${density:-}" =~ ^[0-9]+$ ]] \
  || { echo "unreadable $rep/6_drc.lyrdb" >&2; exit 2; }
[ "$((klayout_drc + density))" -eq "$(tr -d ' \n' < "$rep/6_drc_count.rpt")" ] \
  || { echo "KLayout's markers do not add up to $rep/6_drc_count.rpt" >&2; exit 2; }

cat > "$out/corner_sta.tcl" <<'EOF'
read_liberty $env(CORNER_LIB)
read_db $env(RES)/6_final.odb
read_sdc $env(SDC)
set_propagated_clock [all_clocks]
read_spef $env(RES)/6_final.spef
# the violators listed first: without that report, this build's fanout count crashes openroad
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "electrical = [expr { [sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] + [sta::max_fanout_violation_count] }]"
sta::redirect_string_begin
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
set unconstrained [string trim [sta::redirect_string_end]]
if { $unconstrained ne "" } { puts "check_setup: $unconstrained"; exit 3 }
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
puts "setup = [format %.4f [worst_slack -max]]"
puts "hold = [format %.4f [worst_slack -min]]"
puts "antennas = [check_antennas]"
set block [ord::get_db_block]
set cells 0
set cell_area 0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if { [$master isFiller] } { continue }
  incr cells
  set cell_area [expr { $cell_area + [$master getWidth] * [$master getHeight] }]
}
set dbu [$block getDbUnitsPerMicron]
set die [$block getDieArea]
set core [$block getCoreArea]
puts "cells = $cells"
puts "cell_area = [format %.1f [expr { double($cell_area) / $dbu / $dbu }]]"
puts "die_area = [format %.1f [expr { double([$die dx]) * [$die dy] / $dbu / $dbu }]]"
puts "core_area = [format %.1f [expr { double([$core dx]) * [$core dy] / $dbu / $dbu }]]"
EOF

# one figure from a corner's log, or an exit
figure() {
  local v
  v=$(sed -n "s/^$2 = \(-\{0,1\}[0-9][0-9.]*\)\$/\1/p" "$1" | tail -n 1)
  [ -n "$v" ] || { echo "no $2 in $1" >&2; exit 2; }
  echo "$v"
}

setup=""; hold=""; antennas=""; electrical=0
for corner in slow fast; do
  case $corner in
    slow) cl=$lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) cl=$lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  [ -f "$cl" ] || { echo "no Liberty $cl" >&2; exit 2; }
  log=$out/sta_$corner.log
  if ! CORNER_LIB=$cl RES=$res SDC=$root/flow/constraint.sdc \
      openroad -no_init -no_splash -threads 1 -exit "$out/corner_sta.tcl" > "$log" 2>&1; then
    tail -n 20 "$log" >&2
    echo "timing at the $corner corner failed; see $log" >&2
    exit 2
  fi
  s=$(figure "$log" setup); h=$(figure "$log" hold); a=$(figure "$log" antennas)
  echo "setup_slack_${corner}_ns = $s"
  echo "hold_slack_${corner}_ns = $h"
  setup=$(awk -v a="${setup:-$s}" -v b="$s" 'BEGIN { print (b < a) ? b : a }')
  hold=$(awk -v a="${hold:-$h}" -v b="$h" 'BEGIN { print (b < a) ? b : a }')
  e=$(figure "$log" electrical)
  echo "electrical_violations_${corner} = $e"
  antennas=$a
  electrical=$((electrical + e))
done

echo "route_drc = $route_drc"
echo "klayout_drc = $klayout_drc"
echo "density_markers = $density"
echo "antenna_violations = $antennas"
echo "violations = $((route_drc + klayout_drc + antennas + electrical))"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "area_um2 = $(figure "$out/sta_slow.log" die_area)"
echo "core_area_um2 = $(figure "$out/sta_slow.log" core_area)"
echo "cell_area_um2 = $(figure "$out/sta_slow.log" cell_area)"
echo "cells = $(figure "$out/sta_slow.log" cells)"
