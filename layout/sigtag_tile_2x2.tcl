# sigtag_tile_2x2: four drawn tiles abutted at the array pitch, checked for DRC and for the lines that must join

set out [file normalize build/layout/2x2]
file delete -force $out
file mkdir $out
file copy [file normalize build/layout/sigtag_tile.mag] $out
cd $out

# pitch from the tile's abutment box
set file [open sigtag_tile.mag]
set text [read $file]
close $file
if {![regexp {string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $text -> x1 y1 x2 y2]} {
    puts "Error: build/layout/sigtag_tile.mag has no abutment box"
    exit 1
}
regexp {timestamp (\d+)} $text -> stamp
set across [expr {$x2 - $x1}]
set upward [expr {$y2 - $y1}]

# Tiles repeat straight across and mirror upward, so the vertical edges alternate between a
# shared vdd rail and a shared vss rail. Each edge gets its own arrangement: the upright tiles
# sit below the mirrored ones in the first and above them in the second.
set arrangements {
    sigtag_tile_2x2_vdd {0 1}
    sigtag_tile_2x2_vss {1 0}
}

proc writeArrangement {name flips} {
    global across upward x1 y1 x2 y2 stamp
    set file [open $name.mag w]
    puts $file "magic\ntech sky130A\nmagscale 1 2\ntimestamp $stamp"
    foreach row {0 1} flip $flips {
        foreach column {0 1} {
            set dx [expr {$column * $across - $x1}]
            if {$flip} {
                set transform "1 0 $dx 0 -1 [expr {($row + 1) * $upward + $y1}]"
            } else {
                set transform "1 0 $dx 0 1 [expr {$row * $upward - $y1}]"
            }
            puts $file "use sigtag_tile t$row$column\ntimestamp $stamp\ntransform $transform\nbox $x1 $y1 $x2 $y2"
        }
    }
    puts $file "<< end >>"
    close $file
}

# Nets are read from the extraction of a flat copy, whose labels Magic prefixes with the
# instance name (t01.bl0). The copy loses its taps first, because the extraction joins every
# p-tap through the substrate and every n-tap through a shared n-well, which would join the
# rails for us.
proc find {name} {
    while {[dict exists $::parent $name] && [dict get $::parent $name] ne $name} {
        set name [dict get $::parent $name]
    }
    return $name
}

proc readNets {name} {
    load $name
    flatten ${name}_flat
    load ${name}_flat
    select top cell
    foreach layer {psubdiff psubdiffcont nsubdiff nsubdiffcont} { erase $layer }
    extract all
    set ::parent {}
    set file [open ${name}_flat.ext]
    foreach line [split [read $file] \n] {
        if {[regexp {^equiv "([^"]+)" "([^"]+)"} $line -> first second]} {
            set first [find $first]
            set second [find $second]
            if {$first ne $second} { dict set ::parent $first $second }
        }
    }
    close $file
}

proc joined {first second} { expr {[find $first] eq [find $second]} }

proc checkArrangement {name flips} {
    set problems {}

    # bit and search lines join upward, word lines and both rails across
    set columnLines {}
    foreach line {bl blb sl slb} {
        for {set bit 0} {$bit < 4} {incr bit} { lappend columnLines $line$bit }
    }
    foreach column {0 1} {
        foreach net $columnLines {
            if {![joined t0$column.$net t1$column.$net]} { lappend problems "$net of t0$column and t1$column" }
        }
    }
    foreach row {0 1} {
        foreach net {wl0 wl1 vdd vss} {
            if {![joined t${row}0.$net t${row}1.$net]} { lappend problems "$net of t${row}0 and t${row}1" }
        }
    }
    set rail [expr {[lindex $flips 1] ? "vdd" : "vss"}]
    foreach column {0 1} {
        if {![joined t0$column.$rail t1$column.$rail]} { lappend problems "$rail of t0$column and t1$column" }
    }

    # No node may join two labelled nets, nor a cell's own net to another tile.
    set classes {}
    foreach node [dict keys $::parent] { dict lappend classes [find $node] $node }
    dict for {root nodes} $classes {
        set nets {}
        set owners {}
        foreach node [lsort -unique [concat $root $nodes]] {
            if {![regexp {^(t\d\d)\.([^.#]+)$} $node -> tile net]} continue
            dict lappend nets $net $tile
            if {[regexp {^(xe\d_b\d_|match_)} $net]} { lappend owners $tile }
        }
        if {[dict size $nets] > 1} { lappend problems "one node holds [join [dict keys $nets] {, }]" }
        if {[llength [lsort -unique $owners]] > 1} {
            lappend problems "[dict keys $nets] joins tiles [join [lsort -unique $owners] { and }]"
        }
    }
    return $problems
}

set report {}
set failures 0
if {[catch {
    drc off
    drc style drc(full)
    foreach {name flips} $arrangements {
        writeArrangement $name $flips
        load $name
        select top cell
        set unit [cif scale out]
        drc check
        drc catchup
        set errors [drc listall count total]
        readNets $name
        set problems [checkArrangement $name $flips]
        set shared [expr {[lindex $flips 1] ? "vdd" : "vss"}]
        lappend report [format "%s (2 x 2 at %.3f x %.3f um, shared %s rail): Magic drc(full) errors %d, joins %s" \
            $name [expr {$across * $unit}] [expr {$upward * $unit}] $shared $errors \
            [expr {[llength $problems] ? "missing or wrong" : "complete"}]]
        foreach problem $problems { lappend report "  not joined as drawn: $problem" }
        if {$errors > 0 || [llength $problems] > 0} { incr failures }
    }
} problem]} {
    puts "Error: $problem"
    exit 1
}

set file [open sigtag_tile_2x2.report w]
puts $file [join $report \n]
close $file
puts [join $report \n]
if {$failures} {
    puts "Error: $failures arrangements fail"
    exit 1
}
quit -noprompt
