# converter record deck, written and run by converter.tcl for one start: "held" from the
# amplifiers' held operating point, "zero" from zero volts with uic

set first_counted [expr {$start eq "held" ? 2 : 7}]
set counted 16
set latency 5
set stop [expr {$clk_rise + ($first_counted + $counted - 1 + $latency) * $period + 13e-9}]
set frequency 1.25e6
set amplitude [expr {($vref - $lsb) / 2.0}]
set vcm [expr {$vdd / 2.0}]
# the first counted conversion falls 187.5 degrees into the sine
set phase [expr {187.5 - 360.0 * $frequency * $first_counted * $period}]

set deck "naiadc converting a 1.25 MHz full-scale sine
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
.include $root/spice/naiadc.spice
.include $root/spice/decap.spice
.include $root/spice/stage1.spice
.include $root/spice/mdac1_select.spice
.include $root/spice/stage2.spice
.include $root/spice/stage_1p5.spice
.include $root/spice/flash3.spice
.include $root/spice/wires/stage1_wires.spice
.include $root/spice/wires/stage_wires.spice
* switched-capacitor nodes have no DC path, so a 1 Tohm shunt gives the operating point one
.option method=gear reltol=1e-3 rshunt=1e12 vntol=1e-5 abstol=1e-10
[supplies $vdd]
vinp inp_s 0 sin([fmt $vcm] [fmt $amplitude] [fmt $frequency] 0 0 [fmt $phase])
rinp inp_s vinp 50
vinn inn_s 0 sin([fmt $vcm] [fmt [expr {-$amplitude}]] [fmt $frequency] 0 0 [fmt $phase])
rinn inn_s vinn 50
[expr {$start eq "held" ? [record_start $state $vdd] : ""}]"
append deck [logic_source vrst rst_n [list 1e-9 1] $vdd]

# load clock: rising edges at 2 to 9 ns, data set half a nanosecond before each
set load_pulses {}
for {set slot 0} {$slot < 8} {incr slot} {
    lappend load_pulses [expr {(2 + $slot) * 1e-9}] 1 [expr {(2.4 + $slot) * 1e-9}] 0
}
append deck [logic_source vldclk ldclk $load_pulses $vdd]
append deck "blclk lclk 0 v=v(clk) + v(ldclk)\n"

set load_changes [dict create we {} a3 {} a2 {} a1 {} a0 {}]
for {set b 12} {$b >= 0} {incr b -1} { dict set load_changes w$b {} }
set slot 0
foreach d {-4 -3 -2 -1 1 2 3 4} {
    set t [expr {(1.5 + $slot) * 1e-9}]
    set index [expr {$d + 4}]
    set value [expr {$quarter($d) & 0x1fff}]
    dict lappend load_changes we $t 1
    foreach b {3 2 1 0} { dict lappend load_changes a$b $t [expr {($index >> $b) & 1}] }
    for {set b 12} {$b >= 0} {incr b -1} { dict lappend load_changes w$b $t [expr {($value >> $b) & 1}] }
    incr slot
}
dict lappend load_changes we [expr {(1.5 + $slot) * 1e-9}] 0
dict for {bit changes} $load_changes {
    append deck [logic_source vld_$bit ld_$bit $changes $vdd]
}

set comp {}
for {set i 26} {$i >= 0} {incr i -1} { lappend comp c$i }
set load_nodes {ld_we ld_a3 ld_a2 ld_a1 ld_a0}
for {set b 12} {$b >= 0} {incr b -1} { lappend load_nodes ld_w$b }
set digital_in {}
for {set i 0} {$i < 47} {incr i} { lappend digital_in d$i }
set digital_out {}
set analog_out {}
for {set i 0} {$i < 17} {incr i} { lappend digital_out q$i; lappend analog_out o$i }

append deck "xdut vinp vinn clk vdda 0 vrefp vrefn vcm fine0 fine1 0
+ [string repeat {0 } 32]
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19
+ c20 c21 c22 c23 c24 c25 c26 naiadc
* logic: comparator bits and clock in, code and fine out
abridge \[lclk rst_n $comp $load_nodes\] \[$digital_in\] tologic
.model tologic adc_bridge(in_low=[fmt [expr {$vdd / 2}]] in_high=[fmt [expr {$vdd / 2}]] rise_delay=50p fall_delay=50p)
alogic \[$digital_in\] \[$digital_out\] logic
.model logic d_cosim simulation=\"$library\"
aback \[$digital_out\] \[$analog_out\] fromlogic
.model fromlogic dac_bridge(out_low=0 out_high=$vdd t_rise=100p t_fall=100p)
rfine1 o13 fine1 100
rfine0 o14 fine0 100
cfine1 fine1 0 20f
cfine0 fine0 0 20f
.control
set num_threads=1
* keep trtol at 7, which the XSPICE devices would lower to 1 for the whole deck; at 14 the
* record with the extracted mdac1 stopped at tt with 'timestep too small'
[expr {$reference ? "" : "set xtrtol=7"}]
save v(inp_s) v(inn_s) v(clk) v(xdut.ph1e) v(xdut.r1p) v(xdut.r1n) v(xdut.r2p) v(xdut.r2n) i(vvdda) i(vvrefp) i(vvrefn) i(vvcm) [join [lmap n $analog_out {string cat v($n)}] { }]
tran 1n [fmt $stop] [expr {$start eq "held" ? "" : "uic"}]
"
set window_start [expr {$clk_rise + $first_counted * $period}]
set window_stop [expr {$window_start + $counted * $period}]
foreach src {vvdda vvrefp vvrefn vvcm} {
    append deck "meas tran i_$src avg i($src) from=[fmt $window_start] to=[fmt $window_stop]\n"
}
set cm_time [fmt [expr {$clk_rise + ($first_counted + 1) * $period - 1.5e-9}]]

# residues at the end of each amplification phase: stage 1 in the next ph2, stage 2 in the ph1 after it
append deck "let residue1 = v(xdut.r1p) - v(xdut.r1n)\nlet residue2 = v(xdut.r2p) - v(xdut.r2n)\n"
for {set k 0} {$k < $counted} {incr k} {
    set cycle [expr {$first_counted + $k + 1}]
    append deck "meas tran res1_$k find residue1 at=[fmt [expr {$clk_rise + $cycle * $period - 1.5e-9}]]\n"
    append deck "meas tran res2_$k find residue2 at=[fmt [expr {$clk_rise + $cycle * $period + 23.5e-9}]]\n"
}
append deck "meas tran r1p_first find v(xdut.r1p) at=$cm_time
meas tran r1n_first find v(xdut.r1n) at=$cm_time
wrdata $dir/converter.data v(inp_s) v(inn_s) v(clk) v(xdut.ph1e) [join [lmap n [lrange $analog_out 0 12] {string cat v($n)}] { }]
rusage
.endc
.end
"

set fh [open $dir/converter.sp w]
puts $fh $deck
close $fh
set log [try_ngspice $dir/converter.sp $dir/converter.log]
