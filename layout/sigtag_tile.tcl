# sigtag_tile: two entries by four bits of the STG DICE match cell, drawn in Magic and read back for its drain groups

set out [file normalize build/layout]
file mkdir $out
cd $out
foreach old [glob -nocomplain sigtag_tile.*] { file delete $old }

# group rows
# A strip is one diffusion: its left edge, its width, its channel length, then nodes and gates in turn.
# Group 2 is group 1 with a and c and b and d exchanged, except for the tristate gates.
set group1 {
    n {
        {0.135 2.0  0.15 bl wl a}
        {1.375 1.68 0.15 a b vss a d}
        {3.295 2.0  0.15 d wl blb}
        {4.535 0.42 0.15 match sl down1 b vss}
    }
    p {
        {1.375 1.68 0.25 a d vdd a b}
        {4.535 2.0  0.2  match slb up1 d vdd}
    }
}
set group2 {
    n {
        {0.135 2.0  0.15 bl wl c}
        {1.375 1.68 0.15 c d vss c b}
        {3.295 2.0  0.15 b wl blb}
        {4.535 0.42 0.15 match slb down2 c vss}
    }
    p {
        {1.375 1.68 0.25 c b vdd c d}
        {4.535 2.0  0.2  match sl up2 a vdd}
    }
}

# metal2 columns of a bit, from its left edge
# a, b, c, d and match cross the other entry's row, so each entry has its own. c has no terminal
# in its group 1 row and only runs there to carry as much wire as a, b and d.
set columns {
    bl 0.23 c1 0.66 d0 1.09 c0 1.52 b0 1.95 d1 2.38 a0 2.81 b1 3.24 a1 3.67
    blb 4.10 match0 4.53 match1 4.96 slb 5.39 sl 5.82
}

# How far c's column runs past a's via in the group 1 row, for entries 0 and 1. These set c's
# capacitance level with a, b and d, which the read-back checks, and need retuning after a resize.
set cReach {-1.45 2.6}

# floor plan (um)
set bitPitch 6.12
set nLevels 4
set pLevels 3

# The row height follows the widest strip of each side, so resized devices move the rails.
proc widest {side} {
    set widths {}
    foreach strips [list $::group1 $::group2] {
        foreach strip [dict get $strips $side] { lappend widths [lindex $strip 1] }
    }
    tcl::mathfunc::max {*}$widths
}
set nTop [expr {0.48 + [widest n]}]
set nLevel0 [expr {$nTop + 0.275}]
set pLevel0 [expr {$nLevel0 + 0.4 * ($nLevels - 1) + 0.6 + 0.4 * ($pLevels - 1)}]
set pBottom [expr {$pLevel0 + 0.32}]
set rowHeight [expr {$pBottom + [widest p] + 0.475}]
set rowGap 0.84
set left -1.4
set right [expr {4 * $bitPitch + 1.3}]
set wordJoins {-0.45 -0.91}
set supplies [list vdd [expr {4 * $bitPitch + 0.35}] vss [expr {4 * $bitPitch + 0.85}]]

# Rows bottom to top, as {entry group bottom upside-down}: group 1 of entry 0, group 1 of entry 1,
# group 2 of entry 0, group 2 of entry 1. Flipping rows 1 and 2 makes the two groups of each cell
# mirror images and lets rows 0 and 1 share an n-well; rows 1 and 2 then meet with unlike taps,
# hence the gap between them.
set rows [list \
    [list 0 1 0 0] \
    [list 1 1 $rowHeight 1] \
    [list 0 2 [expr {2 * $rowHeight + $rowGap}] 1] \
    [list 1 2 [expr {3 * $rowHeight + $rowGap}] 0]]
set top [expr {4 * $rowHeight + $rowGap}]

# drawing in the frame of one row
set frame {0 0 0}
set cuts {}
set points {}

proc absolute {x y} {
    lassign $::frame ox oy flip
    if {$flip} { set y [expr {$::rowHeight - $y}] }
    list [expr {$ox + $x}] [expr {$oy + $y}]
}

proc paintBox {layer xa ya xb yb} {
    box values {*}[lmap value [list [expr {min($xa, $xb)}] [expr {min($ya, $yb)}] \
        [expr {max($xa, $xb)}] [expr {max($ya, $yb)}]] { format %.3f $value }]
    paint $layer
}

proc drawRect {layer x1 y1 x2 y2} {
    paintBox $layer {*}[absolute $x1 $y1] {*}[absolute $x2 $y2]
}

# Contacts and vias are painted last, over the layers that they join.
proc drawCut {layer x y half} {
    lappend ::cuts [list $layer {*}[absolute [expr {$x - $half}] [expr {$y - $half}]] \
        {*}[absolute [expr {$x + $half}] [expr {$y + $half}]]]
}

proc drawLabel {text layer x y} {
    lassign [absolute $x $y] xa ya
    box values {*}[lmap value [list $xa $ya $xa $ya] { format %.3f $value }]
    label $text c $layer
}

proc channelLevel {side k} {
    if {$side eq "n"} { expr {$::nLevel0 + 0.4 * $k} } else { expr {$::pLevel0 - 0.4 * $k} }
}

# name of a cell's net in the tile, and the metal2 column that carries it
proc tileNet {net entry bit} {
    switch -- $net {
        bl - blb - sl - slb { return $net$bit }
        match { return match_e${entry}_b$bit }
        default { return xe${entry}_b${bit}_$net }
    }
}

proc columnOf {net entry} {
    if {$net in {a b c d match}} { set net $net$entry }
    dict get $::columns $net
}

# One diffusion strip. Gates and contacted nodes that lead into the channel are added to terms.
proc drawStrip {side x0 width length items uses cell termsName} {
    upvar $termsName terms
    if {$side eq "n"} {
        lassign [list [expr {$::nTop - $width}] $::nTop ndiff ndiffc vss 0] y1 y2 diff contact rail railY
    } else {
        lassign [list $::pBottom [expr {$::pBottom + $width}] pdiff pdiffc vdd $::rowHeight] y1 y2 diff contact rail railY
    }
    set count [expr {max(1, int(($width + 0.05) / 0.34))}]
    set middle [expr {($y1 + $y2) / 2}]
    set low [expr {$middle - 0.17 * ($count - 1)}]
    set high [expr {$middle + 0.17 * ($count - 1)}]

    # A node between two gates that nothing else in the group uses needs no contact. A gate
    # longer than 0.15 um pushes its neighbours out by half the extra length each side, so the
    # gaps to the contacts and to a series gate stay as drawn at 0.15 um.
    set last [expr {[llength $items] - 1}]
    set x [expr {$x0 + 0.145}]
    set places {}
    for {set i 0} {$i <= $last} {incr i} {
        set node [expr {$i - $i % 2}]
        set open [expr {$node > 0 && $node < $last && [dict get $uses [lindex $items $node]] == 1}]
        if {$i > 0} { set x [expr {$x + ($open ? 0.165 : 0.265) + $length / 2}] }
        lappend places [list [lindex $items $i] $x $open]
    }
    drawRect $diff $x0 $y1 [expr {$x + 0.145}] $y2

    for {set i 0} {$i <= $last} {incr i} {
        lassign [lindex $places $i] net x open
        if {$i % 2} {
            drawRect poly [expr {$x - $length / 2}] [expr {$y1 - 0.13}] [expr {$x + $length / 2}] [expr {$y2 + 0.13}]
            lappend terms [list $net $x gate $y1 $y2 $length]
        } elseif {$open} {
            # no metal on this node, so its name goes on the diffusion
            drawLabel ${cell}_$net $diff $x $middle
        } else {
            for {set y $low} {$y <= $high + 0.01} {set y [expr {$y + 0.34}]} { drawCut $contact $x $y 0.085 }
            if {$net eq $rail} {
                drawRect li [expr {$x - 0.085}] $railY [expr {$x + 0.085}] \
                    [expr {$side eq "n" ? $high + 0.165 : $low - 0.165}]
            } else {
                lappend terms [list $net $x contact $low $high]
            }
        }
    }
}

# Each net gets one metal1 track in the channel, from its terminals to its metal2 column,
# and the tracks are packed onto the fewest levels. Level 0 of the n side is the word line.
proc routeSide {side entry bit terms} {
    set nets {}
    foreach term $terms { dict lappend nets [lindex $term 0] $term }
    set spans {}
    dict for {net list} $nets {
        if {$net eq "wl"} {
            foreach term $list { joinTerminal $side $term [channelLevel n 0] }
            continue
        }
        set x [columnOf $net $entry]
        set xs [concat $x [lmap term $list { lindex $term 1 }]]
        lappend spans [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $net $x]
    }
    set ends [expr {$side eq "n" ? 1e9 : {}}]
    foreach span [lsort -real -index 0 $spans] {
        lassign $span low high net x
        set k 0
        while {$k < [llength $ends] && [lindex $ends $k] + 0.5 > $low} { incr k }
        if {$k == [llength $ends]} { lappend ends $high } else { lset ends $k $high }
        set y [channelLevel $side $k]
        drawRect m1 [expr {$low - 0.17}] [expr {$y - 0.13}] [expr {$high + 0.17}] [expr {$y + 0.13}]
        drawCut via1 $x $y 0.13
        dict lappend ::points [tileNet $net $entry $bit] [absolute $x $y]
        foreach term [dict get $nets $net] { joinTerminal $side $term $y }
    }
    if {[llength $ends] > ($side eq "n" ? $::nLevels : $::pLevels)} {
        error "the $side side of xe${entry}_b$bit needs [llength $ends] metal1 levels"
    }
}

proc joinTerminal {side term y} {
    lassign $term net x kind low high length
    set toward [expr {$side eq "n" ? 1 : -1}]
    if {$kind eq "contact"} {
        set end [expr {$side eq "n" ? $low : $high}]
        drawRect li [expr {$x - 0.085}] [expr {$end - 0.165 * $toward}] [expr {$x + 0.085}] [expr {$y + 0.085 * $toward}]
    } else {
        set edge [expr {$side eq "n" ? $high : $low}]
        # the stem keeps the gate's length, since a narrower one leaves a notch under a long gate
        drawRect poly [expr {$x - $length / 2}] $edge [expr {$x + $length / 2}] $y
        drawRect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
        drawRect li [expr {$x - 0.085}] [expr {$y - 0.175}] [expr {$x + 0.085}] [expr {$y + 0.175}]
        drawCut polycont $x $y 0.085
    }
    drawCut mcon $x $y 0.085
}

proc drawGroup {entry bit strips} {
    set cell xe${entry}_b$bit
    set uses {}
    foreach side {n p} {
        foreach strip [dict get $strips $side] {
            foreach item [lrange $strip 3 end] { dict incr uses $item }
        }
    }
    foreach side {n p} {
        set terms {}
        foreach strip [dict get $strips $side] {
            drawStrip $side {*}[lrange $strip 0 2] [lrange $strip 3 end] $uses $cell terms
        }
        routeSide $side $entry $bit $terms
    }
}

# supply rails, taps and n-well of one row
proc drawRails {} {
    global left right rowHeight pBottom
    foreach {y diff contact} [list 0 psubdiff psc $rowHeight nsubdiff nsc] {
        drawRect $diff [expr {$left + 0.2}] [expr {$y - 0.205}] [expr {$right - 0.2}] [expr {$y + 0.205}]
        drawRect li [expr {$left + 0.2}] [expr {$y - 0.165}] [expr {$right - 0.2}] [expr {$y + 0.165}]
        drawRect m1 $left [expr {$y - 0.33}] $right [expr {$y + 0.33}]
        for {set x [expr {$left + 0.5}]} {$x < $right - 0.4} {set x [expr {$x + 0.5}]} {
            drawCut $contact $x $y 0.085
            drawCut mcon $x $y 0.085
        }
    }
    drawRect nwell $left [expr {$pBottom - 0.18}] $right [expr {$rowHeight + 0.385}]
}

proc drawTile {} {
    global rows bitPitch group1 group2 wordJoins supplies top right rowHeight
    foreach row $rows {
        lassign $row entry groupNumber bottom flip
        set ::frame [list 0 $bottom $flip]
        drawRails
        set x [lindex $wordJoins $entry]
        set y [channelLevel n 0]
        drawRect m1 $::left [expr {$y - 0.13}] $right [expr {$y + 0.13}]
        drawCut via1 $x $y 0.13
        dict lappend ::points wl$entry [absolute $x $y]
        foreach name {vdd vss} y [list $rowHeight 0] {
            set x [dict get $supplies $name]
            drawCut via1 $x $y 0.13
            dict lappend ::points $name [absolute $x $y]
        }
        for {set bit 0} {$bit < 4} {incr bit} {
            set ::frame [list [expr {$bit * $bitPitch}] $bottom $flip]
            drawGroup $entry $bit [set group$groupNumber]
        }
    }

    # match lines on metal3 to the right edge, entry 0 over row 0 and entry 1 over row 3
    set ::frame {0 0 0}
    foreach entry {0 1} row {0 3} {
        for {set bit 0} {$bit < 4} {incr bit} {
            set x [expr {$bit * $bitPitch + [columnOf match $entry]}]
            set y [expr {[lindex $rows $row 2] + 1.2 + $bit}]
            drawRect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
            drawRect m3 [expr {$x - 0.17}] [expr {$y - 0.17}] $right [expr {$y + 0.17}]
            drawCut via2 $x $y 0.14
            dict lappend ::points match_e${entry}_b$bit [list $x $y]
            drawLabel match_e${entry}_b$bit m3 [expr {$right - 0.1}] $y
        }
    }

    # metal2 columns: bit and search lines run from edge to edge, the others span their vias
    # c reaches the row of a, b and d on its own column, to carry the same wire
    dict for {name places} $::points {
        set x [lindex $places 0 0]
        set ys [lmap place $places { lindex $place 1 }]
        set reach 0
        if {[regexp {^(xe(\d)_b\d)_c$} $name -> cell entry]} {
            lappend ys {*}[lmap place [dict get $::points ${cell}_a] { lindex $place 1 }]
            set reach [lindex $::cReach $entry]
        }
        set low [expr {[tcl::mathfunc::min {*}$ys] - 0.16 - $reach}]
        set high [expr {[tcl::mathfunc::max {*}$ys] + 0.16}]
        if {[regexp {^(bl|blb|sl|slb)\d$} $name]} { lassign [list 0 $top] low high }
        drawRect m2 [expr {$x - 0.13}] $low [expr {$x + 0.13}] $high
        if {[string match xe* $name]} {
            drawLabel $name m2 $x [expr {$low + 0.05}]
        } elseif {![string match match* $name]} {
            drawLabel $name m2 $x [expr {$high - 0.05}]
        }
    }
    foreach cut $::cuts { paintBox {*}$cut }
}

# reading the drawing back

proc placeOf {x y} {
    foreach row $::rows {
        lassign $row entry group bottom
        set bit [expr {int(floor($x / $::bitPitch))}]
        if {$y >= $bottom && $y < $bottom + $::rowHeight && $bit >= 0 && $bit < 4} {
            return [list $entry $group $bit]
        }
    }
}

proc gap {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set dx [expr {max(0, max($ax1, $bx1) - min($ax2, $bx2))}]
    set dy [expr {max(0, max($ay1, $by1) - min($ay2, $by2))}]
    expr {hypot($dx, $dy)}
}

proc addCapacitance {name net value} {
    upvar $name capacitance
    if {[dict exists $capacitance $net]} { set value [expr {[dict get $capacitance $net] + $value}] }
    dict set capacitance $net $value
}

proc readBack {drcCount} {
    set unit [expr {round([cif scale out] * 1e6) / 1e6}]

    # Diffusion rectangles and the outline come from the saved layout, not from the tables above.
    set file [open sigtag_tile.mag]
    set layer {}
    set outline {1e9 1e9 -1e9 -1e9}
    set diffusion {}
    set terminals {}
    foreach line [split [read $file] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {$layer eq "checkpaint" || ![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} continue
        set box [lmap value [list $x1 $y1 $x2 $y2] { expr {$value * $unit} }]
        lassign $outline ox1 oy1 ox2 oy2
        set outline [list [expr {min($ox1, [lindex $box 0])}] [expr {min($oy1, [lindex $box 1])}] \
            [expr {max($ox2, [lindex $box 2])}] [expr {max($oy2, [lindex $box 3])}]]
        if {$layer in {ndiff pdiff ndiffc pdiffc}} {
            lappend terminals [list $layer $box]
            set place [placeOf [expr {([lindex $box 0] + [lindex $box 2]) / 2}] [expr {([lindex $box 1] + [lindex $box 3]) / 2}]]
            if {$place ne ""} { dict lappend diffusion $place $box }
        }
    }
    close $file
    lassign $outline ox1 oy1 ox2 oy2
    set area [expr {($ox2 - $ox1) * ($oy2 - $oy1)}]

    # Source and drain pieces by net and diffusion type. The channels are nmos and pmos paint, so
    # each diffusion rectangle lies in one terminal, and Magic names its net.
    set pieces {}
    foreach terminal $terminals {
        lassign $terminal layer box
        lassign $box x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2}]
        set y [expr {($y1 + $y2) / 2}]
        box values {*}[lmap value [list [expr {$x - 0.005}] [expr {$y - 0.005}] [expr {$x + 0.005}] \
            [expr {$y + 0.005}]] { format %.3f $value }]
        select area $layer
        set net [lindex [getnode] 0]
        set type [expr {[string index $layer 0] eq "n" ? "n" : "p"}]
        dict lappend pieces [list $net $type] $box
    }
    select clear

    # Each device record gives its model, the corner of its gate and its terminal nets. Node
    # records carry the capacitance to substrate and cap records the coupling, both in aF.
    set drains {}
    set warnings {}
    set devices 0
    set capacitance {}
    set file [open sigtag_tile.ext]
    foreach line [split [read $file] \n] {
        if {[regexp {^node "([^"]+)" \S+ (\S+)} $line -> net value]} {
            addCapacitance capacitance $net $value
            continue
        }
        if {[regexp {^cap "([^"]+)" "([^"]+)" (\S+)} $line -> first second value]} {
            foreach net [list $first $second] { addCapacitance capacitance $net $value }
            continue
        }
        if {![regexp {^device \S+ (\S+) (-?\d+) (-?\d+)} $line -> model gx gy]} continue
        incr devices
        lassign [lmap word [regexp -all -inline {"[^"]*"} $line] { string trim $word \" }] body gate source drain
        set type [expr {[string match *nfet* $model] ? "n" : "p"}]
        set place [placeOf [expr {$gx * $unit}] [expr {$gy * $unit}]]
        if {$place eq ""} {
            lappend warnings "a $model at ([expr {$gx * $unit}], [expr {$gy * $unit}]) lies in no cell"
            continue
        }
        lassign $place entry group bit
        set cell xe${entry}_b$bit
        foreach net [list $source $drain] {
            if {[regexp {^match_e(\d)_b(\d)$} $net -> e b]} {
                set name match
            } elseif {![regexp {^xe(\d)_b(\d)_(\w+)$} $net -> e b name]} {
                if {[string match *#* $net]} { lappend warnings "$cell group $group has a $type+ drain on the unnamed net $net" }
                continue
            }
            if {"xe${e}_b$b" ne $cell} {
                lappend warnings "$cell group $group has a $type+ drain on $net"
            } else {
                dict set drains $cell $group $name $type 1
            }
        }
    }
    close $file

    set lines [list "# Generated by layout/sigtag_tile.tcl from the drawn geometry; do not edit" \
        [format "area_um2 %.2f" $area]]
    set report [list "sigtag_tile, read back from build/layout/sigtag_tile.mag and .ext" \
        [format "outline %.3f x %.3f um, area %.2f um2" [expr {$ox2 - $ox1}] [expr {$oy2 - $oy1}] $area] \
        [format "pitch %.3f x %.3f um, abutted straight across and mirrored upward" \
            [expr {$::right - $::left}] $::top] \
        "devices $devices" "Magic drc(full) errors $drcCount" ""]
    set unbalanced {}
    set worstTile 0
    foreach entry {0 1} {
        for {set bit 0} {$bit < 4} {incr bit} {
            set cell xe${entry}_b$bit
            set least 1e9
            foreach a [dict get $diffusion [list $entry 1 $bit]] {
                foreach b [dict get $diffusion [list $entry 2 $bit]] { set least [expr {min($least, [gap $a $b])}] }
            }
            lappend lines [format "diffusion_spacing %s %.3f" $cell $least]
            set summary [format "%s diffusion spacing %.3f um, drain spacing" $cell $least]

            # storage pairs, a to c and b to d, by diffusion type
            foreach {pair first second} {ac a c bd b d} {
                foreach type {n p} {
                    set from [list ${cell}_$first $type]
                    set to [list ${cell}_$second $type]
                    if {![dict exists $pieces $from] || ![dict exists $pieces $to]} {
                        lappend warnings "$cell has no $type+ drain on $first or on $second"
                        continue
                    }
                    set least 1e9
                    foreach a [dict get $pieces $from] {
                        foreach b [dict get $pieces $to] { set least [expr {min($least, [gap $a $b])}] }
                    }
                    lappend lines [format "drain_spacing %s %s %s %.3f" $cell $pair $type $least]
                    append summary [format " %s %s+ %.3f" $pair $type $least]
                }
            }
            append summary " um"

            # node capacitance, every extracted capacitor on the net; c is to be within 10% of a, b and d
            set node {}
            foreach net {a b c d} {
                if {![dict exists $capacitance ${cell}_$net]} {
                    lappend warnings "the extraction has no node ${cell}_$net"
                    dict set node $net 0
                    continue
                }
                dict set node $net [expr {[dict get $capacitance ${cell}_$net] / 1000.0}]
            }
            set worst 0
            foreach net {a b d} {
                set other [dict get $node $net]
                if {$other > 0} { set worst [expr {max($worst, abs([dict get $node c] / $other - 1))}] }
            }
            # Reported, not fatal: the planted faults move a gate between c and a and must still build.
            if {$worst > 0.1} { lappend unbalanced $cell }
            set worstTile [expr {max($worstTile, $worst)}]
            append summary [format " | C a %.2f b %.2f c %.2f d %.2f fF, c within %.1f%%" \
                {*}[dict values $node] [expr {100 * $worst}]]
            foreach group {1 2} {
                set held {}
                foreach net {a b c d match up1 down1 up2 down2} {
                    foreach type {n p} {
                        if {[dict exists $drains $cell $group $net $type]} {
                            lappend lines "drain $cell $group $net $type"
                            lappend held $net$type
                        }
                    }
                }
                append summary " | group $group: [join $held { }]"
            }
            lappend report $summary
        }
    }
    lappend report "" [format "node c against a, b and d: worst %.1f%%, %s" [expr {100 * $worstTile}] \
        [expr {[llength $unbalanced] ? "outside 10% in [join $unbalanced {, }]" : "every cell within 10%"}]]
    lappend report {*}[lmap warning $warnings { string cat "warning: " $warning }]

    set file [open sigtag_tile.nodes w]
    puts $file [join $lines \n]
    close $file
    set file [open sigtag_tile.report w]
    puts $file [join $report \n]
    close $file
    puts [join $report \n]
    return [llength $warnings]
}

if {[catch {
    drc off
    units microns
    cellname rename (UNNAMED) sigtag_tile
    load sigtag_tile
    drawTile

    # the abutment box, which the 2 x 2 check reads back for the pitch
    box values $left 0 $right $top
    units internal
    property FIXED_BBOX [box values]
    units microns
    select top cell
    save sigtag_tile
    gds write sigtag_tile

    drc style drc(full)
    drc check
    drc catchup
    set drcCount [drc list count total]
    extract all
    set warnings [readBack $drcCount]
    if {$drcCount > 0 || $warnings > 0} { error "$drcCount DRC errors and $warnings warnings" }
} problem]} {
    puts "Error: $problem"
    exit 1
}
quit -noprompt
