# ------------------------------------------------------------------------------
# timing.tcl    Routed sequencer timing at one kit corner
# ------------------------------------------------------------------------------

foreach name {LIBERTY ODB SPEF SDC} {
    if {![info exists ::env($name)] || ![file exists $::env($name)]} {
        puts stderr "timing.tcl: $name is not set or missing"
        exit 1
    }
}

read_liberty $::env(LIBERTY)
read_db      $::env(ODB)
read_sdc     $::env(SDC)
set_propagated_clock [all_clocks]
read_spef    $::env(SPEF)

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Coverage
# ------------------------------------------------------------------------------
# Every flip-flop must see the clock through the gate, or the slack below
# would leave it out.

set registers [llength [all_registers]]
set clocked   [llength [all_registers -clock clk]]
if {$registers == 0 || $clocked != $registers} {
    puts stderr "timing.tcl: $clocked of $registers registers clocked"
    exit 1
}
check_setup -verbose

# ------------------------------------------------------------------------------
# Worst slack
# ------------------------------------------------------------------------------

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

set setup [sta::time_sta_ui [sta::worst_slack_cmd max]]
set hold  [sta::time_sta_ui [sta::worst_slack_cmd min]]
foreach value [list $setup $hold] {
    if {![string is double -strict $value] || abs($value) > 1e6} {
        puts stderr "timing.tcl: no timed path ($value)"
        exit 1
    }
}

puts [format "setup_ns = %.4f" $setup]
puts [format "hold_ns = %.4f" $hold]
