#!/usr/bin/env tclsh
# logic_reset bench: the reset testbench in Icarus, counting unknown output bits

set root [pwd]
set dir [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build logic_reset]}]
file mkdir $dir

if {[catch {exec iverilog -g2012 -o $dir/tb_reset.vvp $root/rtl/naiadc_digital.sv \
        $root/tests/digital/tb_reset.sv 2>@1} err]} {
    puts stderr "logic_reset: iverilog failed: $err"; exit 1
}
if {[catch {exec vvp -n $dir/tb_reset.vvp 2>@1} log]} {
    puts stderr "logic_reset: vvp failed: $log"; exit 1
}
if {![regexp -line {^checks = (\d+)$} $log -> checks] || $checks != 68} {
    puts stderr "logic_reset: the testbench did not finish its checks"; exit 1
}
if {![regexp -line {^unknown_outputs = (\d+)$} $log -> unknown]} {
    puts stderr "logic_reset: no result line"; exit 1
}
puts "unknown_outputs = $unknown"
