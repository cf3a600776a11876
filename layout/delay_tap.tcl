# Delay line tap cell
#
# One delay cell and its tap buffer on a channel of their own, kept short because the delay
# cell's X node crosses it twice. The cell abuts its neighbours in a line: the rails, the NB and
# PB bias tracks and the input-to-output chain run edge to edge at the same heights. The tap
# leaves on metal2 up to y = tap_edge, at the same place in every cell, and the cell's output
# runs on up to y = out_top, where the timing core's logic picks it up.

# devices, one finger's width in um; the starving pair is 2 um long
proc delay_tap_devices {builddir} {
    set n_opts {botc 0 viagb 100}
    set p_opts {topc 0 viagt 100}
    foreach {name type w nf options} [list \
        M4 nfet 4.35 1 [concat $n_opts {l 2}]   M1 pfet 4.25 2 [concat $p_opts {l 2}] \
        M3 nfet 1 1 $n_opts    M2 pfet 2 1 $p_opts \
        M5 nfet 1.5 2 $n_opts  M6 pfet 3 2 $p_opts \
        B1N nfet 1 1 $n_opts   B1P pfet 2 1 $p_opts \
        B2N nfet 2 1 $n_opts   B2P pfet 4 1 $p_opts \
    ] {
        dict set cells $name [mos_cell $type $w $nf $options $builddir]
    }
    return $cells
}

# heights of the channel's tracks and of the PMOS rail (top)
proc delay_tap_tracks {cells} {
    set n_top 0
    set p_height 0
    foreach {n p} {M4 M1 M3 M2 M5 M6 B1N B1P B2N B2P} {
        lassign [dict get $cells $n ring] a b c d
        set n_top [expr {max($n_top, $d - $b)}]
        lassign [dict get $cells $p ring] a b c d
        set p_height [expr {max($p_height, $d - $b)}]
    }
    set channel [expr {$n_top + [um 0.5]}]
    dict set track inner [expr {$channel + [um 0.4]}]
    dict set track NB [expr {[dict get $track inner] + [um 0.7]}]
    dict set track chain [expr {[dict get $track NB] + [um 0.7]}]
    dict set track PB [expr {[dict get $track chain] + [um 0.7]}]
    dict set track top [expr {[dict get $track PB] + [um 1.5] + $p_height}]
    return $track
}

# draw the cell; returns its width and where its tap and output lines run
proc delay_tap_cell {builddir cells out_top tap_edge} {
    foreach name [dict keys $cells] {
        set cell($name) [dict get $cells $name]
    }
    set mim [mim_cell 1.8 1.8 $builddir]

    # columns, half a gap at each edge so that abutted cells keep a whole gap
    set columns {{M4 M1} {M3 M2} {M5 M6} {B1N B1P} {B2N B2P}}
    set gap [um 0.6]
    set x [expr {$gap / 2}]
    set centres {}
    foreach column $columns {
        set half 0
        foreach name $column {
            lassign [dict get $cell($name) ring] a b c d
            set half [expr {max($half, -$a, $c)}]
        }
        lappend centres [expr {$x + $half}]
        set x [expr {$x + 2 * $half + $gap}]
    }
    set width [expr {$x - $gap / 2}]

    array set track [delay_tap_tracks $cells]
    set top $track(top)

    cellname create delay_tap
    foreach column $columns centre $centres {
        lassign $column n p
        lassign [dict get $cell($n) ring] a b c d
        set dev($n) [place delay_tap $cell($n) $n $centre [expr {-$b}]]
        lassign [dict get $cell($p) ring] a b c d
        set dev($p) [place delay_tap $cell($p) $p $centre [expr {$top - $d}]]
    }
    load delay_tap

    # rails and well, edge to edge
    rails $width $top
    set well_bottom $top
    foreach column $columns {
        lassign [dict get $dev([lindex $column 1]) ring] a b c d
        set well_bottom [expr {min($well_bottom, $b)}]
    }
    rect nwell [um -0.33] [expr {$well_bottom - [um 0.33]}] [expr {$width + [um 0.33]}] [expr {$top + [um 0.33]}]
    set vss [um 0.26]
    set vin [expr {$top - [um 0.26]}]

    # sources on the rails
    foreach name {M4 M5 B1N B2N} {to_rail $dev($name) 0 $vss}
    to_rail $dev(M5) 2 $vss
    foreach name {M1 M6 B1P B2P} {to_rail $dev($name) 0 $vin}
    foreach name {M1 M6} {to_rail $dev($name) 2 $vin}

    # bias tracks into the starving gates
    set x [gate_stub $dev(M4) $track(NB)]
    via_stack $x $track(NB)
    set x [gate_stub $dev(M1) $track(PB)]
    via_stack $x $track(PB)
    track3 0 $width $track(NB)
    track3 0 $width $track(PB)

    # starved inverter: N1 and N2 join the starving devices to the switching pair
    lassign [stripe_via $dev(M2) 0 mid] x2 y
    set x1 [stripe_x $dev(M1) 1]
    via1 $x1 $y
    wire2 $x1 $y $x2 $y
    lassign [stripe_via $dev(M3) 0 mid] x3 y
    set x4 [stripe_x $dev(M4) 1]
    via1 $x4 $y
    wire2 $x4 $y $x3 $y

    # gate lines; X lands beside the M5 and M6 gate line, whose column carries OUT up its middle
    foreach {n p} {M3 M2 M5 M6 B1N B1P B2N B2P} {
        set gate($n) [gate_line $dev($n) $dev($p)]
    }
    set x [expr {$gate(M5) - [um 0.5]}]
    rect metal1 [expr {$x - 30}] [expr {$track(inner) - 30}] $gate(M5) [expr {$track(inner) + 30}]
    set gate(M5) $x

    # X, OUT and the tap buffer's middle node: drains joined across the channel, each into the next gate
    foreach {n p next} {M3 M2 M5   M5 M6 B1N   B1N B1P B2N   B2N B2P -} {
        lassign [stripe_via $dev($n) 1 mid] x y1
        set drain_y($n) $y1
        lassign [stripe_via $dev($p) 1 mid] x y2
        if {$n eq "M5"} {set y2 $out_top}
        wire2 $x $y1 $x $y2
        set drain($n) $x
        if {$next ne "-"} {
            wire2 $x $track(inner) $gate($next) $track(inner)
            via1 $gate($next) $track(inner)
        }
    }

    # chain: IN from the left edge, OUT to the right edge
    via_stack $gate(M3) $track(chain)
    track3 0 $gate(M3) $track(chain)
    via2 $drain(M5) $track(chain)
    track3 $drain(M5) $width $track(chain)

    # tap out through the top edge
    set tap_x $drain(B2N)
    lassign [stripe_via $dev(B2P) 1 mid] x y
    rect metal2 [expr {$tap_x - 14}] $y [expr {$tap_x + 14}] $tap_edge

    # MIM from X to VSS over the tap buffer's NMOS
    lassign [dict get $mim bottom] a b c d
    set mim_x [expr {([lindex $centres 3] + [lindex $centres 4]) / 2}]
    set mim_y [expr {[um 0.6] - $b}]
    box $mim_x $mim_y $mim_x $mim_y
    getcell [dict get $mim cell] child 0 0 parent $mim_x $mim_y
    identify C1
    load delay_tap
    set x_bottom [expr {$mim_x + $c - [um 0.15]}]
    rect metal3 [expr {$x_bottom - 35}] 0 [expr {$x_bottom + 35}] [expr {$mim_y + $b + 10}]
    via_stack $x_bottom 0
    lassign [dict get $mim top] a b c d
    set y_top [expr {$mim_y + ($b + $d) / 2}]
    via3 $drain(M3) $y_top
    via2 $drain(M3) $y_top
    rect metal3 [expr {$drain(M3) - 50}] [expr {$y_top - 50}] [expr {$drain(M3) + 50}] [expr {$y_top + 50}]
    rect metal2 [expr {$drain(M3) - 37}] [expr {$y_top - 37}] [expr {$drain(M3) + 37}] $drain_y(M3)
    rect metal4 [expr {$drain(M3) - 33}] [expr {$y_top - 33}] [expr {$mim_x + ($a + $c) / 2}] [expr {$y_top + 33}]

    return [dict create width $width tap_x $tap_x out_x $drain(M5)]
}
