# =============================================================================
# report.tcl    slack and violations of the routed gain decode
# =============================================================================

proc fail {message} {
    puts stderr "report.tcl: $message"
    exit 1
}

proc count_lines {path pattern} {
    if {![file exists $path]} {
        fail "missing report $path"
    }
    set channel [open $path]
    set count 0
    while {[gets $channel line] >= 0} {
        if {[regexp $pattern $line]} {
            incr count
        }
    }
    close $channel
    return $count
}

# -----------------------------------------------------------------------------
# Routed design at both corners
# -----------------------------------------------------------------------------

define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC)
read_spef $::env(RESULTS_DIR)/6_final.spef

# -----------------------------------------------------------------------------
# Slack, worst over the corners
# -----------------------------------------------------------------------------

set setup_worst 1e30
set hold_worst  1e30
foreach corner {slow fast} {
    set setup [worst_slack -max -corner $corner]
    set hold  [worst_slack -min -corner $corner]
    if {abs($setup) > 1e6 || abs($hold) > 1e6} {
        fail "no constrained path at the $corner corner"
    }
    puts [format "setup_slack_%s_ns = %.4f" $corner $setup]
    puts [format "hold_slack_%s_ns = %.4f" $corner $hold]
    set setup_worst [expr {min($setup_worst, $setup)}]
    set hold_worst  [expr {min($hold_worst, $hold)}]
}

# -----------------------------------------------------------------------------
# Violations
# -----------------------------------------------------------------------------

set route_drc [count_lines $::env(REPORTS_DIR)/5_route_drc.rpt {^\s*violation type:}]

set klayout_file $::env(REPORTS_DIR)/6_drc_count.rpt
if {![file exists $klayout_file]} {
    fail "missing report $klayout_file"
}
set channel [open $klayout_file]
set klayout_drc [string trim [read $channel]]
close $channel
if {![string is integer -strict $klayout_drc]} {
    fail "unreadable count '$klayout_drc' in $klayout_file"
}

# The design rule report runs first, because the fanout count alone
# crashes OpenROAD 26Q2 (signal 11 in CheckFanouts).
report_check_types -max_slew -max_capacitance -max_fanout -violators

set antenna    [check_antennas]
set max_slew   [sta::max_slew_violation_count]
set max_cap    [sta::max_capacitance_violation_count]
set max_fanout [sta::max_fanout_violation_count]

puts "route_drc = $route_drc"
puts "klayout_drc = $klayout_drc"
puts "antenna_nets = $antenna"
puts "max_slew = $max_slew"
puts "max_cap = $max_cap"
puts "max_fanout = $max_fanout"
puts "violations = [expr {$route_drc + $klayout_drc + $antenna + $max_slew + $max_cap + $max_fanout}]"
puts [format "setup_slack_ns = %.4f" $setup_worst]
puts [format "hold_slack_ns = %.4f" $hold_worst]
