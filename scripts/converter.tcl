#!/usr/bin/env tclsh
# converter bench: stage-1 weights through the calibration port, then the whole converter
# on transistors with the logic in d_cosim, at the corner that signoff sets

set root [pwd]
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_CORNER} {
    if {![info exists env($name)]} { puts stderr "converter: $name is not set"; exit 2 }
}
set dir $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set library $root/build/cosim/naiadc_digital_cosim.so
if {![file exists $library]} {
    puts stderr "converter: $library is missing, run make first"; exit 2
}

# timing: clk rises at 10 ns + k T, ph1 follows clk high
set period 50e-9
set clk_rise 10e-9
set vref [expr {$vdd / 2.0}]
set lsb [expr {2.0 * $vref / 1024}]

proc fmt {x} { return [format %.6g $x] }

# Bench supplies and references: the supply through 0.5 ohm, references and VCM through 10 ohm,
# clock and inputs through 50 ohm with 100 ps edges.
proc supplies {vdd} {
    return "vvdda vdda_s 0 $vdd
rvdda vdda_s vdda 0.5
vvrefp vrefp_s 0 [fmt [expr {0.75 * $vdd}]]
rvrefp vrefp_s vrefp 10
vvrefn vrefn_s 0 [fmt [expr {0.25 * $vdd}]]
rvrefn vrefn_s vrefn 10
vvcm vcm_s 0 [fmt [expr {0.5 * $vdd}]]
rvcm vcm_s vcm 10
vclk clk_s 0 pulse(0 $vdd 10n 100p 100p 24.9n 50n)
rclk clk_s clk 50
"
}

# piecewise-linear logic source with 100 ps edges, from a list of {time level} changes
proc logic_source {name node changes vdd} {
    set level 0
    if {[llength $changes] && [lindex $changes 0] == 0} {
        set level [lindex $changes 1]
        set changes [lrange $changes 2 end]
    }
    set points "0 [expr {$level * $vdd}]"
    foreach {time value} $changes {
        if {$value == $level} continue
        lappend points [fmt $time] [expr {$level * $vdd}] [fmt [expr {$time + 100e-12}]] [expr {$value * $vdd}]
        set level $value
    }
    return "$name ${node}_s 0 pwl($points)\nr$name ${node}_s $node 50\n"
}

proc run_ngspice {deck log} {
    if {[catch {exec ngspice -b $deck >& $log} err]} {
        puts stderr "converter: ngspice failed on [file tail $deck], see $log"
        exit 1
    }
    set fh [open $log]
    set text [read $fh]
    close $fh
    if {[regexp -line {^(Error|ERROR).*$} $text line] || [string match "*simulation interrupted*" $text]} {
        puts stderr "converter: [file tail $deck]: $line"
        exit 1
    }
    return $text
}

# ---------------------------------------------------------------- starting state
# Both decks start at the operating point that the amplifiers keep with the clock low at
# t = 0. Their CMFB capacitors, summing nodes and bias lines have no DC path, and from zero
# volts they took seven to ten conversions to settle. A short deck holds the bias generator,
# the clock generator with its clock low and each stage's amplifier (OTA, boosters, CMFB)
# with the summing nodes at VREFN, the outputs at their common mode and the CMFB control where
# its switched capacitors leave it, through DC-only servos. Its voltages become .ic lines
# under the names that each deck gives the same nets.

proc amplifier_state {dir vdd} {
    global env
    set deck "amplifier operating point
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
.option method=gear reltol=1e-4 rshunt=1e12 noopiter
vvdda vdda 0 $vdd
vvrefp vrefp 0 [fmt [expr {0.75 * $vdd}]]
vvrefn vrefn 0 [fmt [expr {0.25 * $vdd}]]
vvcm vcm 0 [fmt [expr {0.5 * $vdd}]]
vclk clk 0 0
.subckt amplifier vdda vss voutp voutn ibias vcm vrefn phs phsb pha phab scale=1
xota vdda vss sumn sump voutp voutn ibias vcmfb gnp gnn gpp gpn xp xn yp yn vbn vbnc vbpc vbstn vbstp vcmfb_ref ota scale={scale}
xbnp vdda vss vbstn xp gnp ibias vbnc vbpc booster_n scale={scale}
xbnn vdda vss vbstn xn gnn ibias vbnc vbpc booster_n scale={scale}
xbpp vdda vss vbstp yp gpp vbn vbnc vbpc booster_p scale={scale}
xbpn vdda vss vbstp yn gpn vbn vbnc vbpc booster_p scale={scale}
xcmfb vdda vss voutp voutn vcm vcmfb_ref vcmfb phs phsb pha phab cmfb scale={scale}
lsump sump vrefn 1e12
lsumn sumn vrefn 1e12
bcm cm 0 v=(v(voutp) + v(voutn)) / 2
ldiff voutp cm 1e12
bservo servo 0 v=v(vcmfb_ref) + v(cm) - v(vcm)
lservo servo vcmfb 1e12
.ends amplifier
xclock vdda 0 clk ph1 ph1b ph1e ph1d ph2 ph2b ph2e ph2d stb1 stb2 clock_gen
xbias vdda 0 ib1 ib2 ib3 ib4 ib5 bias_gen
.control
op
print all
rusage
.endc
"
    # One deck a stage: with all five amplifiers on the one bias generator, the operating
    # point failed in gmin and source stepping at tt, while each stage alone converged.
    set amplifiers {
        "xa1 vdda 0 r1p r1n ib1 vcm vrefn ph1 ph1b ph2 ph2b amplifier scale=7"
        "xa2 vdda 0 r2p r2n ib2 vcm vrefn ph2 ph2b ph1 ph1b amplifier scale=3"
        "xa3 vdda 0 r3p r3n ib3 vcm vrefn ph1 ph1b ph2 ph2b amplifier scale=1"
        "xa4 vdda 0 r4p r4n ib4 vcm vrefn ph2 ph2b ph1 ph1b amplifier scale=1"
        "xa5 vdda 0 r5p r5n ib5 vcm vrefn ph1 ph1b ph2 ph2b amplifier scale=1"
    }
    global cpu
    set cpu(state) 0.0
    set state [dict create]
    foreach stage {1 2 3 4 5} amplifier $amplifiers {
        set file $dir/state$stage.sp
        set fh [open $file w]
        puts $fh "$deck$amplifier\n.end"
        close $fh
        set log [run_ngspice $file $dir/state$stage.log]
        set cpu(state) [expr {$cpu(state) + [cpu_seconds $log $file]}]

        # node voltages only: no branch currents or servo helpers; the clock and bias
        # generators from the first deck, each stage's amplifier and bias line from its own
        foreach {-> name value} [regexp -all -inline -line {^(\S+) = (\S+)$} $log] {
            if {[string first # $name] >= 0 || [regexp {^(clk|xa\d\.(cm|servo))$} $name]} continue
            if {$stage > 1 && ![regexp "^(xa$stage\\..*|ib$stage|r$stage\[pn\])\$" $name]} continue
            dict set state $name $value
        }
        if {![dict exists $state xa$stage.vcmfb]} {
            puts stderr "converter: the stage-$stage amplifier operating point was not printed, see $dir/state$stage.log"
            exit 1
        }
    }
    return $state
}

# The extracted mdac1 is flat, and a node inside one of its leaves takes the instance path
# joined by underscores (xota.tail becomes xota_tail).
proc mdac1_is_flat {} {
    global env
    set fh [open $env(SIGNOFF_NETLIST)]
    set text [read $fh]
    close $fh
    set first [string first ".subckt mdac1 " $text]
    set last [string first ".ends" $text $first]
    if {$first < 0 || $last < 0} {
        puts stderr "converter: no mdac1 in $env(SIGNOFF_NETLIST)"; exit 1
    }
    return [expr {![regexp -line {\sota\s+scale=} [string range $text $first $last]]}]
}

proc mdac1_node {net} {
    global flat
    if {$flat} { return [string map {. _} $net] }
    return $net
}

# a node inside a kit device (a MIM capacitor's plate node, a resistor's thermal node), which
# the flat netlist names after its own device numbers
proc mdac1_skip {net} {
    global flat
    return [expr {$flat && [llength [split $net .]] > 2}]
}

# The weight deck holds mdac1 alone as xmdac, with its held nets and outputs at the top.
proc weight_start {state} {
    set lines {}
    dict for {name value} $state {
        if {[regexp {^(r[2-5][pn]|ib[2-5]|xa[2-5]\..*)$} $name]} continue
        regsub {^xa1\.(sump|sumn|vcmfb|gnp|gpp)$} $name {\1} name
        if {[regexp {^xa1\.(.*)$} $name -> net]} {
            if {[mdac1_skip $net]} continue
            set name xmdac.[mdac1_node $net]
        }
        regsub {^r1([pn])$} $name {vout\1} name
        lappend lines ".ic v($name)=[fmt $value]"
    }
    return "[join $lines \n]\n"
}

# The record deck holds the same state while its own operating point is found. With every
# stage's amplifier, the clock and the bias held, the whole converter converged in under two
# minutes of gmin stepping at tt. The node behind each kit MIM capacitor's plate resistor on a
# summing node and on the supply decoupling is held with its plate (the extracted mdac1 names
# its capacitors by number, so its own are left to the operating point).
proc record_start {state vdd} {
    set lines {}
    dict for {name value} $state {
        if {[regexp {^(vdda|vrefp|vrefn|vcm)$} $name]} {
        } elseif {[regexp {^xa1\.(sump|sumn|vcmfb|gnp|gpp)$} $name -> net]} {
            set name xdut.xstage1.$net
        } elseif {[regexp {^xa1\.(.*)$} $name -> net]} {
            if {[mdac1_skip $net]} continue
            set name xdut.xstage1.xmdac.[mdac1_node $net]
        } elseif {[regexp {^xa([2-5])\.(.*)$} $name -> stage net]} {
            set name xdut.xstage$stage.$net
        } else {
            set name xdut.$name
        }
        lappend lines ".ic v($name)=[fmt $value]"
    }
    lappend lines ".ic v(xdut.xdecap.xcap.1)=[fmt $vdd]"
    set vrefn [dict get $state vrefn]
    global flat
    foreach stage [expr {$flat ? {2 3 4 5} : {1 2 3 4 5}}] {
        set plates {c1 c2a c2b}
        if {$stage <= 2} { lappend plates c3a c3b c4a c4b }
        set prefix [expr {$stage == 1 ? "xdut.xstage1.xmdac" : "xdut.xstage$stage"}]
        foreach side {p n} {
            foreach plate $plates {
                set cap x[string index $plate 0][string index $plate 1]$side[string range $plate 2 end]
                lappend lines ".ic v($prefix.$cap.1)=[fmt $vrefn]"
            }
        }
    }
    return "[join $lines \n]\n"
}

# an initial condition on a missing node is only a warning in ngspice
proc check_initial_conditions {log deck} {
    if {[regexp -line {IC on non-existent node.*$} $log line]} {
        puts stderr "converter: [file tail $deck]: $line"; exit 1
    }
}

# CPU of one deck, from ngspice's own count
proc cpu_seconds {log deck} {
    if {![regexp -line {^Total analysis time \(seconds\) = (\S+)} $log -> seconds]} {
        puts stderr "converter: [file tail $deck] printed no analysis time"; exit 1
    }
    return $seconds
}

proc thermometer {code width} {
    set bits {}
    set ones [expr {$code + $width / 2}]
    for {set i 0} {$i < $width} {incr i} { lappend bits [expr {$i < $ones ? 1 : 0}] }
    return $bits
}

# ---------------------------------------------------------------- stage-1 weights
# Each measurement takes one conversion and reads the residue at the end of its ph2. Every
# conversion starts afresh, since C1 samples VCM and the other capacitors their ph1 pattern.
# The ph1 bits change in mid ph2 and the ph2 bits in mid ph1, so neither changes while mdac1
# is using it. Two conversions from the starting state come first.

set measurements {}
lappend measurements [list 0 0 0 0]
for {set d 0} {$d < 4} {incr d} {
    lappend measurements [list $d $d [expr {$d + 1}] $d] [list $d $d $d [expr {$d + 1}]]
}
for {set d 0} {$d > -4} {incr d -1} {
    lappend measurements [list $d $d [expr {$d - 1}] $d] [list $d $d $d [expr {$d - 1}]]
}
lappend measurements [list 0 0 0 0]

set start_cycles 2
set changes [dict create]
set reads {}
set cycle $start_cycles
foreach m $measurements {
    lassign $m ph1_p ph1_n ph2_p ph2_n
    set t1 [expr {$clk_rise + ($cycle - 1) * $period + 38e-9}]
    set t2 [expr {$clk_rise + $cycle * $period + 12e-9}]
    foreach side {p n} ph1code [list $ph1_p [expr {-$ph1_n}]] ph2code [list $ph2_p [expr {-$ph2_n}]] {
        foreach bit [thermometer $ph1code 8] i {0 1 2 3 4 5 6 7} {
            dict lappend changes cal${side}1_$i $t1 $bit
        }
        foreach bit [thermometer $ph2code 8] i {0 1 2 3 4 5 6 7} {
            dict lappend changes cal${side}2_$i $t2 $bit
        }
    }
    lappend reads [expr {$clk_rise + ($cycle + 1) * $period - 1.5e-9}]
    incr cycle
}
set weights_stop [expr {$clk_rise + ($cycle + 1) * $period}]

set flat [mdac1_is_flat]
set state [amplifier_state $dir $vdd]
set start [weight_start $state]

set deck "stage-1 weights through the calibration port
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
.include $root/spice/decap.spice
.include $root/spice/mdac1_select.spice
.include $root/spice/wires/stage1_wires.spice
* switched-capacitor nodes have no DC path, so a 1 Tohm shunt gives the operating point one
.option method=gear reltol=1e-3 rshunt=1e12 vntol=1e-5 abstol=1e-10
[supplies $vdd]
[logic_source vcal cal_en {0 1} $vdd]
"
foreach side {p n} {
    foreach phase {1 2} {
        for {set i 0} {$i < 8} {incr i} {
            append deck [logic_source vcal${side}${phase}_$i cal${side}${phase}_$i [dict get $changes cal${side}${phase}_$i] $vdd]
        }
    }
}
set calports {}
foreach side {p n} {
    foreach phase {1 2} { for {set i 0} {$i < 8} {incr i} { lappend calports cal${side}${phase}_$i } }
}
append deck "xclock vdda 0 clk ph1 ph1b ph1e ph1d ph2 ph2b ph2e ph2d stb1 stb2 clock_gen
xbias vdda 0 ib1 ib2 ib3 ib4 ib5 bias_gen
xdecap vdda 0 decap
xselect vdda 0 ph1 ph2 ph1d cal_en
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ [lrange $calports 0 7] [lrange $calports 16 23] [lrange $calports 8 15] [lrange $calports 24 31]
+ cal_enb en enb tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp0b tp7b
+ tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn0b tn7b mdac1_select
xmdac vdda 0 ph1 ph1b ph1e ph1d ph2 ph2b vcm vcm cal_en cal_enb en enb
+ tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp0b tp7b tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn0b tn7b
+ vrefp vrefn vcm ib1 voutp voutn voutp voutn gsp gsn wsp wsn
+ sump sumn vcmfb gfp gfn gnp gnp gpp gpp mdac1
* stage-2 input as load: four 150 fF caps and six 31 fF networks per side, about 780 fF
xloadp voutp vrefn cap_cmim w=22.75u l=22.75u m=1
xloadn voutn vrefn cap_cmim w=22.75u l=22.75u m=1
xwout voutp voutn 0 mdac1_output_wires
$start* unused bias outputs see the amplifiers' diodes
"
foreach b {2 3 4 5} {
    append deck "xdiode$b ib$b ib$b vdda vdda sg13_lv_pmos w=2u l=1u\n"
}
# At ss_cold, with the 0.5 ohm supply feed, steps of up to 1 ns stopped this deck at 514 ns on
# vdda ('timestep too small'), and steps of at most 0.5 ns ran through.
append deck ".control
set num_threads=1
save v(voutp) v(voutn)
tran 1n [fmt $weights_stop] 0 0.5n
"
append deck "let residue = v(voutp) - v(voutn)\n"
set k 0
foreach t $reads {
    append deck "meas tran res$k find residue at=[fmt $t]\n"
    incr k
}
append deck "rusage\n.endc\n.end\n"

set fh [open $dir/weights.sp w]
puts $fh $deck
close $fh
set log [run_ngspice $dir/weights.sp $dir/weights.log]
check_initial_conditions $log $dir/weights.sp
set cpu(weights) [cpu_seconds $log $dir/weights.sp]

set residues {}
for {set k 0} {$k < [llength $reads]} {incr k} {
    if {![regexp -line "^res$k\\s*=\\s*(\\S+)" $log -> value]} {
        puts stderr "converter: residue $k not measured"; exit 1
    }
    lappend residues $value
}

# step between codes = -128 (dP + dN) / Vref, offset the mean of the first and last reading
set offset [expr {([lindex $residues 0] + [lindex $residues end]) / 2.0}]
set weight(0) 0.0
set index 1
for {set d 0} {$d < 4} {incr d} {
    set step [expr {-128.0 * ([lindex $residues $index] + [lindex $residues [expr {$index + 1}]] - 2 * $offset) / $vref}]
    set weight([expr {$d + 1}]) [expr {$weight($d) + $step}]
    incr index 2
}
for {set d 0} {$d > -4} {incr d -1} {
    set step [expr {-128.0 * ([lindex $residues $index] + [lindex $residues [expr {$index + 1}]] - 2 * $offset) / $vref}]
    set weight([expr {$d - 1}]) [expr {$weight($d) + $step}]
    incr index 2
}
set fh [open $dir/weights.txt w]
for {set d -4} {$d <= 4} {incr d} {
    set quarter($d) [expr {round(4 * $weight($d))}]
    puts $fh "$d [format %.3f $weight($d)] $quarter($d)"
    puts "weight_[expr {$d + 4}]_lsb = [format %.3f $weight($d)]"
}
close $fh
puts "stage1_offset_mv = [format %.3f [expr {1000 * $offset}]]"
puts "stage1_offset_drift_mv = [format %.3f [expr {1000 * ([lindex $residues end] - [lindex $residues 0])}]]"

# ---------------------------------------------------------------- whole converter
# The eight weights other than W(0), which resets to 0, are written on eight load-clock
# pulses that reach the logic's clock input in the 10 ns before the converter's first clock
# edge, so every counted conversion uses them. The record starts from the amplifiers' held
# state and is counted from the third conversion, when the stage-1 output common mode was
# within 7 mV of its final value at tt; the code of the sample taken in cycle k leaves the
# logic after the rising edge of cycle k + 5, and the run ends once the last one is read
# (scripts/record_deck.tcl).

# With the extracted mdac1 the held start stopped with "timestep too small, cause unrecorded"
# at ss_cold 1.8 ns into the run, just after the logic's reset, and at tt 212.8 ns into it.
# A record that stops is run again from zero volts, counted from the eighth conversion as the
# first landing did.

# an ngspice run that may stop: its log, or "" if it stopped or failed
proc try_ngspice {deck log} {
    catch {exec ngspice -b $deck >& $log}
    if {![file exists $log]} { return "" }
    set fh [open $log]
    set text [read $fh]
    close $fh
    if {[regexp -line {^(Error|ERROR).*$} $text] || [string match "*simulation interrupted*" $text]
            || [string match "*Timestep too small*" $text]} {
        return ""
    }
    return $text
}

# CONVERTER_SETTINGS=first_landing runs the record as the first landing did (from zero volts,
# trtol lowered to 1 by the XSPICE devices), for the comparison in doc/converter_settings.md
set reference [expr {[info exists env(CONVERTER_SETTINGS)] && $env(CONVERTER_SETTINGS) eq "first_landing"}]
set cpu(record) 0.0
set restarts 0
foreach start [expr {$reference ? {zero} : {held zero}}] {
    source $root/scripts/record_deck.tcl
    if {$log ne ""} break
    set fh [open $dir/converter.log]
    set failed [read $fh]
    close $fh
    if {[regexp -line {^Total analysis time \(seconds\) = (\S+)} $failed -> seconds]} {
        set cpu(record) [expr {$cpu(record) + $seconds}]
    }
    if {$start eq "zero"} {
        puts stderr "converter: the record stopped from both starts, see $dir/converter.log"; exit 1
    }
    file rename -force $dir/converter.log $dir/converter_held.log
    file rename -force $dir/converter.sp $dir/converter_held.sp
    set reason "no reason printed"
    regexp -line {Timestep too small.*$} $failed reason
    puts stderr "converter: the record from the held state stopped ($reason), so it runs from zero volts"
    incr restarts
}
check_initial_conditions $log $dir/converter.sp
set cpu(record) [expr {$cpu(record) + [cpu_seconds $log $dir/converter.sp]}]

# power delivered by the supply and the reference sources over the counted record
set levels [dict create vvdda $vdd vvrefp [expr {0.75 * $vdd}] vvrefn [expr {0.25 * $vdd}] vvcm [expr {0.5 * $vdd}]]
set power 0.0
dict for {src level} $levels {
    if {![regexp -line "^i_$src\\s*=\\s*(\\S+)" $log -> current]} {
        puts stderr "converter: current of $src not measured"; exit 1
    }
    set power [expr {$power - $level * $current}]
}
foreach side {p n} {
    if {![regexp -line "^r1${side}_first\\s*=\\s*(\\S+)" $log -> r1$side]} {
        puts stderr "converter: stage-1 output not measured"; exit 1
    }
}
set cm_first [expr {($r1p + $r1n) / 2.0}]

set fh [open $dir/residues.txt w]
puts $fh "# index stage1_mv stage2_mv, at the end of each amplification phase"
for {set k 0} {$k < $counted} {incr k} {
    foreach stage {1 2} {
        if {![regexp -line "^res${stage}_$k\\s*=\\s*(\\S+)" $log -> res($stage)]} {
            puts stderr "converter: stage-$stage residue $k not measured"; exit 1
        }
    }
    puts $fh [format "%d %.3f %.3f" $k [expr {1000 * $res(1)}] [expr {1000 * $res(2)}]]
}
close $fh

# record: input at each ph1e fall, code read 12 ns after the rising edge LATENCY cycles on
if {[catch {exec python3 $root/scripts/converter_record.py $dir/converter.data $dir/record.txt \
        --vdd $vdd --period $period --clk-rise $clk_rise --first $first_counted \
        --count $counted --latency $latency} err]} {
    puts stderr "converter: record extraction failed: $err"; exit 1
}
if {[catch {exec python3 $root/scripts/adc_analysis.py error $dir/record.txt --samples $counted} result]} {
    puts stderr "converter: analysis failed: $result"; exit 1
}
puts $result

# ---------------------------------------------------------------- model on the same record
# The model takes this corner's parameters from the model bench's characterisation, with noise
# and every mismatch draw off as on these transistors, and converts the same 16 samples with
# the weights loaded here.

file mkdir $dir/model
if {[catch {exec env SIGNOFF_DIR=$dir/model tclsh $root/scripts/model.tcl --parameters 2>@1} characterised]} {
    puts stderr "converter: model characterisation failed: $characterised"; exit 1
}
if {![regexp -line {^decks_cpu_s = (\S+)} $characterised -> cpu(model)]} {
    puts stderr "converter: model characterisation printed no CPU"; exit 1
}
set fh [open $dir/model/params.txt]
set parameters [read $fh]
close $fh
set quiet {}
foreach line [split [string trimright $parameters \n] \n] {
    if {[regexp {^(noise_\S+|mim_sigma_pct_um|comparator_sigma_mv|s\d_offset_sigma_mv) } $line -> name]} {
        set line "$name 0"
    }
    lappend quiet $line
}
set fh [open $dir/model/params_record.txt w]
puts $fh [join $quiet \n]
close $fh

if {[catch {exec python3 $root/scripts/adc_analysis.py fit $dir/record.txt --samples $counted} fit]
        || ![regexp -line {^amplitude_lsb = (\S+)} $fit -> amplitude_lsb]
        || ![regexp -line {^phase_deg = (\S+)} $fit -> phase_deg]} {
    puts stderr "converter: sine fit of the record failed: $fit"; exit 1
}
if {[catch {exec $root/build/model/bench +params=$dir/model/params_record.txt +codes=$dir/model/record.txt \
        +weights=file +weights_file=$dir/weights.txt +samples=$counted +cycles=1 \
        +amplitude=[format %.6f [expr {$amplitude_lsb / 512.0}]] +phase=$phase_deg >& $dir/model/record.log} err]} {
    puts stderr "converter: model run failed, see $dir/model/record.log"; exit 1
}
if {[catch {exec python3 $root/scripts/adc_analysis.py agreement $dir/record.txt --other $dir/model/record.txt \
        --samples $counted} agreement]} {
    puts stderr "converter: agreement failed: $agreement"; exit 1
}
puts $agreement
puts "power_mw = [format %.4f [expr {1000 * $power}]]"
puts "stage1_cm_error_mv = [format %.2f [expr {1000 * ($cm_first - $vcm)}]]"
puts "record_restarts = $restarts"
foreach deck {state weights record model} {
    puts "${deck}_cpu_s = [format %.0f $cpu($deck)]"
}
puts "converter_cpu_s = [format %.0f [expr {$cpu(state) + $cpu(weights) + $cpu(record) + $cpu(model)}]]"
