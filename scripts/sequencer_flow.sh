#!/bin/sh
set -eu

flow_home=${FLOW_HOME:-/opt/orfs/flow}
pdk_root=${PDK_ROOT:-/opt/pdk}
root=$(pwd)
config=$root/flow/sequencer/config.mk
sdc=$root/flow/sequencer/sequencer.sdc
work=$root/build/flow/sequencer
results=$work/results/sky130hd/sequencer/base
lib_dir=$pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/lib

fail() {
    echo "sequencer_flow: $*" >&2
    exit 1
}

[ -f "$config" ] && [ -f "$sdc" ] || fail "run from the project root"

flow() {
    (cd "$work" && make -f "$flow_home/Makefile" DESIGN_CONFIG="$config" \
        WORK_HOME="$work" FLOW_HOME="$flow_home" PDK_ROOT="$pdk_root" "$@")
}

flow_variable() {
    flow -s "print-$1" | sed -n "s|^$1: ||p"
}

# flow
rm -rf "$work"
mkdir -p "$work"
slow_lib=$(flow_variable SLOW_LIB_FILES)
fast_lib=$(flow_variable FAST_LIB_FILES)
typical_lib=$lib_dir/sky130_fd_sc_hd__tt_025C_1v80.lib
for lib in "$slow_lib" "$fast_lib" "$typical_lib"; do
    [ -f "$lib" ] || fail "no Liberty '$lib'"
done

# yosys-abc hangs under a long TMPDIR
export TMPDIR=/tmp
if ! flow >"$work/flow.log" 2>&1; then
    tail -n 20 "$work/flow.log" >&2
    fail "the flow failed, see $work/flow.log"
fi
for file in 6_final.odb 6_final.spef; do
    [ -s "$results/$file" ] || fail "the flow wrote no $file"
done

# checks on the final layout and at each corner
cat >"$work/checks.tcl" <<'EOF'
proc figure { name value } {
    if { ![string is double -strict $value] || abs($value) >= 1e20 } {
        error "$name not measured: '$value'"
    }
    puts "FIGURE $name = [format %.4f $value]"
}

proc count { name value } {
    if { ![string is integer -strict $value] || $value < 0 } {
        error "$name not counted: '$value'"
    }
    puts "FIGURE $name = $value"
}

read_liberty $env(CHECK_LIB)
read_db $env(CHECK_RESULTS)/6_final.odb

if { $env(CHECK_CORNER) eq "layout" } {
    set drc_report $env(CHECK_WORK)/final_drc.rpt
    drt::check_drc -output_file $drc_report -marker_name final_drc
    set category [[ord::get_db_block] findMarkerCategory final_drc]
    if { $category eq "NULL" } {
        error "check_drc left no marker category"
    }
    count drc [$category getMarkerCount]
    count antenna [check_antennas]
    exit
}

read_sdc $env(CHECK_SDC)
set_propagated_clock [all_clocks]
read_spef $env(CHECK_RESULTS)/6_final.spef

if { $env(CHECK_CORNER) eq "typical" } {
    set power [lindex [sta::design_power [sta::cmd_scene]] 3]
    figure power_mw [expr {$power * 1e3}]
    exit
}

set derate 0.05
foreach type {-cell_delay -net_delay} {
    set_timing_derate -early $type [expr {1 - $derate}]
    set_timing_derate -late $type [expr {1 + $derate}]
}
report_checks -path_delay min_max -format full_clock_expanded -group_path_count 5

set corner $env(CHECK_CORNER)
figure period_${corner}_ns [get_property [get_clocks clk] period]
figure derate_${corner}_pct [expr {$derate * 100}]
figure setup_slack_${corner}_ns [sta::worst_slack -max]
figure hold_slack_${corner}_ns [sta::worst_slack -min]
count slew_$corner [sta::max_slew_violation_count]
count capacitance_$corner [sta::max_capacitance_violation_count]
# the fanout count crashes unless the fanout slack is asked for first
sta::max_fanout_check_slack
count fanout_$corner [sta::max_fanout_violation_count]
EOF

check() {
    CHECK_CORNER=$1 CHECK_LIB=$2 CHECK_SDC=$sdc CHECK_RESULTS=$results CHECK_WORK=$work \
        openroad -no_init -no_splash -exit "$work/checks.tcl" >"$work/check_$1.log" 2>&1 \
        || { tail -n 20 "$work/check_$1.log" >&2; fail "the $1 check failed, see $work/check_$1.log"; }
    sed -n 's/^FIGURE //p' "$work/check_$1.log" >>"$work/figures.txt"
}

: >"$work/figures.txt"
check layout "$slow_lib"
check slow "$slow_lib"
check fast "$fast_lib"
check typical "$typical_lib"

# figures
value() {
    found=$(sed -n "s/^$1 = //p" "$work/figures.txt")
    case $found in
        '' | *[!0-9.-]*) fail "no single figure $1" ;;
    esac
    echo "$found"
}

violations=0
for name in drc antenna slew_slow capacitance_slow fanout_slow slew_fast capacitance_fast fanout_fast; do
    count=$(value $name)
    violations=$((violations + count))
done

period=$(value period_slow_ns)
derate=$(value derate_slow_pct)
[ "$period" = "$(value period_fast_ns)" ] || fail "the corners were timed at different periods"
[ "$derate" = "$(value derate_fast_pct)" ] || fail "the corners were timed with different derates"

setup_slow=$(value setup_slack_slow_ns)
hold_slow=$(value hold_slack_slow_ns)
setup_fast=$(value setup_slack_fast_ns)
hold_fast=$(value hold_slack_fast_ns)
power=$(value power_mw)

echo "violations = $violations"
echo "period_ns = $period"
echo "derate_pct = $derate"
echo "setup_slack_slow_ns = $setup_slow"
echo "hold_slack_slow_ns = $hold_slow"
echo "setup_slack_fast_ns = $setup_fast"
echo "hold_slack_fast_ns = $hold_fast"
echo "power_mw = $power"
