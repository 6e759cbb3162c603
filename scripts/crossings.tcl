#!/usr/bin/env tclsh
# Each block's shortest bench once at the corner crossings, outside CI

set root [pwd]
set out $root/build/crossings
set kit [expr {[info exists env(PDK_ROOT)] ? "$env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice" : ""}]
# two runs at a time at most, one where the machine is shared
set jobs [expr {[info exists env(CROSSINGS_JOBS)] && $env(CROSSINGS_JOBS) == 1 ? 1 : 2}]

# name, transistors, supply, temperature, passives (resistors, capacitors, bipolars)
set crossings {
    ss_cold_bcs    ss 1.14 -20 bcs
    ff_hot_low_wcs ff 1.14 85  wcs
    ff_hot_low_bcs ff 1.14 85  bcs
    tt_wcs         tt 1.2  27  wcs
    tt_bcs         tt 1.2  27  bcs
}

set benches {
    switch_ron        {bootstrap switch}
    switch_stress     {bootstrap switch}
    clock_gen_timing  {clock generator}
    bias_startup      {bias generator}
    comparator_offset {comparator}
    mdac1_loop        {mdac1}
    mdac2_loop        {stage-2 MDAC}
    mdac3_loop        {1.5-bit stage MDAC}
}

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# rows of the configuration and its locked limits
proc spec_rows {files} {
    set rows {}
    foreach file $files {
        foreach part [split [string map [list "\n\[\[" "\x01"] "\n[slurp $file]"] "\x01"] {
            if {![string match "spec\]\]*" $part]} continue
            set row [dict create min {} max {} unit {} corners {} samples 0]
            foreach line [lrange [split $part \n] 1 end] {
                if {[regexp {^(\w+)\s*=\s*(.*?)\s*$} $line -> key value]} {
                    dict set row $key [string trim [string trim $value] {"}]
                }
            }
            lappend rows $row
        }
    }
    return $rows
}

# leaf cells as the configuration lists them, with their own schematic where it names one
proc cell_files {config} {
    set text [slurp $config]
    regexp {\n\[library\]\n(.*?)\n\n} $text -> library
    regexp {cells\s*=\s*\[([^\]]*)\]} $library -> names
    regexp {schematic\s*=\s*"([^"]*)"} $library -> pattern
    set own {}
    foreach {-> name file} [regexp -all -inline {\[\[cell\]\]\s*name\s*=\s*"([^"]*)"\s*schematic\s*=\s*"([^"]*)"} $text] {
        dict set own $name $file
    }
    set files {}
    foreach name [regexp -all -inline {[\w]+} $names] {
        if {[dict exists $own $name]} {
            lappend files [dict get $own $name]
        } else {
            lappend files [string map [list \{cell\} $name] $pattern]
        }
    }
    return $files
}

# The header follows the one that signoff writes for a corner: the kit's sections for
# transistors, passives and diodes, the temperature, vdd and the digital supply vddd.
proc header {process vdd temp passives} {
    global kit
    set lines {}
    foreach {file section} [list MOSlv mos_$process MOShv mos_$process RES res_$passives \
            CAP cap_$passives HBT hbt_$passives DIO dio_$process] {
        lappend lines ".lib $kit/models/corner$file.lib $section"
    }
    lappend lines ".include $kit/models/sg13g2_bondpad.lib" ".option seed=1" ".temp $temp" \
        ".param vdd=$vdd" ".param vddd=$vdd" ".include cells.spice"
    return [join $lines \n]
}

proc prepare {bench crossing process vdd temp passives cells} {
    global root out state
    set dir $out/$bench/$crossing
    file delete -force $dir
    file mkdir $dir
    spit $dir/cells.spice $cells
    spit $dir/state $state
    set deck [string map [list {$ROOT} $root] [slurp $root/benches/$bench.sp]]
    set title [lindex [split $deck \n] 0]
    set body [join [lrange [split $deck \n] 1 end] \n]
    spit $dir/run.sp "$title\n[header $process $vdd $temp $passives]\n$body"
    return $dir
}

# job pool, at most $jobs ngspice runs at a time
set queue {}
set running 0

proc launch {} {
    global queue running jobs
    while {$running < $jobs && [llength $queue]} {
        set dir [lindex $queue 0]
        set queue [lrange $queue 1 end]
        set run "/usr/bin/time -f '%U %S' -o cpu_seconds ngspice -b run.sp > run.log 2>&1; echo \$? > exit_code"
        set channel [open |[list sh -c "cd '$dir' && $run"] r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list finished $channel $dir]
        incr running
        puts "[clock format [clock seconds] -format %T] start [file tail [file dirname $dir]] [file tail $dir]"
    }
    if {$running == 0} { set ::done 1 }
}

proc finished {channel dir} {
    global running
    read $channel
    if {![eof $channel]} return
    catch {close $channel}
    incr running -1
    puts "[clock format [clock seconds] -format %T] done  [file tail [file dirname $dir]] [file tail $dir]"
    launch
}

# figures printed as 'name = number', the last one of each name, and why a run stopped
proc results {dir} {
    set figures [dict create]
    set stop ""
    if {![file exists $dir/exit_code]} { return [list $figures "did not finish" ""] }
    set text [slurp $dir/run.log]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)\s*$} $line -> name value]} {
            dict set figures [string tolower $name] $value
        }
        if {$stop eq "" && [regexp -nocase {timestep too small|simulation\(s\) aborted|^\s*fatal|no such command|unable to open} $line]} {
            set stop [string trim $line]
        }
    }
    set code [string trim [slurp $dir/exit_code]]
    if {$stop eq "" && $code != 0} { set stop "ngspice exit code $code" }
    set cpu ""
    if {[file exists $dir/cpu_seconds] && [regexp -line {^([0-9.]+) ([0-9.]+)$} [slurp $dir/cpu_seconds] -> user system]} {
        set cpu [format %.0f [expr {$user + $system}]]
    }
    return [list $figures $stop $cpu]
}

proc verdict {value row} {
    if {$value eq ""} { return "no value" }
    set low [dict get $row min]
    set high [dict get $row max]
    if {($low ne "" && $value < $low) || ($high ne "" && $value > $high)} { return miss }
    return pass
}

# leaf netlists, start-up file and the worktree's state: its commit, and a checksum of the
# sources when they differ from it
set config signoff/naiadc.toml
if {$argv ne "table"} {
    if {$kit eq ""} { puts stderr "crossings: PDK_ROOT is not set"; exit 2 }
    set cells ""
    foreach file [cell_files $config] {
        append cells [slurp $root/$file] \n
    }
    file mkdir $out/spice
    set init [list "set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set numdgt=10"]
    foreach library [lsort [glob $kit/osdi/*.osdi]] {
        lappend init "osdi $library"
    }
    spit $out/spice/.spiceinit "[join $init \n]\n"
    set env(SPICE_USERINIT_DIR) $out/spice

    set state [exec git -C $root rev-parse --short HEAD]
    if {[exec git -C $root status --porcelain -- xschem spice benches signoff scripts] ne ""} {
        set sum [lindex [exec sh -c "cd '$root' && cat xschem/* spice/*.spice spice/wires/* benches/* | md5sum"] 0]
        append state " with uncommitted changes (sources md5 [string range $sum 0 7])"
    }
}

# Bench and crossing names run those alone, and 'table' only tabulates the runs that are
# there. The table always lists every crossing of the benches that it covers.
set only {}
set chosen {}
foreach word $argv {
    if {[lsearch -exact $crossings $word] >= 0} { lappend chosen $word } elseif {$word ne "table"} { lappend only $word }
}
foreach {bench block} $benches {
    if {$argv eq "table" || [llength $only] && $bench ni $only} continue
    foreach {crossing process vdd temp passives} $crossings {
        if {[llength $chosen] && $crossing ni $chosen} continue
        lappend queue [prepare $bench $crossing $process $vdd $temp $passives $cells]
    }
}
launch
if {$running} { vwait done }

# the table, every row of each bench against its limit
set rows [spec_rows [list $root/signoff/naiadc.limits.toml $root/$config]]
set names {}
set short {}
foreach {crossing process vdd temp passives} $crossings {
    lappend names "$crossing ($process, $vdd V, $temp C, $passives)"
    lappend short $crossing
}
set table "| Block | Bench | Figure | Limit | [join $names { | }] |\n"
append table "|[string repeat ---| [expr {4 + [llength $names]}]]\n"
set cpu_table "| Bench | [join $short { | }] |\n"
append cpu_table "|[string repeat ---| [expr {1 + [llength $names]}]]\n"
set states {}
set stops ""
foreach {bench block} $benches {
    if {[llength $only] && $bench ni $only} continue
    set cpu_cells {}
    foreach {crossing process vdd temp passives} $crossings {
        lassign [results $out/$bench/$crossing] figures($crossing) stop($crossing) cpu
        lappend cpu_cells [expr {$cpu eq "" ? "none" : $cpu}]
        if {[file exists $out/$bench/$crossing/state]} {
            dict set states [slurp $out/$bench/$crossing/state] 1
        }
        if {$stop($crossing) ne ""} {
            append stops "- $bench at $crossing: $stop($crossing)\n"
        }
    }
    append cpu_table "| $bench | [join $cpu_cells { | }] |\n"
    foreach row $rows {
        if {![regexp "^$bench\\.(\\w+)$" [dict get $row figure] -> figure]} continue
        set limit [string trim "[expr {[dict get $row min] ne "" ? "min [dict get $row min]" : ""}] [expr {[dict get $row max] ne "" ? "max [dict get $row max]" : ""}]"]
        set judged [expr {[dict get $row samples] == 0 && [dict get $row corners] eq ""}]
        set line "| $block | $bench | $figure | $limit [dict get $row unit] |"
        foreach {crossing process vdd temp passives} $crossings {
            set value ""
            if {[dict exists $figures($crossing) $figure]} { set value [dict get $figures($crossing) $figure] }
            if {$stop($crossing) ne ""} {
                set cell "stopped"
            } elseif {!$judged} {
                set cell "[expr {$value eq "" ? "none" : [format %.4g $value]}] (not judged)"
            } else {
                set cell "[expr {$value eq "" ? "none" : [format %.4g $value]}] [verdict $value $row]"
            }
            append line " $cell |"
        }
        append table "$line\n"
    }
}
set when [clock format [clock seconds] -format "%Y-%m-%d %H:%M" -gmt 1]
set header "Runs in build/crossings/BENCH/CROSSING of [join [dict keys $states] { and }], table made $when.\n\n"
if {$stops ne ""} { set stops "\nStopped runs:\n\n$stops" }
spit $out/table.md "$header$table$stops\nCPU of each run in seconds (user and system time of the ngspice process):\n\n$cpu_table"
catch {puts [slurp $out/table.md]}
