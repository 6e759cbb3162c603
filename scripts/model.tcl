#!/usr/bin/env tclsh
# model bench: block characterisation at the corner, then the real-number model with the logic

set root [pwd]
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_CORNER} {
    if {![info exists env($name)]} { puts stderr "model: $name is not set"; exit 2 }
}
set dir $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set temp $env(SIGNOFF_TEMP)
# the model and the logic in Verilator, built here when a copy of the tree lacks them
set bench $root/build/model/bench
if {[catch {exec make -s model >& $dir/make_model.log} err] || ![file exists $bench]} {
    puts stderr "model: make model failed, see $dir/make_model.log"; exit 2
}

set vref [expr {$vdd / 2.0}]
set boltzmann 1.380649e-23

proc fmt {x} { return [format %.6g $x] }

proc read_file {path} {
    set fh [open $path]
    set text [read $fh]
    close $fh
    return $text
}

proc write_file {path text} {
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
}

# Every deck runs on one thread and must end cleanly. Its CPU comes from ngspice's own count.
set cpu(decks) 0.0

# With may_stop, a deck that stops on 'timestep too small' returns "" instead.
proc run_deck {name text {may_stop 0}} {
    global dir cpu
    set deck $dir/$name.sp
    set log $dir/$name.log
    write_file $deck $text
    set failed [catch {exec ngspice -b $deck >& $log} err]
    set result [read_file $log]
    if {[regexp -line {^Total analysis time \(seconds\) = (\S+)} $result -> seconds]} {
        set cpu(decks) [expr {$cpu(decks) + $seconds}]
    }
    if {$may_stop && [string match "*Timestep too small*" $result]} {
        return ""
    }
    if {$failed} {
        puts stderr "model: ngspice failed on $name.sp, see $log"; exit 1
    }
    if {[regexp -line {^(Error|ERROR).*$} $result line] || [string match "*simulation interrupted*" $result]
            || [string match "*Timestep too small*" $result]} {
        puts stderr "model: $name.sp: [expr {[info exists line] ? $line : {stopped}}]"; exit 1
    }
    if {![info exists seconds]} {
        puts stderr "model: $name.sp printed no analysis time"; exit 1
    }
    return $result
}

proc figure {log name deck} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $log -> value] || ![string is double -strict $value]} {
        puts stderr "model: $deck did not print $name"; exit 1
    }
    return $value
}

# a project deck under the corner's models and cells, on one thread
proc corner_deck {file title} {
    global env root
    set text [read_file $root/$file]
    set body [join [lrange [split $text \n] 1 end] \n]
    set body [string map [list {$ROOT} $root] $body]
    set body [string map [list ".control\n" ".control\nset num_threads=1\n"] $body]
    return "$title\n.include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n$body"
}

# the control block of a deck replaced by more circuit lines and another control block
proc with_control {deck circuit control} {
    set first [string first ".control" $deck]
    if {$first < 0} { puts stderr "model: a loop deck has no control block"; exit 1 }
    return "[string range $deck 0 [expr {$first - 1}]]$circuit.control\nset num_threads=1\n$control\nrusage\n.endc\n.end\n"
}

# ---------------------------------------------------------------- amplifiers
# Stage 1: the loop bench's own circuit (mdac1 at the stage-2 load) gives the OTA's open-loop
# gain at 1 kHz, .noise the output noise in the amplifying phase (an estimate, since ngspice
# has no periodic noise analysis), and a step of one DAC capacitor by Vref the settling time
# constant and the slew rate. In the back-end loop decks
# a step transient stopped at its first time point ('timestep too small' on vrefp), so stages
# 2 to 5 take the time constant from the loop's crossover and have no slew limit. Stages 3 to
# 5 share the scale-1 amplifier, characterised at the stage-4 load.

# Stage 1 steps half C3 from VREFN to VREFP on the P side and back on the N side (codes 0 to
# 1), a step of Vref at the output. The loop deck holds its floating nets through 1e12 H
# servos, with which the transient stopped at its first time point at ss_hot and ss_cold
# ('timestep too small' on vdda). The transient alone runs them at a lower inductance, which at
# 1e3 H still moves those nets by well under 1 nV in 20 ns.
set deck [corner_deck benches/mdac1_loop.sp "stage-1 amplifier: gain, noise, bandwidth and a step"]
set pattern {+ vdda vdda vdda vdda 0 0 0 0 0 vdda vdda vdda vdda vdda 0 0 0 0 0 vdda}
set stepped {+ vdda vdda vdda vdda stepp 0 0 0 0 vdda vdda vdda vdda stepn 0 0 0 0 0 vdda}
if {[string first $pattern $deck] < 0} { puts stderr "model: mdac1 DAC pins not found in mdac1_loop.sp"; exit 1 }
set deck [string map [list $pattern $stepped] $deck]
set servos [regexp -all -inline -line {^l\S+(?= \S+ \S+ 1e12$)} $deck]
if {[llength $servos] < 10} { puts stderr "model: only [llength $servos] servo inductors found in mdac1_loop.sp"; exit 1 }
set alters [join [lmap servo $servos {string cat "alter $servo = SERVO"}] \n]
set sources "vstepp stepp_s 0 dc 0 ac 1 pwl(0 0 1n 0 1.1n [fmt $vdd])\nrstepp stepp_s stepp 50\n"
append sources "vstepn stepn_s 0 dc [fmt $vdd] pwl(0 [fmt $vdd] 1n [fmt $vdd] 1.1n 0)\nrstepn stepn_s stepn 50\n"

# .noise first: after an AC sweep it aborted in this deck. The step's tail, from 10 % to 1 % of
# the way left to its value at 20 ns, gives the time constant, and its fastest edge the slew rate.
set deck [with_control $deck $sources "noise v(voutp,voutn) vstepp dec 10 1k 10g
print onoise_total
alter vprp acmag=0.5
alter vprn acmag=-0.5
ac lin 1 1k 1k
let gain_db = db((v(voutp) - v(voutn)) / (v(sumn) - v(sump)))
echo \"gain_db = \$&gain_db\"
alter vprp acmag=0
alter vprn acmag=0
$alters
tran 20p 20n
let vd = v(voutp) - v(voutn)
meas tran vstart find vd at=0.9n
meas tran vend find vd at=20n
let err = abs(vd - vend)
let size = abs(vend - vstart)
let level10 = 0.1 * size
let level1 = 0.01 * size
meas tran t10 when err=level10 fall=last
meas tran t1 when err=level1 fall=last
let rate = abs(deriv(vd))
meas tran slew max rate from=1n to=12n
let tau_ns = 1e9 * (t1 - t10) / ln(10)
let slew_v_per_ns = slew * 1e-9
let step_v = size
let kick = abs(v(sump) - v(sumn))
meas tran kick_v max kick from=1n to=3n
echo \"tau_ns = \$&tau_ns\"
echo \"slew_v_per_ns = \$&slew_v_per_ns\"
echo \"step_v = \$&step_v\"
"]
# The transient at 1e3 H ran at every corner; with the stage-1 bias fault it stopped there at
# tt and ran at 1e6 H, which in turn stopped at ss_cold. So 1e6 H is the second try.
foreach servo {1e3 1e6} {
    set log [run_deck amplifier1_$servo [string map [list SERVO $servo] $deck] 1]
    if {$log ne ""} break
    puts stderr "model: the stage-1 step stopped with the servos at $servo H"
}
if {$log eq ""} { puts stderr "model: the stage-1 step stopped at both servo values"; exit 1 }
set step_servo $servo
set gain_db(1) [figure $log gain_db amplifier1]
set output_noise(1) [figure $log onoise_total amplifier1]
set tau(1) [figure $log tau_ns amplifier1]
set slew(1) [figure $log slew_v_per_ns amplifier1]
set step_size(1) [figure $log step_v amplifier1]

# The step kicks the summing nodes through half of C3 whatever the amplifier does, so a
# summing node that never moved means the step sources missed the DAC. An amplifier that hardly
# moves (a starved bias) is measured as it is, and the model's settling follows its slew rate.
set kick(1) [figure $log kick_v amplifier1]
if {$kick(1) < 1e-3} {
    puts stderr "model: the summing nodes moved [fmt $kick(1)] V on a step of Vref"; exit 1
}

foreach {stage file outp outn} {2 benches/mdac2_loop.sp oap oan 3 benches/mdac3_loop.sp oap oan} {
    set deck [corner_deck $file "stage-$stage amplifier loop and noise"]
    set deck [string map [list "rusage time\n.endc" "noise v($outp,$outn) vprp dec 10 1k 10g\nprint onoise_total\nrusage time\n.endc"] $deck]
    set log [run_deck amplifier$stage $deck]
    set gain_db($stage) [figure $log gdc amplifier$stage]
    set output_noise($stage) [figure $log onoise_total amplifier$stage]
    set tau($stage) [expr {1e9 / (2 * 3.141592653589793 * [figure $log fdm amplifier$stage])}]
    set slew($stage) 1e6
}
foreach stage {4 5} {
    foreach name {gain_db output_noise tau slew} { set ${name}($stage) [set ${name}(3)] }
}

# ---------------------------------------------------------------- sampling front end
# Stage 1's bootstrap drivers with C1, the six DAC halves on their slaves and the eight
# threshold networks, clocked by the clock generator, track a -1 dBFS 9.3 MHz sine from 50 ohm
# sources for 260 ns. While ph1e is high the plates of C1 and of the k = 1 network lag the source
# by their time constant times its slope, and the network samples when its top plates are
# released, a little after ph1e falls. The deck starts from zero volts, because its operating
# point failed at ss_cold, and the fit leaves out the first 60 ns (at ss_cold leaving out 110 ns
# moved the time constant by 0.1 ps).

set frequency 9.3e6
set amplitude [expr {0.5 * $vref * pow(10, -1 / 20.0)}]
set vcm [expr {$vdd / 2.0}]
set deck "stage-1 sampling front end at 9.3 MHz
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
.option method=gear reltol=1e-4 rshunt=1e12
vvdda vdda_s 0 [fmt $vdd]
rvdda vdda_s vdda 0.5
vvrefp vrefp_s 0 [fmt [expr {0.75 * $vdd}]]
rvrefp vrefp_s vrefp 10
vvrefn vrefn_s 0 [fmt [expr {0.25 * $vdd}]]
rvrefn vrefn_s vrefn 10
vclk clk_s 0 pulse(0 [fmt $vdd] 10n 100p 100p 24.9n 50n)
rclk clk_s clk 50
xclock vdda 0 clk ph1 ph1b ph1e ph1d ph2 ph2b ph2e ph2d stb1 stb2 clock_gen
vinp inp 0 sin([fmt $vcm] [fmt $amplitude] [fmt $frequency])
rinp inp vinp 50
vinn inn 0 sin([fmt $vcm] [fmt [expr {-$amplitude}]] [fmt $frequency])
rinn inn vinn 50
"
foreach side {p n} {
    append deck "xboot$side vdda 0 ph1d vdda vin$side c1$side gs$side ws$side bootstrap_switch w=12u wslave=52u
xc1$side sum$side c1$side cap_cmim w=9.08u l=9.08u m=2
xrst$side sum$side ph1e vrefn 0 sg13_lv_nmos w=48u l=0.13u ng=8
"
    foreach half {2a 2b 3a 3b 4a 4b} {
        append deck "xsl$side$half c$half$side gs$side vin$side ws$side sg13_lv_nmos w=6u l=0.13u ng=2
xc$side$half sum$side c$half$side cap_cmim w=9.08u l=9.08u m=1
"
    }
}
foreach k {-7 -5 -3 -1 1 3 5 7} index {0 1 2 3 4 5 6 7} {
    append deck "xnet$index vdda 0 ph1e ph1d vinp vinn gsp gsn wsp wsn vrefp vrefn np$index nn$index comparator_input k=$k\n"
}
append deck ".control
set num_threads=1
save v(inp) v(inn) v(c1p) v(c1n) v(xnet4.pp) v(xnet4.np) v(ph1e) v(xnet4.pheb)
tran 20p 260n 0 0.2n uic
wrdata $dir/front_end.data v(inp) v(inn) v(c1p) v(c1n) v(xnet4.pp) v(xnet4.np) v(ph1e) v(xnet4.pheb)
rusage
.endc
.end
"
run_deck front_end $deck
if {[catch {exec python3 $root/scripts/front_end_fit.py $dir/front_end.data --vdd $vdd --skip 60e-9} result]} {
    puts stderr "model: front-end fit failed: $result"; exit 1
}
foreach name {sample_tau_ps sample_tau_slope_per_v sample_tau_curve_per_v2 comparator_skew_ps network_tau_ps network_delay_ps} {
    set front($name) [figure $result $name front_end_fit.py]
}
puts $result

# ---------------------------------------------------------------- comparator offset
# The offset bench without mismatch gives the corner's systematic offset through the network.
# The model draws each comparator's random part at 15 mV, the specification's limit for the
# offset sigma, which the comparator_offset bench holds the circuit to.

set log [run_deck comparator [corner_deck benches/comparator_offset.sp "comparator offset, no mismatch"]]
set comparator_offset [figure $log offset_mv comparator]

# ---------------------------------------------------------------- capacitors
# Unit sizes from the netlists, and the kit's MIM matching: cap_cmim scales each instance by
# 1 + N(0, 0.01) / sqrt(w l / um^2), the cap_carea_mm parameter of capacitors_mod_mismatch.lib.

set kit_file $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/capacitors_mod_mismatch.lib
if {![file exists $kit_file] || ![regexp {cap_carea_mm='agauss\(1,\s*([0-9.eE+-]+),} [read_file $kit_file] -> mim_sigma]} {
    puts stderr "model: no cap_cmim mismatch figure in $kit_file"; exit 1
}
set mim_sigma_pct_um [expr {100.0 * $mim_sigma}]

proc unit_side {text pattern source} {
    if {![regexp $pattern $text -> side]} { puts stderr "model: no unit capacitor in $source"; exit 1 }
    return $side
}
set unit(1) [unit_side [read_file $env(SIGNOFF_NETLIST)] {xc2pa sump c2pa cap_cmim w=([0-9.]+)u} "mdac1 of the netlist"]
set unit(2) [unit_side [read_file $root/spice/stage2.spice] {xc2pa sump c2pa cap_cmim w=([0-9.]+)u} spice/stage2.spice]
set top [read_file $root/spice/naiadc.spice]
foreach stage {3 4 5} {
    set unit($stage) [unit_side $top "xstage$stage \[^\\n\]*\\n\\+\[^\\n\]*unit=(\[0-9.\]+)u" spice/naiadc.spice]
}

# ---------------------------------------------------------------- noise
# Each stage's sampled kT/C (both sides, C1 and the DAC capacitors) and its amplifier's output
# noise over its gain, referred to the converter input through the gains before it.

set kelvin [expr {$temp + 273.15}]
set gain(1) 4
set gain(2) 4
foreach stage {3 4 5} { set gain($stage) 2 }
set backend 0.0
set ahead 1.0
foreach stage {1 2 3 4 5} {
    set units [expr {$stage <= 2 ? 8 : 4}]
    set sampled [expr {$units * 1.5e-15 * $unit($stage) * $unit($stage)}]
    set stage_noise [expr {sqrt(2 * $boltzmann * $kelvin / $sampled + pow($output_noise($stage) / $gain($stage), 2))}]
    set referred [expr {$stage_noise / $ahead}]
    if {$stage == 1} { set noise_s1 $referred } else { set backend [expr {$backend + $referred * $referred}] }
    set ahead [expr {$ahead * $gain($stage)}]
}
set noise_backend [expr {sqrt($backend)}]

# ---------------------------------------------------------------- parameter file

set lines [list "# naiadc model parameters, $env(SIGNOFF_CORNER), written by scripts/model.tcl" \
    "vdda [fmt $vdd]" "seed 1" "mim_sigma_pct_um [fmt $mim_sigma_pct_um]" \
    "comparator_offset_mv [fmt $comparator_offset]" "comparator_sigma_mv 15" \
    "noise_s1_uv [fmt [expr {1e6 * $noise_s1}]]" "noise_backend_uv [fmt [expr {1e6 * $noise_backend}]]"]
foreach name {sample_tau_ps sample_tau_slope_per_v sample_tau_curve_per_v2 comparator_skew_ps} {
    lappend lines "$name [fmt $front($name)]"
}
foreach stage {1 2 3 4 5} {
    lappend lines "s${stage}_unit_um [fmt $unit($stage)]" "s${stage}_ota_gain_db [fmt $gain_db($stage)]" \
        "s${stage}_tau_ns [fmt $tau($stage)]" "s${stage}_slew_v_per_ns [fmt $slew($stage)]" \
        "s${stage}_offset_mv 0" "s${stage}_offset_sigma_mv 2.33"
}
write_file $dir/params.txt "[join $lines \n]\n"
write_file $dir/params_known_error.txt "[join $lines \n]\ns1_dac_error_lsb 1\n"

# the converter bench takes only the parameters, for its agreement figure
if {[lindex $argv 0] eq "--parameters"} {
    puts "decks_cpu_s = [format %.0f $cpu(decks)]"
    exit 0
}

# ---------------------------------------------------------------- model runs
# A coherent -1 dBFS tone of 1905 cycles in 4096 samples (9.30 MHz) and a 1.02 Vref sine of
# 26215 cycles in 2^18 samples for the histogram, each after the power-up calibration through
# the sequencer; then the same with the ideal weights loaded instead, and with fine held at 0.

proc model_run {name params weights extra record} {
    global bench dir
    if {$record eq "tone"} {
        set settings {+samples=4096 +cycles=1905 +amplitude=0.891251}
    } else {
        set settings {+samples=262144 +cycles=26215 +amplitude=1.02}
    }
    if {[catch {exec $bench +params=$dir/$params +codes=$dir/$name.txt +weights_out=$dir/${name}_weights.txt \
            +weights=$weights {*}$extra {*}$settings >& $dir/$name.log} err]} {
        puts stderr "model: model run $name failed, see $dir/$name.log"; exit 1
    }
}

proc analyse {measure name} {
    global root dir
    set samples [expr {$measure eq "spectrum" ? 4096 : 262144}]
    if {[catch {exec python3 $root/scripts/adc_analysis.py $measure $dir/$name.txt --samples $samples} result]} {
        puts stderr "model: $measure of $name failed: $result"; exit 1
    }
    return $result
}

proc steps {name} {
    global root dir
    if {[catch {exec python3 $root/scripts/model_figures.py $dir/${name}_weights.txt} result]} {
        puts stderr "model: weights of $name: $result"; exit 1
    }
    return $result
}

set cases {
    ""         params.txt sequencer {}
    uncal_     params.txt ideal {}
    fine0_     params.txt sequencer +fine_off
}
foreach {prefix params weights extra} $cases {
    model_run ${prefix}tone $params $weights $extra tone
    model_run ${prefix}histogram $params $weights $extra histogram
    set result [analyse spectrum ${prefix}tone]
    set figures(${prefix}sndr_db) [figure $result sndr_db ${prefix}tone]
    set result [analyse histogram ${prefix}histogram]
    foreach name {dnl_max_lsb dnl_min_lsb} {
        set figures(${prefix}$name) [figure $result $name ${prefix}histogram]
    }
}
# after calibration: the sequencer's measured weights, and the same rounded to 1/4 LSB as stored
set result [steps tone]
set figures(step_error_after_lsb) [figure $result step_error_lsb weights]
set figures(step_error_after_stored_lsb) [figure $result stored_step_error_lsb weights]
set result [steps uncal_tone]
set figures(step_error_before_lsb) [figure $result step_error_lsb weights]

foreach {prefix weights} {known_uncal_ ideal known_ sequencer} {
    model_run ${prefix}histogram params_known_error.txt $weights {} histogram
    set result [analyse histogram ${prefix}histogram]
    foreach name {dnl_max_lsb dnl_min_lsb} {
        set figures(${prefix}$name) [figure $result $name ${prefix}histogram]
    }
    set result [steps ${prefix}histogram]
    set figures(${prefix}step_error_lsb) [figure $result step_error_lsb weights]
}

# worst DNL of the known-error case, calibrated and not
foreach prefix {known_uncal_ known_} {
    set figures(${prefix}dnl_worst_lsb) [expr {max($figures(${prefix}dnl_max_lsb), -$figures(${prefix}dnl_min_lsb))}]
}

foreach name [lsort [array names figures]] {
    puts "$name = [format %.4f $figures($name)]"
}
foreach stage {1 2 3} {
    puts "s${stage}_ota_gain_db = [format %.2f $gain_db($stage)]"
    puts "s${stage}_tau_ns = [format %.3f $tau($stage)]"
}
puts "s1_slew_v_per_ns = [format %.3f $slew(1)]"
puts "s1_step_servo_h = $step_servo"
puts "noise_s1_uv = [format %.1f [expr {1e6 * $noise_s1}]]"
puts "noise_backend_uv = [format %.1f [expr {1e6 * $noise_backend}]]"
puts "comparator_offset_mv = [format %.3f $comparator_offset]"
puts "decks_cpu_s = [format %.0f $cpu(decks)]"

# CPU of this script and every process it waited for (ngspice, the model, the analysis)
set stat [split [read_file /proc/[pid]/stat]]
set ticks [exec getconf CLK_TCK]
set total 0
foreach field {13 14 15 16} { incr total [lindex $stat $field] }
puts "cpu_s = [format %.0f [expr {double($total) / $ticks}]]"
