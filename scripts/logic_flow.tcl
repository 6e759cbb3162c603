#!/usr/bin/env tclsh
# logic_flow bench: naiadc_digital through the stock OpenROAD flow for ihp-sg13g2

# With --logs DIR the figures are read again from the logs of an earlier run in DIR.
set root [pwd]
set dir [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build logic_flow]}]
set rerun 1
if {[lindex $argv 0] eq "--logs" && [llength $argv] == 2} {
    set dir [lindex $argv 1]
    set rerun 0
} elseif {[llength $argv] != 0} {
    puts stderr "usage: tclsh scripts/logic_flow.tcl ?--logs DIR?"
    exit 1
}
set work [file join $dir flow]
set results [file join $work results ihp-sg13g2 naiadc_digital base]
set logs [file join $work logs ihp-sg13g2 naiadc_digital base]

# CPU of this process and every child it has waited for
proc cpu_seconds {} {
    set fh [open /proc/self/stat]
    set fields [split [string trim [regsub {^.*\) } [read $fh] ""]]]
    close $fh
    set ticks 0
    foreach index {11 12 13 14} { incr ticks [lindex $fields $index] }
    return [expr {$ticks / 100.0}]
}

proc fail {text} {
    puts stderr "logic_flow: $text"
    exit 1
}

proc run_flow {} {
    global env root dir work results
    if {![info exists env(FLOW_HOME)] || ![file isfile $env(FLOW_HOME)/Makefile]} {
        fail "no OpenROAD flow at FLOW_HOME"
    }
    # the flow writes a .local folder under HOME, so a run without one gets its own
    if {![info exists env(HOME)] || $env(HOME) eq ""} {
        set env(HOME) [file join $dir home]
        file mkdir $env(HOME)
    }
    set cores [expr {[info exists env(NUM_CORES)] ? $env(NUM_CORES) : [exec nproc]}]

    set make [list make -C $work -f $env(FLOW_HOME)/Makefile DESIGN_CONFIG=$root/flow/config.mk \
        NUM_CORES=$cores]

    # synthesis to the final report
    if {[catch {exec {*}$make >& $dir/flow.log} err]} {
        fail "the flow stopped, see $dir/flow.log"
    }
    foreach file {6_final.odb 6_final.sdc 6_final.spef} {
        if {![file exists $results/$file]} { fail "the flow left no $file" }
    }

    # Slack at each library corner on the extracted parasitics, the worst over every path group.
    # The constraint file carries the 5 % derate, and it is set again here so that the figures
    # never go without it.
    set sta [file join $dir sta.tcl]
    set fh [open $sta w]
    puts $fh "read_db $results/6_final.odb
    define_corners slow fast
    foreach lib \$::env(SLOW_LIB_FILES) { read_liberty -corner slow \$lib }
    foreach lib \$::env(FAST_LIB_FILES) { read_liberty -corner fast \$lib }
    read_sdc $results/6_final.sdc
    set_timing_derate -early 0.95
    set_timing_derate -late 1.05
    read_spef $results/6_final.spef
    set_propagated_clock \[all_clocks\]
    foreach corner {slow fast} {
        foreach {check delay} {setup max hold min} {
            puts \"begin \$corner \$check\"
            report_checks -path_delay \$delay -scenes \$corner -format slack_only -digits 4
            puts \"end \$corner \$check\"
        }
    }
    exit"
    close $fh
    if {[catch {exec {*}$make run RUN_SCRIPT=$sta RUN_LOG_NAME_STEM=slack >& $dir/sta.log} err]} {
        fail "the timing run failed, see $dir/sta.log"
    }
}

if {$rerun} {
    file delete -force $work
    file mkdir $work
    run_flow
}

foreach file [list $logs/5_2_route.log $dir/sta.log] {
    if {![file isfile $file]} { fail "no [file tail $file]" }
}

# violations after the last detailed-routing iteration
set fh [open $logs/5_2_route.log]
set route [read $fh]
close $fh
set counts [regexp -all -inline -line {^\[INFO DRT-0199\]\s+Number of violations = (\d+)} $route]
if {[llength $counts] == 0} { fail "no violation count in the routing log" }
set violations [lindex $counts end]

set fh [open $dir/sta.log]
set log [read $fh]
close $fh

foreach corner {slow fast} {
    foreach check {setup hold} {
        if {![regexp "begin $corner $check\n(.*?)end $corner $check" $log -> report]} {
            fail "no $check report at the $corner corner"
        }
        set values {}
        foreach {line group value} [regexp -all -inline -line {^(\S+)\s+(-?[0-9.]+)$} $report] {
            if {![string is double -strict $value]} { fail "unreadable $check slack '$value' at $corner" }
            lappend values $value
        }
        if {[llength $values] == 0} { fail "no $check slack at the $corner corner" }
        set slack($corner,$check) [tcl::mathfunc::min {*}$values]
    }
}

foreach corner {slow fast} {
    puts "setup_slack_${corner}_ns = $slack($corner,setup)"
    puts "hold_slack_${corner}_ns = $slack($corner,hold)"
}
puts "drc_violations = $violations"
puts "cpu_s = [format %.0f [cpu_seconds]]"
