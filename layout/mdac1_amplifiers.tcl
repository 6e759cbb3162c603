# Amplifier leaves of mdac1 (ota, booster_n, booster_p, cmfb), drawn at scale 7

# Each draw_* procedure creates its cell and leaves it loaded, so a caller loads its own
# cell again before placing them.

namespace eval amp {
    variable buses {}
    variable rows {}
    variable ties {}
}

# painting

proc amp::rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc amp::via1 {x y} {
    amp::rect metal1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    amp::rect metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    amp::rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc amp::via2 {x y} {
    amp::rect metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    amp::rect metal3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    amp::rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# a Metal2 bus segment of a net, remembered for the spines
proc amp::bus {net x1 x2 y} {
    variable buses
    amp::rect metal2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    lappend buses [list $net $x1 $x2 $y]
}

# finger pitch: contact 0.16, 0.12 to each gate, and room for a 0.3 um poly pad
proc amp::pitch {l} {
    set p [expr {$l + 0.40}]
    set padw [expr {max(0.30, $l)}]
    if {$p < $padw + 0.22} { set p [expr {$padw + 0.22}] }
    return [expr {round($p * 100) / 100.0}]
}

# One row of fingers on one diffusion, gates contacted on top. strips holds the net of
# each source/drain strip, gates the net of each finger. Each net gets a Metal2 track: over
# the diffusion for the nets in over, below it for the other strip nets, above the pads for
# the gates. Returns the right edge of the diffusion.
proc amp::row {kind x0 y0 w l strips gates over} {
    set p [amp::pitch $l]
    set padw [expr {max(0.30, $l)}]
    set nfing [llength $gates]
    set diff [expr {$kind eq "n" ? "ndiff" : "pdiff"}]
    set cont [expr {$kind eq "n" ? "ndiffc" : "pdiffc"}]
    set fet [expr {$kind eq "n" ? "nmos" : "pmos"}]
    set ytop [expr {$y0 + $w}]

    # track heights: over the diffusion from the bottom, below it going down
    set below {}
    foreach net $strips {
        if {$net ni $over && $net ni $below} { lappend below $net }
    }
    set track [dict create]
    set i 0
    foreach net $over {
        dict set track $net [expr {$y0 + 0.35 + 0.6 * $i}]
        incr i
    }
    if {$i > 0 && [expr {$y0 + 0.35 + 0.6 * ($i - 1)}] > $ytop - 0.3} {
        error "row at $x0 $y0: $w um holds no $i tracks"
    }
    set i 0
    foreach net $below {
        dict set track $net [expr {$y0 - 0.6 - 0.6 * $i}]
        incr i
    }
    set gatenets {}
    foreach net $gates {
        if {$net ni $gatenets} { lappend gatenets $net }
    }
    set i 0
    foreach net $gatenets {
        dict set track gate:$net [expr {$ytop + 1.05 + 0.6 * $i}]
        incr i
    }

    set xright [expr {$x0 + 0.30 + $nfing * $p}]
    amp::rect $diff $x0 $y0 $xright $ytop

    # strips
    set k 0
    set span [dict create]
    foreach net $strips {
        set cx [expr {$x0 + 0.15 + $k * $p}]
        amp::rect $cont [expr {$cx - 0.08}] [expr {$y0 + 0.07}] [expr {$cx + 0.08}] [expr {$ytop - 0.07}]
        set ty [dict get $track $net]
        set m1bot [expr {min($y0 + 0.02, $ty - 0.15)}]
        amp::rect metal1 [expr {$cx - 0.15}] $m1bot [expr {$cx + 0.15}] [expr {$ytop - 0.02}]
        amp::via1 $cx $ty
        dict lappend span $net $cx
        incr k
    }

    # fingers with their pads on top
    set k 0
    foreach net $gates {
        set gx [expr {$x0 + 0.15 + $k * $p + $p / 2.0}]
        set g1 [expr {$gx - $l / 2.0}]
        set g2 [expr {$gx + $l / 2.0}]
        amp::rect $fet $g1 $y0 $g2 $ytop
        amp::rect poly $g1 [expr {$y0 - 0.18}] $g2 $y0
        amp::rect poly $g1 $ytop $g2 [expr {$ytop + 0.37}]
        amp::rect poly [expr {$gx - $padw / 2.0}] [expr {$ytop + 0.30}] [expr {$gx + $padw / 2.0}] [expr {$ytop + 0.60}]
        amp::rect polycont [expr {$gx - 0.08}] [expr {$ytop + 0.37}] [expr {$gx + 0.08}] [expr {$ytop + 0.53}]
        set ty [dict get $track gate:$net]
        amp::rect metal1 [expr {$gx - 0.15}] [expr {$ytop + 0.32}] [expr {$gx + 0.15}] [expr {$ty + 0.15}]
        amp::via1 $gx $ty
        dict lappend span gate:$net $gx
        incr k
    }

    # buses over the contacts of each net
    dict for {key xs} $span {
        set net [expr {[string match gate:* $key] ? [string range $key 5 end] : $key}]
        amp::bus $net [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [dict get $track $key]
    }
    return $xright
}

# cell bookkeeping

proc amp::start {name} {
    variable buses
    variable rows
    variable ties
    set buses {}
    set rows {}
    set ties {}
    if {[lsearch [cellname list allcells] $name] >= 0} { cellname delete $name }
    cellname create $name
    load $name
    snap internal
}

# Rows are stacked upwards from y. The band of a row reaches its lowest track below and
# its highest gate bus above, so the next row starts clear of both.
proc amp::stack {kind y w l strips gates over {x0 0}} {
    variable rows
    set below {}
    foreach net $strips {
        if {$net ni $over && $net ni $below} { lappend below $net }
    }
    set gatenets [lsort -unique $gates]
    set y0 [expr {$y + 0.6 * [llength $below] + 0.45}]
    set xr [amp::row $kind $x0 $y0 $w $l $strips $gates $over]
    set ytop [expr {$y0 + $w + 1.05 + 0.6 * ([llength $gatenets] - 1) + 0.45}]
    lappend rows [list $kind $x0 $xr $y $ytop]
    return $ytop
}

# tap ring around a group of rows: p taps tie the substrate, n taps the well
proc amp::ring {kind net x1 y1 x2 y2} {
    set tap [expr {$kind eq "p" ? "psubdiff" : "nsubdiff"}]
    set cont [expr {$kind eq "p" ? "psubdiffcont" : "nsubdiffcont"}]
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 0.3}] $x1 [expr {$y2 - 0.3}] $x2 $y2 \
                           $x1 $y1 [expr {$x1 + 0.3}] $y2 [expr {$x2 - 0.3}] $y1 $x2 $y2] {
        amp::rect $tap $a $b $c $d
        amp::rect $cont [expr {$a + 0.07}] [expr {$b + 0.07}] [expr {$c - 0.07}] [expr {$d - 0.07}]
        amp::rect metal1 $a $b $c $d
    }

    # Metal2 along the bottom side, tied down every 2 um
    set y [expr {$y1 + 0.15}]
    for {set x [expr {$x1 + 0.5}]} {$x < $x2 - 0.4} {set x [expr {$x + 2.0}]} {
        amp::via1 $x $y
    }
    amp::bus $net [expr {$x1 + 0.35}] [expr {$x2 - 0.35}] $y
}

# A tie across the rows, painted by amp::ties once the width is known. The kit's rules want
# every part of a PMOS diffusion within 20 um of a well tie (LU.a) and every part of an NMOS
# diffusion within 20 um of a substrate tie (LU.b), which the rings alone do not give a tall
# well or the middle of the OTA's 54 um wide NMOS rows.
proc amp::tie {kind y} {
    variable ties
    lappend ties [list $kind [expr {$y + 0.3}]]
    return [expr {$y + 1.2}]
}

proc amp::ties {x1 x2} {
    variable ties
    foreach t $ties {
        lassign $t kind y
        set tap [expr {$kind eq "p" ? "psubdiff" : "nsubdiff"}]
        set cont [expr {$kind eq "p" ? "psubdiffcont" : "nsubdiffcont"}]
        amp::rect $tap $x1 $y $x2 [expr {$y + 0.3}]
        amp::rect $cont [expr {$x1 + 0.07}] [expr {$y + 0.07}] [expr {$x2 - 0.07}] [expr {$y + 0.23}]
        amp::rect metal1 $x1 $y $x2 [expr {$y + 0.3}]
    }
}

# Spines: each net has one vertical Metal3 line at the left or right of the rows. Every
# bus of the net runs out to it on Metal2 and drops a via there, so the nets of one row
# must not share a track height. A port's spine goes on to the top edge and is labelled.
proc amp::spines {left right ports xl xr ytop} {
    variable buses
    set all {}
    set i 0
    foreach net $left {
        dict set all $net [expr {$xl - 1.6 - 0.8 * $i}]
        incr i
    }
    set i 0
    foreach net $right {
        dict set all $net [expr {$xr + 1.6 + 0.8 * $i}]
        incr i
    }
    dict for {net x} $all {
        set ys {}
        foreach b $buses {
            lassign $b bnet x1 x2 y
            if {$bnet ne $net} continue
            if {$x < $x1} {
                amp::rect metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
            } elseif {$x > $x2} {
                amp::rect metal2 $x2 [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
            }
            amp::via2 $x $y
            lappend ys $y
        }
        if {![llength $ys]} { error "net $net has no bus" }
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.15}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
        if {$net in $ports} { set y2 $ytop }
        amp::rect metal3 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
        if {$net in $ports} {
            box values [expr {$x - 0.15}]um [expr {$ytop - 0.3}]um [expr {$x + 0.15}]um ${ytop}um
            label $net n metal3
            port make
        }
    }
    foreach b $buses {
        if {![dict exists $all [lindex $b 0]]} { error "net [lindex $b 0] has no spine" }
    }
    return $all
}

# Two devices of n fingers each on one diffusion, sharing their sources. Drains alternate
# a, b along the row, so the pattern runs a bb aa bb ... and the centroids sit a fraction
# of a pitch apart. Returns strips and the device of each finger.
proc amp::pair {a b shared n} {
    set strips {}
    for {set k 0} {$k <= 2 * $n} {incr k} {
        if {$k % 2} {
            lappend strips $shared
        } else {
            lappend strips [expr {($k / 2) % 2 ? $b : $a}]
        }
    }
    set owner {}
    for {set i 0} {$i < 2 * $n} {incr i} {
        set j [expr {$i + $i % 2}]
        lappend owner [expr {($j / 2) % 2 ? "b" : "a"}]
    }
    return [list $strips $owner]
}

proc amp::gates_of {owner ga gb} {
    set gates {}
    foreach o $owner { lappend gates [expr {$o eq "a" ? $ga : $gb}] }
    return $gates
}

# one device, sources at both ends
proc amp::single {d s n} {
    set strips {}
    for {set k 0} {$k <= $n} {incr k} { lappend strips [expr {$k % 2 ? $d : $s}] }
    return $strips
}

proc amp::repeat {net n} { lrepeat $n $net }

# right edge of the widest row
proc amp::xmax {} {
    variable rows
    set x 0
    foreach r $rows { set x [expr {max($x, [lindex $r 2])}] }
    return $x
}

# Substrate ring round the NMOS rows (below ynmos), well and well ring round the PMOS
# rows (from ypmos to ytop).
proc amp::enclose {ynmos ypmos ytop} {
    set xr [amp::xmax]
    amp::ring p vss -1.2 0.0 [expr {$xr + 1.2}] [expr {$ynmos + 0.5}]
    amp::ring n vdda -1.2 [expr {$ypmos - 0.8}] [expr {$xr + 1.2}] [expr {$ytop + 0.5}]
    amp::rect nwell -1.6 [expr {$ypmos - 1.2}] [expr {$xr + 1.6}] [expr {$ytop + 0.9}]
}

# booster_p: NMOS-input folded booster of the PMOS cascodes

proc draw_booster_p {} {
    amp::start booster_p
    set n 7

    # NMOS: sinks, cascodes, tail, input pair, bottom up inside one substrate ring
    set y 1.0
    lassign [amp::pair na nb vss $n] strips owner
    set y [amp::stack n $y 1.0 1.5 $strips [amp::repeat vbn [expr {2 * $n}]] {na}]
    set y [amp::stack n $y 1.0 0.5 [amp::single dio na $n] [amp::repeat vbnc $n] {dio}]
    set y [amp::stack n $y 1.0 0.5 [amp::single out nb $n] [amp::repeat vbnc $n] {out}]
    set y [amp::stack n $y 2.0 1.5 [amp::single tail vss $n] [amp::repeat vbn $n] {tail}]

    # input pair interdigitated around the shared tail
    lassign [amp::pair fa fb tail $n] strips owner
    set ynmos [amp::stack n $y 1.5 0.3 $strips [amp::gates_of $owner ref sense] {fa fb}]

    # PMOS in one well: mirror pair, then the two cascodes
    set y [expr {$ynmos + 2.5}]
    set ypmos $y
    lassign [amp::pair fa fb vdda $n] strips owner
    set y [amp::stack p $y 2.0 0.3 $strips [amp::repeat dio [expr {2 * $n}]] {fa fb}]
    set y [amp::stack p $y 2.0 0.5 [amp::single dio fa $n] [amp::repeat vbpc $n] {dio}]
    set ytop [amp::stack p $y 2.0 0.5 [amp::single out fb $n] [amp::repeat vbpc $n] {out}]

    amp::enclose $ynmos $ypmos $ytop
    amp::spines {vss vbn vbnc ref na tail dio} {vdda vbpc sense out nb fa fb} \
        {vdda vss ref sense out vbn vbnc vbpc} -1.6 [amp::xmax] [expr {$ytop + 3.0}]
}

# Metal2 down to Metal5 through a staircase of single vias, each 0.6 um to the right of the
# one below, so no two cuts are stacked. Returns the x of the Metal5 landing.
proc amp::climb {x y} {
    amp::via2 $x $y
    set x3 [expr {$x + 0.6}]
    amp::rect metal3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x3 + 0.25}] [expr {$y + 0.25}]
    amp::rect via3 [expr {$x3 - 0.1}] [expr {$y - 0.1}] [expr {$x3 + 0.1}] [expr {$y + 0.1}]
    set x4 [expr {$x3 + 0.6}]
    amp::rect metal4 [expr {$x3 - 0.25}] [expr {$y - 0.25}] [expr {$x4 + 0.25}] [expr {$y + 0.25}]
    amp::rect via4 [expr {$x4 - 0.1}] [expr {$y - 0.1}] [expr {$x4 + 0.1}] [expr {$y + 0.1}]
    amp::rect metal5 [expr {$x4 - 0.25}] [expr {$y - 0.25}] [expr {$x4 + 0.25}] [expr {$y + 0.25}]
    return $x4
}

# MIM capacitor of side a with its lower left corner of Metal5 at (x, y). The bottom plate
# goes down to a Metal2 bus of net bottom at height ybus, the top plate over TopMetal1 to
# one of net top at the same height further right. Returns the right edge used.
proc amp::mim {name a x y ybus top bottom} {
    set half [expr {$a / 2.0 + 0.6}]
    set cx [expr {$x + $half}]
    set cy [expr {$y + $half}]
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::cap_cmim $name w $a l $a
    select clear

    # bottom plate: a Metal5 tab down to the staircase
    set x5 [amp::climb [expr {$x + 0.5}] $ybus]
    amp::rect metal5 [expr {$x5 - 0.25}] [expr {$ybus - 0.25}] [expr {$x5 + 0.5}] $y
    amp::bus $bottom [expr {$x + 0.35}] [expr {$x + 0.8}] $ybus

    # top plate: TopMetal1 over the contact, out to the right, down through TopVia1
    set xr [expr {$x + 2 * $half}]
    set xt [expr {$xr + 2.5}]
    amp::rect metal6 [expr {$cx - $a / 2.0 + 0.2}] [expr {$cy - $a / 2.0 + 0.2}] [expr {$cx + $a / 2.0 - 0.2}] [expr {$cy + $a / 2.0 - 0.2}]
    amp::rect metal6 [expr {$cx}] [expr {$cy - 0.82}] [expr {$xt + 1.1}] [expr {$cy + 0.82}]
    amp::rect metal6 [expr {$xt - 0.82}] [expr {$ybus - 0.4}] [expr {$xt + 1.1}] [expr {$cy + 0.82}]
    amp::rect metal5 [expr {$xt - 0.5}] [expr {$ybus - 0.25}] [expr {$xt + 1.0}] [expr {$ybus + 1.0}]
    amp::rect via5 [expr {$xt - 0.31 + 0.4}] [expr {$ybus + 0.05}] [expr {$xt + 0.31 + 0.4}] [expr {$ybus + 0.67}]
    set xs [expr {$xt - 1.2 - 0.6}]
    set x5 [amp::climb $xs $ybus]
    amp::rect metal5 [expr {$x5 - 0.25}] [expr {$ybus - 0.25}] [expr {$xt - 0.5}] [expr {$ybus + 0.25}]
    amp::bus $top [expr {$xs - 0.15}] [expr {$xs + 0.3}] $ybus
    return [expr {$xt + 1.1}]
}

# booster_n: PMOS-input folded booster of the NMOS cascodes, with its output capacitor

proc draw_booster_n {} {
    amp::start booster_n
    set n 7

    # NMOS: mirror pair and cascodes in one substrate ring
    set y 1.0
    lassign [amp::pair fa fb vss $n] strips owner
    set y [amp::stack n $y 1.0 0.5 $strips [amp::repeat dio [expr {2 * $n}]] {fa}]
    set y [amp::stack n $y 1.0 1.0 [amp::single dio fa $n] [amp::repeat vbnc $n] {dio}]
    set ynmos [amp::stack n $y 1.0 1.0 [amp::single out fb $n] [amp::repeat vbnc $n] {out}]

    # PMOS on VDDA: sources, cascodes and the tail
    set ypmos [expr {$ynmos + 2.5}]
    lassign [amp::pair pa pb vdda $n] strips owner
    set y [amp::stack p $ypmos 2.0 0.5 $strips [amp::repeat vbp [expr {2 * $n}]] {pa pb}]
    set y [amp::stack p $y 2.0 0.5 [amp::single dio pa $n] [amp::repeat vbpc $n] {dio}]
    set y [amp::stack p $y 2.0 0.5 [amp::single out pb $n] [amp::repeat vbpc $n] {out}]
    set yvdda [amp::stack p $y 4.0 0.5 [amp::single tail vdda $n] [amp::repeat vbp $n] {tail}]

    # The input pair sits in a well of its own, tied to the tail like its bulk.
    set ytail [expr {$yvdda + 3.5}]
    lassign [amp::pair fa fb tail $n] strips owner
    set ytop [amp::stack p $ytail 5.0 0.3 $strips [amp::gates_of $owner ref sense] {fa fb}]

    set xr [amp::xmax]
    amp::ring p vss -1.2 0.0 [expr {$xr + 1.2}] [expr {$ynmos + 0.5}]
    amp::ring n vdda -1.2 [expr {$ypmos - 0.8}] [expr {$xr + 1.2}] [expr {$yvdda + 0.5}]
    amp::rect nwell -1.6 [expr {$ypmos - 1.2}] [expr {$xr + 1.6}] [expr {$yvdda + 0.9}]
    amp::ring n tail -1.2 [expr {$ytail - 0.8}] [expr {$xr + 1.2}] [expr {$ytop + 0.5}]
    amp::rect nwell -1.6 [expr {$ytail - 1.2}] [expr {$xr + 1.6}] [expr {$ytop + 0.9}]

    # output capacitor above the wells, top plate on out
    set a [expr {sqrt(25.0 / 1.5 * 7)}]
    set ycap [expr {$ytop + 4.0}]
    set xcap [amp::mim cc $a 0.0 $ycap [expr {$ytop + 2.0}] out vss]

    amp::spines {vss vbp vbnc ref fa dio tail} {vdda vbpc sense out fb pa pb} \
        {vdda vss ref sense out vbp vbnc vbpc} -1.6 [expr {max($xr, $xcap)}] [expr {$ycap + $a + 3.0}]
}

# cmfb: switched-capacitor common-mode feedback, the two sides mirrored about VCM

proc draw_cmfb {} {
    amp::start cmfb

    # NMOS switches: the output side round vcm, the control side round vcmfb
    set y [amp::stack n 1.0 1.0 0.13 {outn an vcm ap outp} {ph2 ph1 ph1 ph2} {vcm}]
    set ynmos [amp::stack n $y 1.0 0.13 {vbn bn vcmfb bp vbn} {ph1 ph2 ph2 ph1} {vcmfb}]

    # PMOS halves of the output-side transmission gates
    set ypmos [expr {$ynmos + 2.5}]
    set ytop [amp::stack p $ypmos 2.0 0.13 {outn an vcm ap outp} {ph2b ph1b ph1b ph2b} {an vcm ap}]

    set xr [amp::xmax]
    amp::ring p vss -1.2 0.0 [expr {$xr + 1.2}] [expr {$ynmos + 0.5}]
    amp::ring n vdda -1.2 [expr {$ypmos - 0.8}] [expr {$xr + 1.2}] [expr {$ytop + 0.5}]
    amp::rect nwell -1.6 [expr {$ypmos - 1.2}] [expr {$xr + 1.6}] [expr {$ytop + 0.9}]

    # Capacitors in two pairs, each pair with its buses 0.8 um apart in height so that the
    # left one's top-plate bus can pass under the right one.
    set sense [expr {sqrt(20.0 / 1.5 * 7)}]
    set refresh [expr {sqrt(10.0 / 1.5 * 7)}]
    set y [expr {$ytop + 4.5}]
    set x [amp::mim csp $sense 0.0 $y [expr {$y - 1.2}] outp vcmfb]
    set x [amp::mim csn $sense [expr {$x + 2.0}] $y [expr {$y - 2.0}] outn vcmfb]
    set xcap $x
    set y [expr {$y + $sense + 1.2 + 4.5}]
    set x [amp::mim crp $refresh 0.0 $y [expr {$y - 1.2}] ap bp]
    set x [amp::mim crn $refresh [expr {$x + 2.0}] $y [expr {$y - 2.0}] an bn]
    set xcap [expr {max($xcap, $x)}]

    amp::spines {vss vcmfb bp bn vbn ph1 ph2 vcm} {vdda ph1b ph2b outp outn ap an} \
        {vdda vss outp outn vcm vbn vcmfb ph1 ph1b ph2 ph2b} -1.6 [expr {max($xr, $xcap)}] \
        [expr {$y + $refresh + 1.2 + 3.0}]
}

# Two mirrored devices of one size side by side at the same height, the n-side device on
# the left and the p-side one on the right. Their nets must have their spines on the same
# side as the device, so no bus crosses the other half.
proc amp::stack2 {kind y w l left right} {
    variable rows
    set nbelow 0
    set ngates 0
    foreach side [list $left $right] {
        lassign $side strips gates over
        set below [lsort -unique [lmap net $strips {expr {$net in $over ? [continue] : $net}}]]
        set nbelow [expr {max($nbelow, [llength $below])}]
        set ngates [expr {max($ngates, [llength [lsort -unique $gates]])}]
    }
    set y0 [expr {$y + 0.6 * $nbelow + 0.45}]
    lassign $left strips gates over
    set xl [amp::row $kind 0 $y0 $w $l $strips $gates $over]
    lassign $right strips gates over
    set xr [amp::row $kind [expr {$xl + 4.0}] $y0 $w $l $strips $gates $over]
    set ytop [expr {$y0 + $w + 1.05 + 0.6 * ($ngates - 1) + 0.45}]
    lappend rows [list $kind 0 $xr $y $ytop]
    return $ytop
}

# Poly resistor from the kit's generator, laid along x with its left end at (x, y). The
# left and right contacts get Metal2 buses of their nets.
proc amp::resistor {name x y l left right} {
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::rppd $name w 0.5 l $l guard 0 bar 0
    select cell $name
    rotate 90
    lassign [box values] x1 y1 x2 y2
    move [expr {$x - $x1}]um [expr {$y - $y1}]um
    lassign [box values] x1 y1 x2 y2
    select clear
    set cy [expr {($y1 + $y2) / 2.0}]
    set cx [expr {($x1 + $x2) / 2.0}]
    set end [expr {$l / 2.0 + 0.28}]
    amp::bus $left [expr {$cx - $end - 0.3}] [expr {$cx - $end + 0.15}] $cy
    amp::bus $right [expr {$cx + $end - 0.15}] [expr {$cx + $end + 0.3}] $cy
    return [list $x2 $y2]
}

# ota: folded cascode with its bias and the CMFB reference replica. The n-side half (xn,
# yn, outn) runs its nets to the left, the p-side half to the right. Large devices are
# pairs interdigitated along one diffusion with their shared source between the drains.

proc draw_ota {} {
    amp::start ota

    # NMOS sinks: fixed part in two rows, a substrate tie, CMFB part, then the cascodes
    set y 1.0
    lassign [amp::pair xn xp vss 14] strips owner
    set y [amp::stack n $y 7.65 1.5 $strips [amp::repeat vbn 28] {xn xp}]
    set y [amp::stack n $y 7.65 1.5 $strips [amp::repeat vbn 28] {xn xp}]
    set y [amp::tie p $y]
    set y [amp::stack n $y 3.0 1.5 $strips [amp::repeat vcmfb 28] {xn xp}]
    set y [amp::stack2 n $y 4.0 0.5 \
        [list [amp::single outn xn 28] [amp::repeat gnn 28] {outn xn}] \
        [list [amp::single outp xp 28] [amp::repeat gnp 28] {outp xp}]]

    # NMOS of the bias and the replica
    set y [amp::stack n $y 7.65 1.5 [amp::single xr vss 2] {vbn vbn} {xr}]
    set y [amp::stack n $y 3.0 1.5 {xr vss} {vcmfb_ref} {xr}]
    set y [amp::stack n $y 4.0 0.5 {xr vcmfb_ref xr} {gnn gnp} {vcmfb_ref}]
    set y [amp::stack n $y 6.0 1.5 {nrep vss nrefp} {vbn vbn} {nrep nrefp}]
    set y [amp::stack n $y 6.0 1.5 {vbpc vss} {vbn} {vbpc}]
    set y [amp::stack n $y 4.0 0.5 {vbn nrep} {vbnc} {vbn}]
    set y [amp::stack n $y 4.0 0.5 {vrefp nrefp} {vbnc} {vrefp}]
    set y [amp::stack n $y 0.7 1.2 {vbnc vss} {vbnc} {vbnc}]

    # reference resistors, one above the other so that their end buses stay apart
    lassign [amp::resistor rrefn 2.0 [expr {$y + 1.0}] 28 vss vrefn] xres y
    lassign [amp::resistor rrefp 2.0 [expr {$y + 2.0}] 28 vrefp vdda] xres y
    set ynmos [expr {$y + 1.5}]

    # PMOS on VDDA: tail, sources, cascodes, then the bias and the replica
    set ypmos [expr {$ynmos + 2.5}]
    set y [amp::stack p $ypmos 11.2 0.5 [amp::single tail vdda 28] [amp::repeat ibias 28] {tail}]
    set y [amp::tie n $y]
    lassign [amp::pair yn yp vdda 21] strips owner
    set y [amp::stack p $y 5.6 0.5 $strips [amp::repeat ibias 42] {yn yp}]
    set y [amp::tie n $y]
    set y [amp::stack p $y 5.6 0.5 $strips [amp::repeat ibias 42] {yn yp}]
    set y [amp::tie n $y]
    set y [amp::stack2 p $y 6.0 0.3 \
        [list [amp::single outn yn 42] [amp::repeat gpn 42] {outn yn}] \
        [list [amp::single outp yp 42] [amp::repeat gpp 42] {outp yp}]]
    set y [amp::tie n $y]
    set y [amp::stack p $y 8.0 0.5 {vbn vdda ibias vdda vbnc} {ibias ibias ibias ibias} {vbn ibias vbnc}]
    set y [amp::tie n $y]
    set y [amp::stack p $y 8.0 0.5 {vrefn vdda} {ibias} {vrefn}]
    set y [amp::stack p $y 2.0 1.0 {vbpc vdda} {vbpc} {vbpc}]
    set y [amp::tie n $y]
    set y [amp::stack p $y 10.4 0.5 {rt vdda} {ibias} {rt}]
    set y [amp::tie n $y]
    set y [amp::stack p $y 5.6 0.5 [amp::single yr vdda 3] {ibias ibias ibias} {yr}]
    set yvdda [amp::stack p $y 4.5 0.3 {yr vcmfb_ref yr vcmfb_ref yr} {gpn gpn gpp gpp} {vcmfb_ref}]

    # input pair in the tail's own well, the replica's input device in one on rt
    set ytail [expr {$yvdda + 3.5}]
    lassign [amp::pair xn xp tail 28] strips owner
    set ytailtop [amp::stack p $ytail 7.0 0.13 $strips [amp::gates_of $owner inp inn] {xn xp}]
    set yrt [expr {$ytailtop + 3.5}]
    set ytop [amp::stack p $yrt 7.0 0.13 {rt xr rt} {vss vss} {xr}]

    set xr [expr {max([amp::xmax], $xres)}]
    amp::ties -1.2 [expr {$xr + 1.2}]
    amp::ring p vss -1.2 0.0 [expr {$xr + 1.2}] $ynmos
    amp::ring n vdda -1.2 [expr {$ypmos - 0.8}] [expr {$xr + 1.2}] [expr {$yvdda + 0.5}]
    amp::rect nwell -1.6 [expr {$ypmos - 1.2}] [expr {$xr + 1.6}] [expr {$yvdda + 0.9}]
    amp::ring n tail -1.2 [expr {$ytail - 0.8}] [expr {$xr + 1.2}] [expr {$ytailtop + 0.5}]
    amp::rect nwell -1.6 [expr {$ytail - 1.2}] [expr {$xr + 1.6}] [expr {$ytailtop + 0.9}]
    amp::ring n rt -1.2 [expr {$yrt - 0.8}] [expr {$xr + 1.2}] [expr {$ytop + 0.5}]
    amp::rect nwell -1.6 [expr {$yrt - 1.2}] [expr {$xr + 1.6}] [expr {$ytop + 0.9}]

    # decoupling of the CMFB reference above the wells, top plate on vcmfb_ref
    set a [expr {sqrt(100.0 / 1.5 * 7)}]
    set ycap [expr {$ytop + 4.0}]
    set xcap [amp::mim cref $a 0.0 $ycap [expr {$ytop + 2.0}] vcmfb_ref vss]

    amp::spines {vss xn outn gnn gpn yn inp vbn vcmfb ibias tail nrep nrefp vrefp} \
        {vdda xp outp gnp gpp yp inn vbnc vbpc vrefn rt yr xr vcmfb_ref} \
        {vdda vss inp inn outp outn ibias vcmfb gnp gnn gpp gpn xp xn yp yn vbn vbnc vbpc
         vrefn vrefp vcmfb_ref} -1.6 [expr {max($xr, $xcap)}] [expr {$ycap + $a + 3.0}]
}
