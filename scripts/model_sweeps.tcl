#!/usr/bin/env tclsh
# model sweeps: SNDR against input frequency, input amplitude and mismatch seed, from one
# parameter file written by the model bench
#   tclsh scripts/model_sweeps.tcl PARAMS OUTPUT.md [RUN]
# RUN names the model bench run that wrote PARAMS.

if {[llength $argv] < 2 || [llength $argv] > 3} { puts stderr "usage: model_sweeps.tcl PARAMS OUTPUT.md \[RUN\]"; exit 2 }
lassign $argv params output run
if {$run eq ""} { set run "an unnamed model bench run" }
set root [pwd]
set bench $root/build/model/bench
set dir $root/build/model/sweeps
file mkdir $dir
if {![file exists $bench]} { puts stderr "sweeps: $bench is missing, run make model"; exit 2 }
if {![file exists $params]} { puts stderr "sweeps: no parameter file $params"; exit 2 }

set fh [open $params]
set base [read $fh]
close $fh

proc sndr {name text cycles amplitude} {
    global bench dir root
    set file $dir/$name.txt
    set fh [open $dir/$name.params w]
    puts -nonewline $fh $text
    close $fh
    if {[catch {exec $bench +params=$dir/$name.params +codes=$file +samples=4096 +cycles=$cycles \
            +amplitude=$amplitude >& $dir/$name.log} err]} {
        puts stderr "sweeps: run $name failed, see $dir/$name.log"; exit 1
    }
    if {[catch {exec python3 $root/scripts/adc_analysis.py spectrum $file --samples 4096} result]
            || ![regexp -line {^sndr_db = (\S+)} $result -> value]} {
        puts stderr "sweeps: spectrum of $name failed: $result"; exit 1
    }
    return $value
}

# odd cycle counts in 4096 samples at 20 MS/s
set lines [list "# Model sweeps" "" "SNDR of the calibrated model, each run after its own power-up calibration. This page is written by scripts/model_sweeps.tcl (make model-sweeps) from the parameters of $run." ""]
lappend lines "| Input (MHz) | SNDR (dB), -1 dBFS |" "|---|---|"
foreach cycles {103 411 1025 1433 1905} {
    set value [sndr frequency_$cycles $base $cycles 0.891251]
    lappend lines "| [format %.2f [expr {20.0 * $cycles / 4096}]] | [format %.2f $value] |"
}
lappend lines "" "| Amplitude (dBFS) | SNDR (dB), 9.30 MHz |" "|---|---|"
foreach dbfs {-20 -10 -6 -3 -1 -0.5} {
    set value [sndr amplitude_$dbfs $base 1905 [expr {pow(10, $dbfs / 20.0)}]]
    lappend lines "| $dbfs | [format %.2f $value] |"
}
lappend lines "" "| Seed | SNDR (dB), 9.30 MHz, -1 dBFS |" "|---|---|"
set values {}
for {set seed 1} {$seed <= 20} {incr seed} {
    regsub -line {^seed .*$} $base "seed $seed" text
    set value [sndr seed_$seed $text 1905 0.891251]
    lappend values $value
    lappend lines "| $seed | [format %.2f $value] |"
}
lappend lines "" "Lowest over the seeds: [format %.2f [tcl::mathfunc::min {*}$values]] dB."
set fh [open $output w]
puts $fh [join $lines \n]
close $fh
puts "lowest_seed_sndr_db = [format %.3f [tcl::mathfunc::min {*}$values]]"
