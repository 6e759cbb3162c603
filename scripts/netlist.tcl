#!/usr/bin/env tclsh
# Netlist every leaf schematic in xschem/ into build/xschem/CELL.spice.
# Each leaf goes through a one-instance wrapper, so that the .subckt line takes
# its port order and parameters from the leaf's symbol, as a parent would see it.

set root [file normalize [file dirname [info script]]/..]
set xdir $root/xschem
set out $root/build/xschem
file mkdir $out $out/wrap

if {![info exists ::env(PDK_ROOT)]} { puts stderr "PDK_ROOT is not set"; exit 1 }
set ::env(PDK) ihp-sg13g2
set rc $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

# xschem exits 1 without this folder
if {[info exists ::env(HOME)]} { file mkdir $::env(HOME)/.xschem }

set cells $argv
if {![llength $cells]} {
    foreach sym [lsort [glob -nocomplain $xdir/*.sym]] {
        lappend cells [file rootname [file tail $sym]]
    }
}

set failed 0
foreach cell $cells {
    if {![file exists $xdir/$cell.sch]} {
        puts stderr "$cell: no schematic"; incr failed; continue
    }
    set wrapper $out/wrap/${cell}_wrap.sch
    set fh [open $wrapper w]
    puts $fh "v {xschem version=3.4.8RC file_version=1.3}\nG {}\nK {}\nV {}\nS {}\nE {}"
    puts $fh "C {$xdir/$cell.sym} 0 0 0 0 {name=xwrap}"
    close $fh

    # xschem exits 10 after a hierarchical netlist even when it is complete,
    # so the netlist itself is judged below, and a stale one is removed first
    set log $out/wrap/$cell.log
    file delete -force $out/wrap/${cell}_wrap.spice
    catch {exec xschem -n -s -q -x --rcfile $rc --tcl {set undo_type memory} \
            -o $out/wrap $wrapper >& $log}
    if {![file exists $out/wrap/${cell}_wrap.spice]} {
        puts stderr "$cell: xschem wrote no netlist, see $log"; incr failed; continue
    }
    set fh [open $out/wrap/${cell}_wrap.spice]
    set text [read $fh]
    close $fh

    # the kit's symbols go missing silently without PDK set
    if {[string first "IS MISSING" $text] >= 0} {
        puts stderr "$cell: a symbol is missing in the netlist"; incr failed; continue
    }
    set start [string first ".subckt $cell " $text]
    if {$start < 0} { puts stderr "$cell: no .subckt in the netlist"; incr failed; continue }
    set text [string range $text $start end]
    set stop [string first "\n.ends" $text]
    set body [string range $text 0 [expr {$stop + 5}]]

    set fh [open $out/$cell.spice w]
    puts $fh "* $cell, netlisted from xschem/$cell.sch by scripts/netlist.tcl"
    puts $fh $body
    close $fh
}
exit [expr {$failed ? 1 : 0}]
