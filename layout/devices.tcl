# Device placement and wiring helpers
#
# Units are Magic's internal grid, 5 nm (magscale 1 2 on sky130A). Devices are the kit's own
# Magic device cells (sky130::*_draw through magic::gencell_makecell); their contacts are read
# back from the saved cell so that wires land on them.

snap internal

proc um {value} {
    return [expr {int(round($value * 200.0))}]
}

# paint one rectangle
proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# rectangles of one layer in a saved cell
proc mag_rects {path layer} {
    set rects {}
    set inside 0
    set stream [open $path]
    foreach line [split [read $stream] "\n"] {
        if {[string match "<< *" $line]} {
            set inside [expr {$line eq "<< $layer >>"}]
        } elseif {$inside && [string match "rect *" $line]} {
            lappend rects [lrange $line 1 4]
        }
    }
    close $stream
    return $rects
}

# make a kit MOS cell and read its contacts
#   type: nfet or pfet (g5v0d10v5); w is one finger's width in um
#   returns a dict: cell, stripes (x1 y1 x2 y2 of each source/drain contact, left to right),
#   gates (poly contacts), ring (x1 y1 x2 y2 of the guard ring's outer edge)
proc mos_cell {type w nf options builddir} {
    set name sky130::sky130_fd_pr__${type}_g5v0d10v5
    set cell [magic::gencell_makecell $name w $w l 0.5 nf $nf {*}$options]
    load $cell
    save $builddir/$cell.mag
    set path $builddir/$cell.mag
    if {$type eq "nfet"} {
        set diffc mvndiffc
        set tap mvpsubdiff
    } else {
        set diffc mvpdiffc
        set tap mvnsubdiff
    }
    set stripes [lsort -integer -index 0 [mag_rects $path $diffc]]
    set gates [lsort -integer -index 0 [mag_rects $path polycont]]
    set x1 1000000; set y1 1000000; set x2 -1000000; set y2 -1000000
    foreach r [mag_rects $path $tap] {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [dict create cell $cell stripes $stripes gates $gates ring [list $x1 $y1 $x2 $y2]]
}

# place a device cell with its origin at x y; returns the device dict moved to x y
proc place {parent device instance x y} {
    load $parent
    box $x $y $x $y
    getcell [dict get $device cell] child 0 0 parent $x $y
    identify $instance
    set moved {}
    foreach key {stripes gates} {
        set list {}
        foreach r [dict get $device $key] {
            lassign $r a b c d
            lappend list [list [expr {$a + $x}] [expr {$b + $y}] [expr {$c + $x}] [expr {$d + $y}]]
        }
        dict set moved $key $list
    }
    lassign [dict get $device ring] a b c d
    dict set moved ring [list [expr {$a + $x}] [expr {$b + $y}] [expr {$c + $x}] [expr {$d + $y}]]
    return $moved
}

# centre x of the k-th source/drain contact or gate contact
proc stripe_x {device k} {
    lassign [lindex [dict get $device stripes] $k] a b c d
    return [expr {($a + $c) / 2}]
}
proc gate_x {device k} {
    lassign [lindex [dict get $device gates] $k] a b c d
    return [expr {($a + $c) / 2}]
}
proc gate_y {device k} {
    lassign [lindex [dict get $device gates] $k] a b c d
    return [expr {($b + $d) / 2}]
}

# via1 with its metal1 and metal2 pads, centred at x y
proc via1 {x y} {
    rect metal1 [expr {$x - 26}] [expr {$y - 32}] [expr {$x + 26}] [expr {$y + 32}]
    rect metal2 [expr {$x - 32}] [expr {$y - 26}] [expr {$x + 32}] [expr {$y + 26}]
    rect via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
}

# via2 with its metal2 and metal3 pads, centred at x y
proc via2 {x y} {
    rect metal2 [expr {$x - 37}] [expr {$y - 37}] [expr {$x + 37}] [expr {$y + 37}]
    rect metal3 [expr {$x - 33}] [expr {$y - 33}] [expr {$x + 33}] [expr {$y + 33}]
    rect via2 [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
}

# VSS rail on y = 0 and VIN rail on y = top, metal1 over the guard rings' contacts
proc rails {width top} {
    rect metal1 0 [um -0.27] $width [um 0.26]
    rect metal1 0 [expr {$top - [um 0.26]}] $width [expr {$top + [um 0.27]}]
}

# source or drain contact k into a rail
proc to_rail {device k rail_y} {
    lassign [lindex [dict get $device stripes] $k] a b c d
    set x [expr {($a + $c) / 2}]
    if {$rail_y < $b} {
        rect metal1 [expr {$x - 23}] $rail_y [expr {$x + 23}] [expr {$b + 10}]
    } else {
        rect metal1 [expr {$x - 23}] [expr {$d - 10}] [expr {$x + 23}] $rail_y
    }
}

# source or drain contact k onto metal2 at height y within the contact
proc stripe_via {device k where} {
    lassign [lindex [dict get $device stripes] $k] a b c d
    set x [expr {($a + $c) / 2}]
    switch $where {
        low {set y [expr {$b + 40}]}
        high {set y [expr {$d - 40}]}
        default {set y [expr {($b + $d) / 2}]}
    }
    via1 $x $y
    return [list $x $y]
}

# metal2 line between two points, vertical then horizontal
proc wire2 {x1 y1 x2 y2} {
    rect metal2 [expr {$x1 - 14}] [expr {min($y1, $y2) - 14}] [expr {$x1 + 14}] [expr {max($y1, $y2) + 14}]
    rect metal2 [expr {min($x1, $x2) - 14}] [expr {$y2 - 14}] [expr {max($x1, $x2) + 14}] [expr {$y2 + 14}]
}

# gate contacts of one device joined, and a metal1 line from them to height y
proc gate_stub {device y} {
    set first [lindex [dict get $device gates] 0]
    set last [lindex [dict get $device gates] end]
    rect metal1 [expr {[lindex $first 0] - 12}] [expr {[lindex $first 1] - 6}] \
        [expr {[lindex $last 2] + 12}] [expr {[lindex $last 3] + 6}]
    set x [expr {[gate_x $device 0] / 2 + [gate_x $device end] / 2}]
    rect metal1 [expr {$x - 30}] [gate_y $device 0] [expr {$x + 30}] $y
    return $x
}

# gate line of a column: joins the NMOS and PMOS gate contacts
proc gate_line {n p} {
    gate_stub $p [gate_y $n 0]
    return [gate_stub $n [gate_y $p 0]]
}

# via3 with its metal3 and metal4 pads, centred at x y
proc via3 {x y} {
    rect metal3 [expr {$x - 32}] [expr {$y - 38}] [expr {$x + 32}] [expr {$y + 38}]
    rect metal4 [expr {$x - 33}] [expr {$y - 33}] [expr {$x + 33}] [expr {$y + 33}]
    rect via3 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
}

# make a kit MIM capacitor cell; returns the cell, its bottom plate's metal3 outline and its
# top plate's contact (metal4 over it). Read in place: a MIM cell saved and placed again does
# not read back.
proc mim_cell {w l builddir} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $l]
    load $cell
    foreach {key layer} {bottom metal3 top mimcapcontact} {
        select top cell
        select clear
        select area $layer
        dict set result $key [select bbox]
    }
    select clear
    dict set result cell $cell
    return $result
}

# via1 and via2 stacked at x y
proc via_stack {x y} {
    via1 $x $y
    via2 $x $y
}

# metal3 track from x1 to x2 at height y
proc track3 {x1 x2 y} {
    rect metal3 [expr {$x1 - 35}] [expr {$y - 35}] [expr {$x2 + 35}] [expr {$y + 35}]
}

# port label at x y on a small piece of the layer drawn in the current cell, over a wire of
# that layer (LVS reads labels on the top cell's own shapes)
proc pin {name layer x y} {
    rect $layer [expr {$x - 14}] [expr {$y - 14}] [expr {$x + 14}] [expr {$y + 14}]
    box $x $y $x $y
    label $name c $layer
    port make
}
