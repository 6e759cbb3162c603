#!/usr/bin/env tclsh
# logic_bench: the calibration sequencer on the real-number model, case by case

set root [pwd]
set dir [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build logic_bench]}]
file mkdir $dir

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
    puts stderr "logic_bench: $text"
    exit 1
}

# Stage 1 carries offsets, gain errors and unequal steps (MIM mismatch on its units only),
# and the back end is ideal but for its offset and noise, so the model's true weights are
# also the ones the back end should read. Thermal noise is the plan's, about 0.12 LSB rms.
set common {
    noise_s1_uv 140
    noise_backend_uv 60
    mim_sigma_pct_um 2
    s2_unit_um 1e9
    s3_unit_um 1e9
    s4_unit_um 1e9
    s5_unit_um 1e9
}
set cases {
    offset_up {s1_offset_mv 20 s2_offset_mv -10 s1_dac_error_lsb 0.5 seed 1} 0
    offset_down {s1_offset_mv -10 s2_offset_mv 20 s1_dac_error_lsb -0.5 seed 2} 0
    low_gain {s1_offset_mv 30 s2_offset_mv 5 s1_ota_gain_db 60 seed 3} 0
    low_gain_reset {s1_offset_mv -5 s2_offset_mv -30 s1_ota_gain_db 60 seed 4} 1500
}

set sources {}
foreach file {naiadc_model_pkg naiadc_stage1 naiadc_stage2 naiadc_stage_1p5 naiadc_flash naiadc_model} {
    if {![file exists $root/model/$file.sv]} { fail "model/$file.sv is missing" }
    lappend sources $root/model/$file.sv
}
lappend sources $root/rtl/naiadc_digital.sv $root/tests/digital/tb_logic_bench.sv

# Icarus rather than Verilator: Verilator 5.046 reads the model's flash shift for fine = 2
# and 3 as a whole LSB too high (doc/failures/model_fine_shift_verilator.md).
set image [file join $dir bench.vvp]
file delete -force $image
if {[catch {exec iverilog -g2012 -o $image {*}$sources >& $dir/build.log} err]} {
    fail "iverilog failed, see $dir/build.log"
}
if {![file exists $image]} { fail "iverilog built no bench" }

set failures 0
foreach {name parameters reset_at} $cases {
    set file [file join $dir $name.params]
    set fh [open $file w]
    foreach {key value} [concat $common $parameters] { puts $fh "$key $value" }
    close $fh

    if {[catch {exec vvp -n $image +params=$file +reset_at=$reset_at 2>@1} log]} {
        fail "case $name did not run: $log"
    }
    set fh [open [file join $dir $name.log] w]
    puts $fh $log
    close $fh
    if {![regexp -line {^failures = (\d+)$} $log -> count]} { fail "case $name printed no result" }
    foreach line [split $log \n] {
        if {[string match "miss:*" $line]} { puts "$name $line" }
    }
    incr failures $count
}

puts "cases = [expr {[llength $cases] / 3}]"
puts "failures = $failures"
puts "cpu_s = [format %.0f [cpu_seconds]]"
