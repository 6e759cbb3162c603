# mdac1 layout: switches, DAC halves and the capacitor array around the amplifier cells

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build gds]
file mkdir $out

# the amplifier leaves: draw_ota, draw_booster_n, draw_booster_p and draw_cmfb
source [file join $root layout mdac1_amplifiers.tcl]

drc off
snap internal
tech unlock *

# geometry helpers, in microns on the 5 nm grid

proc q {v} {
    return [expr {round($v * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    paint $layer
}

proc pad {layer x y {half 0.145}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc hwire {layer x1 x2 y {half 0.145}} {
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {half 0.145}} {
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc tag {text layer x y} {
    box [q $x]um [q $y]um [q $x]um [q $y]um
    label $text c $layer
}

# a tap strip 0.6 um high, its contacts and metal1 held back from the ends
proc strip {kind x1 y x2} {
    rect $kind $x1 $y $x2 [expr {$y + 0.6}]
    rect ${kind}c [expr {$x1 + 0.12}] [expr {$y + 0.12}] [expr {$x2 - 0.12}] [expr {$y + 0.48}]
}

# moves an instance so that its bounding box starts at x, y
proc place_at {inst x y} {
    select cell $inst
    lassign [box values] x1 y1
    move [q [expr {$x - $x1}]]um [q [expr {$y - $y1}]]um
    select clear
}

# a ptap guard ring 0.6 um wide around a box, contacts and metal1 all the way round
proc guard_ring {x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 0.6}] $x1 [expr {$y2 - 0.6}] $x2 $y2 \
                            $x1 $y1 [expr {$x1 + 0.6}] $y2 [expr {$x2 - 0.6}] $y1 $x2 $y2] {
        rect ptap $a $b $c $d
    }
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 0.6}] $x1 [expr {$y2 - 0.6}] $x2 $y2 \
                            $x1 $y1 [expr {$x1 + 0.6}] $y2 [expr {$x2 - 0.6}] $y1 $x2 $y2] {
        rect ptapc [expr {$a + 0.12}] [expr {$b + 0.12}] [expr {$c - 0.12}] [expr {$d - 0.12}]
    }
}

proc new_cell {name} {
    load $name
    select top cell
    erase *
    box 0 0 0 0
}

# Transistors come from the kit's generator, gate contact towards the gate channel and all
# fingers joined. Returns the S/D column x positions, their y span, the gate bar and the
# device's right edge.
proc mos {kind inst x y w nf} {
    set finger [expr {$w / $nf}]
    box 0 0 0 0
    if {$kind eq "n"} {
        magic::gencell sg13g2::sg13_lv_nmos $inst w $finger l 0.13 nf $nf \
            topc 1 botc 0 conn_gates 1 guard 0 viasrc 0 viadrn 0 viagate 0
        set first [expr {$x + 0.15}]
        set span [list [expr {$y + 0.25}] [expr {$y + $finger + 0.11}]]
        set bar [expr {$y + $finger + 0.40}]
        set right [expr {$x + 0.51 * $nf + 0.30}]
    } else {
        magic::gencell sg13g2::sg13_lv_pmos $inst w $finger l 0.13 nf $nf \
            topc 0 botc 1 conn_gates 1 guard 0 viasrc 0 viadrn 0 viagate 0
        set first [expr {$x + 0.46}]
        set span [list [expr {$y + 0.44}] [expr {$y + $finger + 0.30}]]
        set bar [expr {$y + 0.15}]
        set right [expr {$x + 0.51 * $nf + 0.92}]
    }
    place_at $inst $x $y
    set columns {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend columns [expr {$first + 0.51 * $k}]
    }
    return [dict create columns $columns span $span bar $bar \
                centre [expr {($x + $right) / 2.0}] right $right]
}

# Leaf cells share one plan. NMOS sit on a ptap strip at the bottom with their source and
# drain tracks below them, PMOS hang from an ntap strip at the top with theirs above, and
# the gate tracks run between the rows: metal1 stubs go up and down, metal2 tracks run
# across, and a metal3 column at the right joins the channels of a net and is its port.
# A row is a list of segments {body items}; an item is {inst w nf d g s} or {tie net}.
# A PMOS segment is an nwell tied to its body; an NMOS segment whose body is not vss is an
# isolated pwell over nBuLay, ringed by vdda nwell.

set pitch 0.55
set column_pitch 0.7

proc unique {list} {
    set seen {}
    foreach item $list {if {$item ni $seen} {lappend seen $item}}
    return $seen
}

proc row_height {row side} {
    set tallest 0
    foreach segment $row {
        foreach item [lindex $segment 1] {
            if {[lindex $item 0] eq "tie"} continue
            lassign $item inst w nf
            set tallest [expr {max($tallest, $w / $nf)}]
        }
    }
    return [expr {$tallest + ($side eq "n" ? 0.55 : 0.68)}]
}

proc build_leaf {name nrow prow ports {inner {}}} {
    global pitch column_pitch
    new_cell $name

    # channels and the nets on them
    set c {}; set bn {}; set bp {}; set a {}
    foreach {side row} [list n $nrow p $prow] {
        set rail [expr {$side eq "n" ? "vss" : "vdda"}]
        foreach segment $row {
            lassign $segment body items
            foreach item $items {
                if {[lindex $item 0] eq "tie"} {
                    if {$side eq "n"} {lappend c [lindex $item 1]} else {lappend a [lindex $item 1]}
                    continue
                }
                lassign $item inst w nf d g s
                foreach net [list $d $s] {
                    if {$body eq $rail && $net eq $rail} continue
                    if {$side eq "n"} {lappend c $net} else {lappend a $net}
                }
                if {$side eq "n"} {lappend bn $g} else {lappend bp $g}
            }
        }
    }
    set c [unique $c]; set bn [unique $bn]; set bp [unique $bp]; set a [unique $a]

    # heights, bottom up
    set strip_bottom 0.3
    set y 1.1
    foreach net $c {dict set track c $net $y; set y [expr {$y + $pitch}]}
    set nrow_y [expr {$y - $pitch + 0.3}]
    set y [expr {$nrow_y + [row_height $nrow n] + 0.45}]
    foreach net $bn {dict set track bn $net $y; set y [expr {$y + $pitch}]}
    foreach net $bp {dict set track bp $net $y; set y [expr {$y + $pitch}]}
    set prow_y [expr {$y - $pitch + 0.45}]
    set y [expr {$prow_y + [row_height $prow p] + 0.35}]
    foreach net $a {dict set track a $net $y; set y [expr {$y + $pitch}]}
    set strip_top [expr {$y - $pitch + 0.95}]

    # rows
    set stubs {}
    set wells {}
    foreach {side row base} [list n $nrow $nrow_y p $prow $prow_y] {
        set rail [expr {$side eq "n" ? "vss" : "vdda"}]
        set x 0.6
        set first 1
        foreach segment $row {
            lassign $segment body items
            set isolated [expr {$side eq "n" && $body ne "vss"}]
            if {!$first} {set x [expr {$x + ($side eq "p" ? 1.6 : 0.0)}]}
            if {$isolated} {set x [expr {$x + 1.6}]}
            set left $x
            foreach item $items {
                if {[lindex $item 0] eq "tie"} {
                    lappend stubs [list tie $side [expr {$x + 0.4}] [lindex $item 1]]
                    set x [expr {$x + 1.4}]
                    continue
                }
                lassign $item inst w nf d g s
                set dev [mos $side $inst $x $base $w $nf]
                set k 0
                foreach column [dict get $dev columns] {
                    set net [expr {$k % 2 ? $s : $d}]
                    if {$body eq $rail && $net eq $rail} {
                        lappend stubs [list strip $side $column [dict get $dev span]]
                    } else {
                        lappend stubs [list sd $side $column [dict get $dev span] $net]
                    }
                    incr k
                }
                lappend stubs [list gate $side [dict get $dev centre] [dict get $dev bar] $g]
                set x [expr {[dict get $dev right] + 0.6}]
            }
            set right [expr {$x - 0.6}]
            lappend wells [list $side $body $left $right $isolated]
            if {$isolated} {set x [expr {$x + 1.6}]}
            set first 0
        }
        set end($side) $x
    }

    # metal3 columns: ports first, then nets that join channels
    set joined {}
    foreach net [concat $c $bn $bp $a] {
        set count [expr {($net in $c) + ($net in $bn) + ($net in $bp) + ($net in $a)}]
        if {$count > 1 && $net ni $ports && $net ni $inner && $net ni $joined} {lappend joined $net}
    }
    set x [expr {max($end(n), $end(p)) + 0.6}]
    foreach net [concat $ports $inner $joined] {
        dict set column_x $net $x
        set x [expr {$x + $column_pitch}]
    }
    set width [expr {$x + 0.3}]

    # stubs and vias
    foreach stub $stubs {
        lassign $stub kind side xs
        switch $kind {
            sd {
                lassign [lindex $stub 3] low high
                set net [lindex $stub 4]
                set ty [dict get $track [expr {$side eq "n" ? "c" : "a"}] $net]
                if {$side eq "n"} {vwire metal1 $xs [expr {$ty - 0.145}] $low 0.13} else {vwire metal1 $xs $high [expr {$ty + 0.145}] 0.13}
                pad via1 $xs $ty
            }
            strip {
                lassign [lindex $stub 3] low high
                if {$side eq "n"} {vwire metal1 $xs $strip_bottom $low 0.13} else {vwire metal1 $xs $high $strip_top 0.13}
            }
            gate {
                lassign [lrange $stub 3 4] bar net
                set ty [dict get $track [expr {$side eq "n" ? "bn" : "bp"}] $net]
                vwire metal1 $xs $bar $ty 0.13
                pad via1 $xs $ty
            }
            tie {
                set net [lindex $stub 3]
                if {$side eq "n"} {
                    set ty [dict get $track c $net]
                    vwire metal1 $xs $strip_bottom $ty 0.13
                } else {
                    set ty [dict get $track a $net]
                    vwire metal1 $xs $ty $strip_top 0.13
                }
                pad via1 $xs $ty
            }
        }
    }

    # metal2 tracks, from their first stub to their column
    foreach {channel nets} [list c $c bn $bn bp $bp a $a] {
        foreach net $nets {
            set ty [dict get $track $channel $net]
            set xs {}
            foreach stub $stubs {
                lassign $stub kind side sx
                if {$kind eq "strip"} continue
                set stub_net [lindex $stub end]
                set stub_channel [expr {$kind eq "gate" ? ($side eq "n" ? "bn" : "bp") : ($side eq "n" ? "c" : "a")}]
                if {$stub_net eq $net && $stub_channel eq $channel} {lappend xs $sx}
            }
            if {[dict exists $column_x $net]} {
                lappend xs [dict get $column_x $net]
                pad via2 [dict get $column_x $net] $ty
            }
            set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.145}]
            set x2 [expr {max([tcl::mathfunc::max {*}$xs] + 0.145, $x1 + 0.6)}]
            hwire metal2 $x1 $x2 $ty
        }
    }

    # columns
    dict for {net x} $column_x {
        set ys {}
        foreach channel {c bn bp a} {
            if {[dict exists $track $channel $net]} {lappend ys [dict get $track $channel $net]}
        }
        if {$net in $ports || $net in $inner} {
            lappend ys 0.3 [expr {$strip_top - 0.3}]
        }
        if {$net in $ports} {
            tag $net metal3 $x [expr {$strip_top / 2.0}]
        }
        vwire metal3 $x [expr {[tcl::mathfunc::min {*}$ys] - 0.145}] [expr {[tcl::mathfunc::max {*}$ys] + 0.145}]
    }

    # wells and strips
    set strip_y [expr {$strip_top - 0.3}]
    foreach well $wells {
        lassign $well side body left right isolated
        if {$side eq "p"} {
            rect nwell [expr {$left - 0.31}] [expr {$prow_y}] [expr {$right + 0.31}] [expr {$strip_top + 0.31}]
            strip ntap $left [expr {$strip_top - 0.6}] $right
            if {$body eq "vdda" && [dict exists $column_x vdda]} {
                hwire metal2 [expr {$right - 0.3}] [dict get $column_x vdda] $strip_y
                pad via1 [expr {$right - 0.3}] $strip_y
                pad via2 [dict get $column_x vdda] $strip_y
            }
        } elseif {$isolated} {
            set top [expr {$nrow_y + [row_height $nrow n] + 0.2}]
            rect dnwell [expr {$left - 1.3}] -1.3 [expr {$right + 1.3}] [expr {$top + 1.3}]
            rect nwell [expr {$left - 1.6}] -1.6 [expr {$left - 0.6}] [expr {$top + 1.6}]
            rect nwell [expr {$right + 0.6}] -1.6 [expr {$right + 1.6}] [expr {$top + 1.6}]
            rect nwell [expr {$left - 1.6}] -1.6 [expr {$right + 1.6}] -0.6
            rect nwell [expr {$left - 1.6}] [expr {$top + 0.6}] [expr {$right + 1.6}] [expr {$top + 1.6}]
            rect ntap [expr {$left - 1.35}] -1.35 [expr {$left - 0.85}] [expr {$top + 1.35}]
            rect ntapc [expr {$left - 1.25}] -1.25 [expr {$left - 0.95}] [expr {$top + 1.25}]
            hwire metal2 [expr {$left - 1.1}] [dict get $column_x vdda] -1.1
            pad via1 [expr {$left - 1.1}] -1.1
            pad via2 [dict get $column_x vdda] -1.1
            vwire metal3 [dict get $column_x vdda] -1.245 $strip_y
            strip ptap $left 0 $right
        }
    }
    set vss_left 0
    foreach well $wells {
        lassign $well side body left right isolated
        if {$isolated} {set vss_left [expr {$right + 2.4}]}
    }
    strip ptap $vss_left 0 $width
    if {[dict exists $column_x vss]} {
        set x [dict get $column_x vss]
        pad via1 $x 0.3
        pad via2 $x 0.3
        rect metal2 [expr {$x - 0.145}] 0 [expr {$x + 0.145}] 0.6
    }
    return [dict create width $width top $strip_top column $column_x]
}

# DAC halves: a NAND and a NOR steer the reference switches (wp=4u wn=2u in every use)

proc draw_dac_half {} {
    build_leaf dac_half {
        {vss {
            {xmna 1 1 gp en stack}
            {xmnb 1 1 stack t vss}
            {xmnc 0.5 1 gn enb vss}
            {xmnd 0.5 1 gn t vss}
            {xmsn 2 2 out gn vrefn}
        }}
    } {
        {vdda {
            {xmpa 1 1 gp en vdda}
            {xmpb 1 1 gp t vdda}
            {xmpc 2 1 series enb vdda}
            {xmpd 2 1 gn t series}
            {xmsp 4 2 out gp vrefp}
        }}
    } {vdda vss en enb t vrefp vrefn out}
}

proc draw_dac_half_wide {} {
    build_leaf dac_half_wide {
        {vss {
            {xmn1 1 1 gtop en s1}
            {xmn2 1 1 s1 thigh vss}
            {xmn3 1.5 1 gpos en s2}
            {xmn4 1.5 1 s2 tmid s3}
            {xmn5 1.5 1 s3 thighb vss}
            {xmn6 0.5 1 gneg enb vss}
            {xmn7 0.5 1 gneg tlowb vss}
            {xmn8 0.5 1 gneg tmid vss}
            {xmn9 0.5 1 gbot enb vss}
            {xmn10 0.5 1 gbot tlow vss}
            {xmsneg 2 2 out gneg vrefn}
            {xmsbot 2 2 out gbot vss}
        }}
    } {
        {vdda {
            {xmp1 1 1 gtop en vdda}
            {xmp2 1 1 gtop thigh vdda}
            {xmp3 1 1 gpos en vdda}
            {xmp4 1 1 gpos tmid vdda}
            {xmp5 1 1 gpos thighb vdda}
            {xmp6 3 1 s4 enb vdda}
            {xmp7 3 1 s5 tlowb s4}
            {xmp8 3 1 gneg tmid s5}
            {xmp9 2 1 s6 enb vdda}
            {xmp10 2 1 gbot tlow s6}
            {xmstop 4 2 out gtop vdda}
            {xmspos 4 2 out gpos vrefp}
        }}
    } {vdda vss en enb tlow tlowb tmid thigh thighb vrefp vrefn out}
}

# A MIM capacitor drawn as the kit's generator draws one: the bottom plate on metal5 0.6 um
# beyond the MIM, the top plate on TopMetal1 over the Vmim field. x, y is the plate's corner.
proc mim {x y size} {
    set x1 [expr {$x + 0.6}]
    set y1 [expr {$y + 0.6}]
    set x2 [expr {$x1 + $size}]
    set y2 [expr {$y1 + $size}]
    rect metal5 $x $y [expr {$x2 + 0.6}] [expr {$y2 + 0.6}]
    rect mimcap $x1 $y1 $x2 $y2
    rect mimcc [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    rect metal6 [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    return [list $x $y [expr {$x2 + 0.6}] [expr {$y2 + 0.6}]]
}

# TopMetal1 from a top plate down to a metal5 island at x, y, which is fed from metal4
proc top_plate_tap {x y plate_y} {
    rect metal6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$plate_y + 1.6}]
    rect metal5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    pad via5 $x $y 0.31
    pad via4 $x $y
}

proc m4_link {x1 x2 y} {
    set left [expr {min($x1, $x2) - 0.145}]
    hwire metal4 $left [expr {max(max($x1, $x2) + 0.145, $left + 0.6)}] $y
}

# Bootstrapped switch. The four devices on the floating well sit in their own isolated
# pwell; Mtop and Mcharge share an nwell on boost and Mstart has one on gp, as drawn in the
# schematic. Cboost is sized from w and wslave by the schematic's formula.
proc draw_bootstrap {name w wslave} {
    set info [build_leaf $name [list \
        [list well [list \
            [list xmmain $w 2 out gate in] \
            {xminput 3 1 in gate well} \
            {xmdischarge 3 1 gate gp well} \
            {xmlink 0.5 1 gp gate well} \
            {tie well}]] \
        {vss {
            {xmbottom 4 1 well nclk vss}
            {xmnandn1 1 1 nclk clk stack}
            {xmnandn2 0.5 1 stack en vss}
        }}] {
        {vdda {
            {xmrelease 2 1 gp clk vdda}
            {xmhold 1 1 gp en vdda}
            {xmnandp1 0.5 1 nclk clk vdda}
            {xmnandp2 0.5 1 nclk en vdda}
        }}
        {boost {
            {xmtop 8 1 gate gp boost}
            {xmcharge 4 1 vdda gate boost}
            {tie boost}
        }}
        {gp {
            {xmstart 2 1 well nclk gp}
            {tie gp}
        }}
    } {vdda vss clk en in out gate well} {boost stack}]
    set top [dict get $info top]
    set column [dict get $info column]
    set size [q [expr {sqrt((24e-9 * ($w + $wslave) * 1e-6 + 300e-15) / 1.5e-3) * 1e6}]]

    # capacitors above the cell, Cstack at the left
    set plate_y [expr {$top + 3.4}]
    lassign [mim 0.5 $plate_y 2.6] sx1 sy1 sx2 sy2
    lassign [mim [expr {$sx2 + 2.0}] $plate_y $size] bx1 by1 bx2 by2

    # stack: column to an island under Cstack's top plate
    set island_x [expr {($sx1 + $sx2) / 2.0}]
    set y [expr {$top + 2.2}]
    top_plate_tap $island_x $y $plate_y
    m4_link [dict get $column stack] $island_x $y
    extend_column [dict get $column stack] $top $y

    # boost: the same under Cboost
    set island_x [expr {$bx1 + 2.0}]
    set y [expr {$top + 1.1}]
    top_plate_tap $island_x $y $plate_y
    m4_link [dict get $column boost] $island_x $y
    extend_column [dict get $column boost] $top $y

    # well and vss: the bottom plates, reached inside them
    set y [expr {$plate_y + 1.0}]
    set x [dict get $column well]
    set into [expr {min($x, $bx2 - 0.6)}]
    m4_link $x $into $y
    pad via4 $into $y
    extend_column $x $top $y
    set y [expr {($sy1 + $sy2) / 2.0}]
    set x [dict get $column vss]
    m4_link $x [expr {($sx1 + $sx2) / 2.0}] $y
    pad via4 [expr {($sx1 + $sx2) / 2.0}] $y
    extend_column $x $top $y
    return $info
}

# a leaf column carried up to y, with a via to metal4 there
proc extend_column {x top y} {
    vwire metal3 $x [expr {$top - 0.5}] [expr {$y + 0.145}]
    pad via3 $x $y
}

proc draw_bootstrap_input {} {return [draw_bootstrap bootstrap_input 12 52]}
proc draw_bootstrap_cal {} {return [draw_bootstrap bootstrap_cal 4 0]}
proc draw_bootstrap_flip {} {return [draw_bootstrap bootstrap_flip 12 0]}

# Sampling slaves on the input switch's floating well, one for each DAC half of a side
proc draw_slaves {} {
    return [build_leaf slaves {
        {well {
            {xsl2a 6 2 c2a gate in}
            {xsl2b 6 2 c2b gate in}
            {xsl3a 6 2 c3a gate in}
            {xsl3b 6 2 c3b gate in}
            {xsl4a 6 2 c4a gate in}
            {xsl4b 6 2 c4b gate in}
            {tie well}
        }}
    } {} {vdda vss gate in well c2a c2b c3a c3b c4a c4b}]
}

# Summing-node reset, 48u in eight fingers
proc draw_reset {} {
    return [build_leaf reset {
        {vss {
            {xrst 48 8 sum ph1e vrefn}
        }}
    } {} {vss ph1e vrefn sum}]
}

# Capacitor array: 125 fF units (9.08 um MIM) on a 15 um pitch, 4 x 4 in the middle and a
# ring of 20 dummies. Every capacitor of both sides (C1 and each C2..C4 pair) has its
# centroid at the array's centre, so P and N alternate along each row. Bottom plates leave
# on metal4 in the gap below their row, P to the left and N to the right. Top plates of a
# side are bridged in pairs on TopMetal1 and strapped on TopMetal2.
set unit_pitch 15.0
set unit_size 9.08
set unit_plate [expr {$unit_size + 1.2}]
set core_map {
    {c1p  c2na c3pa c4na}
    {c2pa c1n  c4pa c3na}
    {c3nb c4pb c1n  c2pb}
    {c4nb c3pb c2nb c1p}
}

proc unit_corner {row col} {
    global unit_pitch
    return [list [expr {$col * $unit_pitch}] [expr {(5 - $row) * $unit_pitch}]]
}

proc p_side {net} {
    return [string match {c[1-4]p*} $net]
}

proc via6_box {x y} {
    pad via6 $x $y 0.95
}

proc draw_array {} {
    global unit_pitch unit_size unit_plate core_map
    new_cell array
    set half [expr {$unit_plate / 2.0}]
    set width [expr {5 * $unit_pitch + $unit_plate}]
    set lines {}

    # units
    for {set row 0} {$row < 6} {incr row} {
        for {set col 0} {$col < 6} {incr col} {
            lassign [unit_corner $row $col] x y
            mim $x $y $unit_size
        }
    }

    # dummies: top plate shorted to the bottom plate on a tab outside the ring
    for {set row 0} {$row < 6} {incr row} {
        for {set col 0} {$col < 6} {incr col} {
            if {$row > 0 && $row < 5 && $col > 0 && $col < 5} continue
            lassign [unit_corner $row $col] x y
            set cx [expr {$x + $half}]
            set cy [expr {$y + $half}]
            if {$col == 0} {
                rect metal5 [expr {$x - 1.6}] [expr {$cy - 1.5}] $x [expr {$cy + 1.5}]
                rect metal6 [expr {$x - 1.6}] [expr {$cy - 1.5}] [expr {$x + 0.8}] [expr {$cy + 1.5}]
                pad via5 [expr {$x - 0.9}] $cy 0.31
            } elseif {$col == 5} {
                set x2 [expr {$x + $unit_plate}]
                rect metal5 $x2 [expr {$cy - 1.5}] [expr {$x2 + 1.6}] [expr {$cy + 1.5}]
                rect metal6 [expr {$x2 - 0.8}] [expr {$cy - 1.5}] [expr {$x2 + 1.6}] [expr {$cy + 1.5}]
                pad via5 [expr {$x2 + 0.9}] $cy 0.31
            } elseif {$row == 0} {
                set y2 [expr {$y + $unit_plate}]
                rect metal5 [expr {$cx - 1.5}] $y2 [expr {$cx + 1.5}] [expr {$y2 + 1.6}]
                rect metal6 [expr {$cx - 1.5}] [expr {$y2 - 0.8}] [expr {$cx + 1.5}] [expr {$y2 + 1.6}]
                pad via5 $cx [expr {$y2 + 0.9}] 0.31
            } else {
                rect metal5 [expr {$cx - 1.5}] [expr {$y - 1.6}] [expr {$cx + 1.5}] $y
                rect metal6 [expr {$cx - 1.5}] [expr {$y - 1.6}] [expr {$cx + 1.5}] [expr {$y + 0.8}]
                pad via5 $cx [expr {$y - 0.9}] 0.31
            }
        }
    }

    # dummy ring joined on metal5
    for {set k 0} {$k < 5} {incr k} {
        foreach row {0 5} {
            lassign [unit_corner $row $k] x y
            rect metal5 [expr {$x + $unit_plate}] [expr {$y + $half - 1.0}] [expr {$x + $unit_pitch}] [expr {$y + $half + 1.0}]
        }
        foreach col {0 5} {
            lassign [unit_corner [expr {$k + 1}] $col] x y
            rect metal5 [expr {$x + $half - 1.0}] [expr {$y + $unit_plate}] [expr {$x + $half + 1.0}] [expr {$y + $unit_pitch}]
        }
    }

    # bottom plates: a metal5 tab down into the gap, then metal4 out of the array
    for {set r 0} {$r < 4} {incr r} {
        for {set c 0} {$c < 4} {incr c} {
            set net [lindex $core_map $r $c]
            lassign [unit_corner [expr {$r + 1}] [expr {$c + 1}]] x y
            set tab_x [expr {$x + $half + ([p_side $net] ? -2.5 : 2.5)}]
            set track_y [expr {$y - 1.0 - 0.6 * $c}]
            rect metal5 [expr {$tab_x - 0.5}] [expr {$track_y - 0.3}] [expr {$tab_x + 0.5}] [expr {$y + 0.5}]
            pad via4 $tab_x $track_y
            if {[p_side $net]} {
                hwire metal4 -2.0 [expr {$tab_x + 0.145}] $track_y
                lappend lines $net [list -2.0 $track_y]
            } else {
                hwire metal4 [expr {$tab_x - 0.145}] [expr {$width + 2.0}] $track_y
                lappend lines $net [list [expr {$width + 2.0}] $track_y]
            }
        }
    }

    # top plates: TopMetal1 bridges between rows 0 and 1 and between rows 2 and 3
    foreach r {0 2} {
        for {set c 0} {$c < 4} {incr c} {
            lassign [unit_corner [expr {$r + 1}] [expr {$c + 1}]] x y
            lassign [unit_corner [expr {$r + 2}] [expr {$c + 1}]] x lower
            set cx [expr {$x + $half}]
            rect metal6 [expr {$cx - 2.0}] [expr {$lower + $unit_plate - 0.8}] [expr {$cx + 2.0}] [expr {$y + 0.8}]
        }
    }

    # TopMetal2 straps: sump through the inner gaps, sumn through the outer ones
    set gap [expr {$unit_pitch - $unit_plate}]
    set straps {}
    foreach {r columns net} {0 {0 2} sump 2 {1 3} sump} {
        lassign [unit_corner [expr {$r + 2}] 1] x lower
        set y [expr {$lower + $unit_plate + $gap / 2.0}]
        set last 0
        foreach c $columns {
            set cx [expr {($c + 1) * $unit_pitch + $half}]
            via6_box $cx $y
            set last $cx
        }
        rect metal7 -6.0 [expr {$y - 1.2}] [expr {$last + 1.2}] [expr {$y + 1.2}]
        lappend straps $net $y
    }
    foreach {r columns direction} {0 {1 3} 1 3 {0 2} -1} {
        lassign [unit_corner [expr {$r + 1}] 1] x y
        if {$direction > 0} {
            set edge [expr {$y + $unit_plate - 0.8}]
            set strap_y [expr {$y + $unit_plate + $gap / 2.0}]
        } else {
            set edge [expr {$y + 0.8}]
            set strap_y [expr {$y - $gap / 2.0}]
        }
        set first $width
        foreach c $columns {
            set cx [expr {($c + 1) * $unit_pitch + $half}]
            rect metal6 [expr {$cx - 1.5}] $edge [expr {$cx + 1.5}] [expr {$strap_y + $direction * 1.0}]
            via6_box $cx $strap_y
            set first [expr {min($first, $cx)}]
        }
        rect metal7 [expr {$first - 1.2}] [expr {$strap_y - 1.2}] [expr {$width + 6.0}] [expr {$strap_y + 1.2}]
        lappend straps sumn $strap_y
    }

    # the two straps of a side joined outside the array
    set ys {}
    foreach {net y} $straps {dict lappend ys $net $y}
    set p_high [tcl::mathfunc::max {*}[dict get $ys sump]]
    set n_high [tcl::mathfunc::max {*}[dict get $ys sumn]]
    rect metal7 -6.0 -12.0 -3.6 [expr {$p_high + 1.2}]
    rect metal7 [expr {$width + 3.6}] -12.0 [expr {$width + 6.0}] [expr {$n_high + 1.2}]

    return [dict create width $width lines $lines]
}

# metal4 track bookkeeping for the links from leaf ports to the bus, 0.6 um apart
set used_tracks {}

proc reserve_track {y x1 x2} {
    global used_tracks
    lappend used_tracks [list $y [expr {min($x1, $x2)}] [expr {max($x1, $x2)}]]
}

proc free_track {x1 x2 low high} {
    global used_tracks
    set left [expr {min($x1, $x2) - 0.5}]
    set right [expr {max($x1, $x2) + 0.5}]
    for {set y $low} {$y <= $high} {set y [expr {$y + 0.6}]} {
        set clear 1
        foreach track $used_tracks {
            lassign $track ty tx1 tx2
            if {abs($ty - $y) < 0.59 && $tx1 < $right && $tx2 > $left} {set clear 0; break}
        }
        if {$clear} {
            reserve_track $y $x1 $x2
            return [q $y]
        }
    }
    error "no metal4 track between $low and $high for $x1 .. $x2"
}

# places a cell, its bounding box starting at x, y; `sideways` mirrors it left to right
proc place {cell inst x y {orientation {}}} {
    box 0 0 0 0
    getcell $cell
    identify $inst
    if {$orientation eq "sideways"} {sideways}
    place_at $inst $x $y
}

# the bus: one metal5 line per net, a P-side name for each
set bus_nets {
    c1p c2pa c2pb c3pa c3pb c4pa c4pb gsp wsp vinp gfp flipp
    vcm ph1d cal_enb ph1 cal_en ph2 ph1e en enb
    tp0 tp0b tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp7b vrefp vrefn vdda vss
}
set power_nets {vdda vss}

proc bus_positions {} {
    global bus_nets power_nets
    set x -1.0
    set positions {}
    foreach net $bus_nets {
        set width [expr {$net in $power_nets ? 2.0 : 0.3}]
        set x [expr {$x - $width / 2.0}]
        dict set positions $net [q $x]
        set x [expr {$x - $width / 2.0 - 0.6}]
    }
    return $positions
}

proc bus_width {net} {
    global power_nets
    return [expr {$net in $power_nets ? 1.0 : 0.15}]
}

# One side of the block: its leaves stacked left of the bus, each port linked on metal4.
# The N side is this cell mirrored, so every link is drawn once. Bottom up: the reset
# next to the amplifier row, the DAC halves and slaves beside the array, then the three
# bootstraps, whose boost capacitors would otherwise sit between the array and its drivers.
set stack {
    rst   reset           {vss vss ph1e ph1e vrefn vrefn}
    d4b   dac_half        {vdda vdda vss vss en en enb enb t tp5 vrefp vrefp vrefn vrefn out c4pb}
    d4a   dac_half        {vdda vdda vss vss en en enb enb t tp2 vrefp vrefp vrefn vrefn out c4pa}
    d3b   dac_half        {vdda vdda vss vss en en enb enb t tp4 vrefp vrefp vrefn vrefn out c3pb}
    d3a   dac_half        {vdda vdda vss vss en en enb enb t tp3 vrefp vrefp vrefn vrefn out c3pa}
    d2b   dac_half_wide   {vdda vdda vss vss en en enb enb tlow tp0 tlowb tp0b tmid tp6 thigh tp7
                           thighb tp7b vrefp vrefp vrefn vrefn out c2pb}
    d2a   dac_half_wide   {vdda vdda vss vss en en enb enb tlow tp0 tlowb tp0b tmid tp1 thigh tp7
                           thighb tp7b vrefp vrefp vrefn vrefn out c2pa}
    sl    slaves          {vdda vdda vss vss gate gsp in vinp well wsp c2a c2pa c2b c2pb
                           c3a c3pa c3b c3pb c4a c4pa c4b c4pb}
    flip  bootstrap_flip  {vdda vdda vss vss clk ph2 en vdda in flipp out c1p gate gfp}
    cal   bootstrap_cal   {vdda vdda vss vss clk ph1 en cal_en in vcm out c1p}
    input bootstrap_input {vdda vdda vss vss clk ph1d en cal_enb in vinp out c1p gate gsp well wsp}
}

proc draw_side {leaves bus_tops} {
    global stack
    set bus [bus_positions]
    set bus_left [expr {[tcl::mathfunc::min {*}[dict values $bus]] - 1.5}]
    set right [expr {$bus_left - 2.0}]
    new_cell side
    set spans {}
    set reset_sum {}

    set y 0.0
    foreach {inst cell links} $stack {
        lassign [dict get $leaves $cell] info x1 y1 x2 y2
        set left [expr {$right - ($x2 - $x1)}]
        place $cell $inst $left $y
        set dx [expr {$left - $x1}]
        set dy [expr {$y - $y1}]
        set top [dict get $info top]
        set column [dict get $info column]

        # guard ring 1 um clear of the leaf, tied to its vss strip at the right end
        guard_ring [expr {$left - 1.6}] [expr {$y - 1.6}] [expr {$right + 1.6}] [expr {$y + $y2 - $y1 + 1.6}]
        vwire metal1 [expr {$dx + [dict get $info width] - 0.45}] [expr {$y - 1.3}] [expr {$dy + 0.3}] 0.15

        # the reset's summing node goes up to TopMetal2 in its own cell's column
        if {$cell eq "reset"} {
            set cx [expr {$dx + [dict get $column sum]}]
            set ty [free_track $cx $cx [expr {$dy + 1.5}] [expr {$dy + $top - 1.5}]]
            pad via3 $cx $ty
            pad via4 $cx $ty
            rect metal4 [expr {$cx - 0.145}] [expr {$ty - 0.3}] [expr {$cx + 0.145}] [expr {$ty + 0.3}]
            pad via5 $cx $ty 0.31
            pad metal6 $cx $ty 0.95
            via6_box $cx $ty
            rect metal7 [expr {$cx - 1.2}] [expr {$ty - 1.2}] 0.0 [expr {$ty + 1.2}]
            set reset_sum $ty
            reserve_track [expr {$ty - 0.6}] $cx $cx
            reserve_track [expr {$ty + 0.6}] $cx $cx
        }
        foreach {port net} $links {
            set cx [expr {$dx + [dict get $column $port]}]
            set bx [dict get $bus $net]
            set ty [free_track $cx $bx [expr {$dy + 0.6}] [expr {$dy + $top - 0.6}]]
            hwire metal4 [expr {$cx - 0.145}] [expr {$bx + [bus_width $net]}] $ty
            pad via3 $cx $ty
            pad via4 $bx $ty
            dict lappend spans $net $ty
        }

        set y [expr {$y + ($y2 - $y1) + 2.6}]
    }

    # bus lines, from their lowest link to their highest, or up to the crossing band
    dict for {net x} $bus {
        set ys [concat [expr {[dict exists $spans $net] ? [dict get $spans $net] : {}}] \
                       [expr {[dict exists $bus_tops $net] ? [dict get $bus_tops $net] : {}}]]
        if {![llength $ys]} continue
        set half [bus_width $net]
        rect metal5 [expr {$x - $half}] [expr {[tcl::mathfunc::min {*}$ys] - 0.5}] \
                    [expr {$x + $half}] [expr {[tcl::mathfunc::max {*}$ys] + 0.5}]
    }
    select top cell
    lassign [box values] sx1 sy1 sx2 sy2
    return [dict create bus $bus height $y reset_sum $reset_sum spans $spans box [list $sx1 $sy1 $sx2 $sy2]]
}

proc n_name {net} {
    if {[regexp {^tp(.*)$} $net -> rest]} {return tn$rest}
    if {[regexp {^c(\d)p(.*)$} $net -> digit rest]} {return c${digit}n$rest}
    if {$net in {vinp gsp wsp gfp flipp}} {return [string range $net 0 end-1]n}
    return $net
}

proc cell_box {cell} {
    load $cell
    select top cell
    return [box values]
}

set side_ports {vinp gsp wsp gfp flipp tp0 tp0b tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp7b}
set global_ports {vdda vss vcm ph1d cal_enb ph1 cal_en ph2 ph1e en enb vrefp vrefn}

# Amplifier cells in one row under the side stacks. Their ports are metal3 spines that end
# at the top of each cell; each goes straight up to its net's metal4 track in a channel
# between the row and the stacks, and the shared nets run on to their bus lines.
# The OTA is mirrored so that its P-side ports face the P half of the block, which keeps
# the summing-node tracks from crossing; its P boosters sit to its left. The CMFB sits on
# its own above the array, halfway between the two flip-side bus lines.
set amplifier_row {
    xbpp  booster_p {vdda vdda vss vss ref vbstp sense yp out gpp_boost vbn vbn vbnc vbnc vbpc vbpc}
    xbnp  booster_n {vdda vdda vss vss ref vbstn sense xp out gnp_boost vbp ibias vbnc vbnc vbpc vbpc}
    xota  ota       {vdda vdda vss vss inp sumn inn sump outp voutp outn voutn ibias ibias
                     vcmfb vcmfb gnp gnp gnn gnn gpp gpp gpn gpn xp xp xn xn yp yp yn yn
                     vbn vbn vbnc vbnc vbpc vbpc vrefn vbstn vrefp vbstp vcmfb_ref vcmfb_ref}
    xbnn  booster_n {vdda vdda vss vss ref vbstn sense xn out gnn vbp ibias vbnc vbnc vbpc vbpc}
    xbpn  booster_p {vdda vdda vss vss ref vbstp sense yn out gpn vbn vbn vbnc vbnc vbpc vbpc}
}
set cmfb_group {
    xcmfb cmfb      {vdda vdda vss vss outp flipp outn flipn vcm vcm vbn vcmfb_ref vcmfb vcmfb
                     ph1 ph1 ph1b ph1b ph2 ph2 ph2b ph2b}
}
set mirrored_amplifiers {xota}


# where a port label of a drawn cell sits: its centre x and top y
proc label_place {cell port} {
    load $cell
    select top cell
    findlabel $port
    lassign [box values] x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] $y2]
}

# Lays out a row of cells and the channel above it, centred on x, the row's top 1.5 um
# under the channel: cell corners, the y of each net's track and the stubs that reach it.
proc plan_row {instances centre channel_top} {
    global mirrored_amplifiers power_nets
    set nets {}
    set width 0.0
    foreach {inst cell links} $instances {
        lassign [cell_box $cell] x1 y1 x2 y2
        set width [expr {$width + ($x2 - $x1) + 4.0}]
        foreach {port net} $links {if {$net ni $nets} {lappend nets $net}}
    }
    set tracks {}
    set y $channel_top
    foreach net [concat $power_nets [lsearch -all -inline -not -regexp $nets {^(vdda|vss)$}]] {
        set half [expr {$net in $power_nets ? 1.0 : 0.145}]
        set y [expr {$y - $half}]
        dict set tracks $net [q $y]
        set y [expr {$y - $half - 0.31}]
    }
    set row_top [expr {$y - 1.5}]

    set x [expr {$centre - $width / 2.0 + 2.0}]
    set cells {}
    set stubs {}
    set bottom_most $row_top
    foreach {inst cell links} $instances {
        lassign [cell_box $cell] x1 y1 x2 y2
        set left $x
        set bottom [expr {$row_top - ($y2 - $y1)}]
        set bottom_most [expr {min($bottom_most, $bottom)}]
        dict set cells $inst [list $cell $left $bottom]
        set mirrored [expr {$inst in $mirrored_amplifiers}]
        foreach {port net} $links {
            lassign [label_place $cell $port] px py
            set offset [expr {$mirrored ? $x2 - $px : $px - $x1}]
            lappend stubs [list $net [expr {$left + $offset}] [expr {$bottom + $py - $y1}]]
        }
        set x [expr {$x + ($x2 - $x1) + 4.0}]
    }
    return [dict create cells $cells tracks $tracks stubs $stubs height [expr {$channel_top - $bottom_most}]]
}

# Draws a planned row. Each track runs from its leftmost to its rightmost stub and on to
# where its net leaves the channel: targets maps a net to {x via} (a bus line, via4) or
# {x sum} (the summing-node strap, a via stack up to TopMetal2).
proc draw_row {plan targets labels reset_y} {
    dict for {inst place} [dict get $plan cells] {
        lassign $place cell x y
        place $cell $inst $x $y [expr {$inst in $::mirrored_amplifiers ? "sideways" : ""}]
    }
    set reach {}
    foreach stub [dict get $plan stubs] {
        lassign $stub net x y
        set ty [dict get $plan tracks $net]
        vwire metal3 $x [expr {$y - 0.3}] [expr {$ty + 0.145}] 0.15
        pad via3 $x $ty
        dict lappend reach $net $x
    }
    dict for {net ty} [dict get $plan tracks] {
        set xs [dict get $reach $net]
        set half [expr {$net in {vdda vss} ? 1.0 : 0.145}]
        if {[dict exists $targets $net]} {
            lassign [dict get $targets $net] tx kind
            pad via4 $tx $ty
            if {$kind eq "sum"} {
                pad via5 $tx $ty 0.31
                pad metal6 $tx $ty 0.95
                via6_box $tx $ty
                rect metal7 [expr {$tx - 1.2}] [expr {$ty - 1.2}] [expr {$tx + 1.2}] $reset_y
            }
            lappend xs $tx
        }
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.145}]
        hwire metal4 $x1 [expr {max([tcl::mathfunc::max {*}$xs] + 0.145, $x1 + 0.6)}] $ty $half
        if {$net in $labels} {tag $net metal4 [expr {$x1 + 0.145}] $ty}
    }
}

# moves every y of a plan by dy
proc shift_plan {plan dy} {
    set cells {}
    dict for {inst place} [dict get $plan cells] {
        lassign $place cell x y
        dict set cells $inst [list $cell $x [expr {$y + $dy}]]
    }
    set tracks {}
    dict for {net y} [dict get $plan tracks] {dict set tracks $net [expr {$y + $dy}]}
    set stubs {}
    foreach stub [dict get $plan stubs] {
        lassign $stub net x y
        lappend stubs [list $net $x [expr {$y + $dy}]]
    }
    return [dict replace $plan cells $cells tracks $tracks stubs $stubs]
}

proc draw_mdac1 {} {
    global side_ports global_ports unit_pitch unit_plate stack

    set leaves {}
    foreach cell {dac_half dac_half_wide bootstrap_input bootstrap_cal bootstrap_flip slaves reset} {
        set info [draw_$cell]
        dict set leaves $cell [concat [list $info] [cell_box $cell]]
    }
    set array [draw_array]
    lassign [cell_box array] ax1 ay1 ax2 ay2
    set width [dict get $array width]

    # the array sits beside the DAC halves, its left plate edge 8 um from the bus
    set array_x 8.0
    set array_y 24.0
    set mirror [expr {$array_x + $width / 2.0}]
    set gap [expr {$unit_pitch - $unit_plate}]
    set ring_y [expr {$array_y + 4 * $unit_pitch + $unit_plate + $gap / 2.0}]

    set stack_height 0.0
    foreach {inst cell links} $stack {
        lassign [dict get $leaves $cell] info x1 y1 x2 y2
        set stack_height [expr {$stack_height + ($y2 - $y1) + 2.6}]
    }

    # metal4 rows taken before the leaves are linked: the array's lines, the dummy ring's
    # tie to vss and the crossing band
    set bus [bus_positions]
    set bus_left [expr {[tcl::mathfunc::min {*}[dict values $bus]] - 1.5}]
    set bus_tops {}
    foreach {net place} [dict get $array lines] {
        set y [expr {$array_y + [lindex $place 1]}]
        reserve_track $y $bus_left $array_x
        set slot [expr {[p_side $net] ? $net : [string map {n p} $net]}]
        dict lappend bus_tops $slot $y
    }
    reserve_track $ring_y $bus_left [expr {$array_x + 6.0}]
    dict lappend bus_tops vss $ring_y
    set band {}
    set y [expr {$stack_height + 3.0}]
    foreach net $global_ports {
        dict set band $net $y
        dict lappend bus_tops $net $y
        set y [expr {$y + 0.8}]
    }

    # amplifier row under the stacks, CMFB above the array; their channels' tracks to the
    # bus lines are taken before the leaves are linked
    foreach cell {ota booster_n booster_p cmfb} {draw_$cell}
    set row [plan_row $::amplifier_row $mirror -4.0]
    set cmfb [plan_row $::cmfb_group $mirror 0.0]
    set cmfb [shift_plan $cmfb [expr {$array_y + $ay2 + 5.0 + [dict get $cmfb height]}]]
    set to_bus {vdda vss vcm ph1 ph2 flipp}
    foreach plan [list $row $cmfb] {
        dict for {net y} [dict get $plan tracks] {
            if {$net in $to_bus} {dict lappend bus_tops $net $y}
            if {$net eq "flipn"} {dict lappend bus_tops flipp $y}
            if {$net in $to_bus || $net eq "flipn"} {
                foreach k {-2 -1 0 1 2} {reserve_track [expr {$y + 0.6 * $k}] $bus_left 0.0}
            }
        }
    }

    set side [draw_side $leaves $bus_tops]

    # top cell
    new_cell mdac1
    lassign [dict get $side box] sx1 sy1 sx2 sy2
    place side side_p $sx1 $sy1
    place side side_n [expr {2 * $mirror - $sx2}] $sy1 sideways
    place array capacitors [expr {$array_x + $ax1}] [expr {$array_y + $ay1}]

    # bottom plates to their bus lines
    foreach {net place} [dict get $array lines] {
        lassign $place x y
        set y [expr {$array_y + $y}]
        if {[p_side $net]} {
            set bx [dict get $bus $net]
            hwire metal4 [expr {$bx - 0.15}] [expr {$array_x + $x + 0.3}] $y
            pad via4 $bx $y
        } else {
            set bx [expr {2 * $mirror - [dict get $bus [string map {n p} $net]]}]
            hwire metal4 [expr {$array_x + $x - 0.3}] [expr {$bx + 0.15}] $y
            pad via4 $bx $y
        }
    }

    # dummy ring to vss
    set x [expr {$array_x + $unit_plate / 2.0}]
    set bx [dict get $bus vss]
    pad via4 $x $ring_y
    hwire metal4 [expr {$bx - 1.0}] [expr {$x + 0.145}] $ring_y
    pad via4 $bx $ring_y

    # the shared nets cross over the array
    dict for {net y} $band {
        set bx [dict get $bus $net]
        set half [bus_width $net]
        hwire metal4 [expr {$bx - $half}] [expr {2 * $mirror - $bx + $half}] $y
        pad via4 $bx $y
        pad via4 [expr {2 * $mirror - $bx}] $y
        tag $net metal5 $bx $y
    }

    # summing nodes down to the resets
    set reset_y [dict get $side reset_sum]
    set low [expr {$reset_y - 1.2}]
    set high [expr {$array_y - 11.9}]
    rect metal7 [expr {$array_x - 6.0}] $low [expr {$array_x - 3.6}] $high
    rect metal7 -0.1 $low [expr {$array_x - 3.6}] [expr {$reset_y + 1.2}]
    rect metal7 [expr {2 * $mirror - $array_x + 3.6}] $low [expr {2 * $mirror - $array_x + 6.0}] $high
    rect metal7 [expr {2 * $mirror - $array_x + 3.6}] $low [expr {2 * $mirror + 0.1}] [expr {$reset_y + 1.2}]
    tag sump metal7 [expr {$array_x - 4.8}] [expr {$high - 1.0}]
    tag sumn metal7 [expr {2 * $mirror - $array_x + 4.8}] [expr {$high - 1.0}]

    # amplifiers, their channels and the two CMFB lines dropped beside the array
    set drop_p 0.6
    set drop_n [expr {2 * $mirror - $drop_p}]
    set targets {}
    foreach net $to_bus {dict set targets $net [list [dict get $bus $net] via]}
    dict set targets flipn [list [expr {2 * $mirror - [dict get $bus flipp]}] via]
    dict set targets vcmfb [list $drop_p via]
    dict set targets vcmfb_ref [list $drop_n via]
    set row_targets [dict merge $targets [dict create \
        sump [list [expr {$array_x - 4.8}] sum] sumn [list [expr {2 * $mirror - $array_x + 4.8}] sum]]]
    draw_row $row $row_targets {ibias voutp voutn vcmfb gnp gnp_boost gpp gpp_boost} $reset_y
    draw_row $cmfb $targets {ph1b ph2b} $reset_y
    foreach {net x} [list vcmfb $drop_p vcmfb_ref $drop_n] {
        vwire metal5 $x [expr {[dict get $row tracks $net] - 0.15}] [expr {[dict get $cmfb tracks $net] + 0.15}] 0.15
    }

    # ports of each side on their bus lines
    foreach net $side_ports {
        set y [lindex [dict get $side spans $net] 0]
        set bx [dict get $bus $net]
        pad metal5 $bx $y 0.15
        tag $net metal5 $bx $y
        pad metal5 [expr {2 * $mirror - $bx}] $y 0.15
        tag [n_name $net] metal5 [expr {2 * $mirror - $bx}] $y
    }
    return [dict create mirror $mirror side $side]
}

draw_mdac1
load mdac1
select top cell
gds write [file join $out mdac1.gds]
quit -noprompt
