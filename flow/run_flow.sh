#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=${1:-${SIGNOFF_DIR:?give an output folder or set SIGNOFF_DIR}}
mkdir -p "$out"
out=$(cd "$out" && pwd)
work=$out/orfs
results=$work/results/ihp-sg13g2/javal_seq/base
reports=$work/reports/ihp-sg13g2/javal_seq/base
logs=$work/logs/ihp-sg13g2/javal_seq/base
libs=$FLOW_HOME/platforms/ihp-sg13g2/lib

fail() {
    echo "run_flow: $*" >&2
    exit 1
}

# STOCK FLOW
rm -rf "$work"
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 finish \
    > "$out/orfs.log" 2>&1 || { tail -n 30 "$out/orfs.log" >&2; fail "ORFS failed, see $out/orfs.log"; }
grep -q "sg13g2_lgcp_1" "$results/6_final.v" || fail "no sg13g2_lgcp_1 in the final netlist"

# SIGN-OFF TIMING, ONE CORNER A SESSION
cat > "$out/sta.tcl" <<'TCL'
read_liberty $::env(CORNER_LIB)
read_db $::env(RESULTS)/6_final.odb
read_spef $::env(RESULTS)/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(ROOT)/flow/constraint.sdc
set sta_recovery_removal_checks_enabled 1
set sta_gated_clock_checks_enabled 1

if {![check_setup -verbose]} {
    error "check_setup found unconstrained or unclocked paths"
}
report_checks -path_delay max -group_path_count 5
report_checks -path_delay min -group_path_count 5
puts "setup_slack = [worst_slack -max]"
puts "hold_slack = [worst_slack -min]"

# Fill cells carry no logic and are left out of the area.
set area 0
set cells 0
set block [ord::get_db_block]
set dbu [[$block getTech] getDbUnitsPerMicron]
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master getType] eq "CORE_SPACER"} continue
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
    incr cells
}
puts "area = $area"
puts "cells = $cells"
TCL

declare -A setup hold
for corner in slow fast; do
    case $corner in
        slow) lib=$libs/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) lib=$libs/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    CORNER_LIB=$lib RESULTS=$results ROOT=$root \
        openroad -no_init -no_splash -threads 2 -exit "$out/sta.tcl" > "$out/sta_$corner.log" 2>&1 \
        || fail "OpenSTA failed at $corner, see $out/sta_$corner.log"
    grep -q "^\[ERROR" "$out/sta_$corner.log" && fail "errors in $out/sta_$corner.log"
    number='^-?[0-9.]+(e[-+]?[0-9]+)?$'
    setup[$corner]=$(awk '/^setup_slack = /{print $3}' "$out/sta_$corner.log")
    hold[$corner]=$(awk '/^hold_slack = /{print $3}' "$out/sta_$corner.log")
    [[ ${setup[$corner]} =~ $number && ${hold[$corner]} =~ $number ]] \
        || fail "no slack read at $corner, see $out/sta_$corner.log"
done
area=$(awk '/^area = /{print $3}' "$out/sta_slow.log")
cells=$(awk '/^cells = /{print $3}' "$out/sta_slow.log")
[[ $area =~ ^[0-9.]+$ && $cells =~ ^[0-9]+$ ]] || fail "no area or cell count in $out/sta_slow.log"

# ROUTING VIOLATIONS
# An empty DRC report means a clean route. A missing report, or a log without the router's and
# the antenna checker's last counts, fails the run. Global routing writes its congestion report
# only when it has overflow.
count() {
    [[ -r $1 ]] || fail "cannot read $1"
    local found
    found=$(grep -c "^violation type:" "$1" || true)
    [[ $found =~ ^[0-9]+$ ]] || fail "cannot count violations in $1"
    echo "$found"
}
drc_report=$(count "$reports/5_route_drc.rpt")
[[ -r $reports/drt_antennas.log ]] || fail "cannot read $reports/drt_antennas.log"
congestion=0
[[ -e $reports/congestion.rpt ]] && congestion=$(count "$reports/congestion.rpt")
drc_log=$(sed -n 's/.*DRT-0199\] *Number of violations = \([0-9]*\).*/\1/p' "$logs/5_2_route.log" | tail -n 1)
antenna_nets=$(sed -n 's/.*ANT-0002\] Found \([0-9]*\) net violations.*/\1/p' "$logs/5_2_route.log" | tail -n 1)
overflow=$(awk '/^Total +[0-9]/ {value = $NF} END {print value}' "$logs/5_1_grt.log")
[[ -n $drc_log && -n $antenna_nets && $overflow =~ ^[0-9]+$ ]] \
    || fail "routing counts missing from $logs/5_1_grt.log or $logs/5_2_route.log"
drc=$(( drc_report > drc_log ? drc_report : drc_log ))
overflow=$(( congestion > overflow ? congestion : overflow ))

# FIGURES
python3 - "${setup[slow]}" "${setup[fast]}" "${hold[slow]}" "${hold[fast]}" <<'PY'
import sys
setup_slow, setup_fast, hold_slow, hold_fast = map(float, sys.argv[1:])
# OpenSTA reports a slack of about 1e39 ns where no path is timed.
if max(map(abs, (setup_slow, setup_fast, hold_slow, hold_fast))) > 1e3:
    sys.exit("run_flow: a slack is out of range, so some path is not timed")
for name, value in [("setup_slack_slow_ns", setup_slow), ("setup_slack_fast_ns", setup_fast),
                    ("hold_slack_slow_ns", hold_slow), ("hold_slack_fast_ns", hold_fast),
                    ("setup_slack_ns", min(setup_slow, setup_fast)),
                    ("hold_slack_ns", min(hold_slow, hold_fast))]:
    print(f"{name} = {value:.4f}")
PY
echo "drc_violations = $drc"
echo "antenna_violations = $antenna_nets"
echo "route_overflow = $overflow"
echo "route_violations = $(( drc + antenna_nets + overflow ))"
printf 'area_um2 = %.1f\n' "$area"
echo "cells = $cells"
