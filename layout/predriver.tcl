# Predriver layout
#
# NMOS row at the bottom on the VSS rail, PMOS row at the top on the VIN rail, one column a
# gate net, so that each column's gate is one metal1 line. The channel between the rows holds
# the gate lines, the drains on metal2 and the four fan-out nets on metal3.

set builddir [lindex $argv end]
source [file join [file dirname [info script]] devices.tcl]

cellname create predriver

# devices, one finger's width in um
set n_opts {botc 0 viagb 100}
set p_opts {topc 0 viagt 100}
foreach {name type w nf} {
    M1 nfet 1 1    M2 pfet 2 1
    M3 nfet 2 1    M4 pfet 4 1
    M5 nfet 1 1    M6 pfet 2 1
    M7 nfet 1 1    M8 pfet 2 1
    M9 nfet 2 1    M11 pfet 4 2
    M10 nfet 2 1   M12 pfet 4 2
    M14 nfet 4 1   M16 pfet 4 1
    M13 nfet 4 1   M15 pfet 4 1
    M17 nfet 4 2   M18 pfet 8 2
    M19 nfet 4 2   M20 pfet 8 2
} {
    if {$type eq "nfet"} {set options $n_opts} else {set options $p_opts}
    set cell($name) [mos_cell $type $w $nf $options $builddir]
}

# columns: NMOS and PMOS sharing a gate net
set columns {
    {M1 M2} {M3 M4} {M5 M6} {M7 M8} {M9 M11} {M10 M12} {M14 M16} {M13 M15} {M17 M18} {M19 M20}
}
set gap [um 0.6]

# column centres, each as wide as its wider guard ring
set x 0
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
set width [expr {$x - $gap}]

# rows: NMOS rings on y = 0, PMOS rings hanging from the top
set n_top 0
set p_height 0
foreach column $columns {
    lassign $column n p
    lassign [dict get $cell($n) ring] a b c d
    set n_top [expr {max($n_top, $d - $b)}]
    lassign [dict get $cell($p) ring] a b c d
    set p_height [expr {max($p_height, $d - $b)}]
}
set channel [expr {$n_top + [um 0.5]}]
set track(inner) [expr {$channel + [um 0.4]}]
set track(A) [expr {$track(inner) + [um 0.7]}]
set track(AD) [expr {$track(A) + [um 0.7]}]
set track(PUN) [expr {$track(AD) + [um 0.7]}]
set track(PDN) [expr {$track(PUN) + [um 0.7]}]
set top [expr {$track(PDN) + [um 1.5] + $p_height}]

load predriver
set index 0
foreach column $columns centre $centres {
    lassign $column n p
    lassign [dict get $cell($n) ring] a b c d
    set dev($n) [place predriver $cell($n) $n $centre [expr {-$b}]]
    lassign [dict get $cell($p) ring] a b c d
    set dev($p) [place predriver $cell($p) $p $centre [expr {$top - $d}]]
    set col($n) $centre
    set col($p) $centre
}
load predriver

# supply rails and one well over the PMOS row
rails $width $top
set well_bottom $top
foreach column $columns {
    lassign [dict get $dev([lindex $column 1]) ring] a b c d
    set well_bottom [expr {min($well_bottom, $b)}]
}
rect nwell [um -0.33] [expr {$well_bottom - [um 0.33]}] [expr {$width + [um 0.33]}] [expr {$top + [um 0.33]}]

# gate lines
foreach column $columns {
    lassign $column n p
    set gate($n) [gate_line $dev($n) $dev($p)]
}

# sources on the rails
set vss [um 0.26]
set vin [expr {$top - [um 0.26]}]
foreach name {M1 M3 M5 M7 M9 M10 M14} {to_rail $dev($name) 0 $vss}
foreach name {M2 M4 M6 M8 M16 M15} {to_rail $dev($name) 0 $vin}
foreach name {M17 M19} {to_rail $dev($name) 0 $vss; to_rail $dev($name) 2 $vss}
foreach name {M12 M18 M20} {to_rail $dev($name) 0 $vin; to_rail $dev($name) 2 $vin}

# inverter chain: drains joined across the channel, each into the next gate
foreach {n p next} {M1 M2 M3   M3 M4 M5   M5 M6 M7   M7 M8 -} {
    lassign [stripe_via $dev($n) 1 mid] x y1
    lassign [stripe_via $dev($p) 1 mid] x y2
    wire2 $x $y1 $x $y2
    if {$next ne "-"} {
        wire2 $x $track(inner) $gate($next) $track(inner)
        via1 $gate($next) $track(inner)
    }
}

# fan-out of A and AD on metal3
set a_drain [expr {[stripe_x $dev(M3) 1]}]
via2 $a_drain $track(A)
track3 $a_drain $gate(M13) $track(A)
via_stack $gate(M9) $track(A)
via_stack $gate(M13) $track(A)
set ad_drain [expr {[stripe_x $dev(M7) 1]}]
via2 $ad_drain $track(AD)
track3 $ad_drain $gate(M14) $track(AD)
via_stack $gate(M10) $track(AD)
via_stack $gate(M14) $track(AD)

# NOR: M9 and M10 pull PUN down, M12 then M11 pull it up through NOR1
lassign [stripe_via $dev(M9) 1 mid] x9 y
wire2 $x9 $y $x9 $track(PUN)
lassign [stripe_via $dev(M10) 1 mid] x10 y
wire2 $x10 $y $x10 $track(PUN)
via2 $x10 $track(PUN)
lassign [stripe_via $dev(M11) 0 low] xl y_low
lassign [stripe_via $dev(M11) 2 low] xr y_low
wire2 $xl $y_low $xr $y_low
wire2 $xr $y_low $x9 $track(PUN)
lassign [stripe_via $dev(M11) 1 high] x11 y_high
lassign [stripe_via $dev(M12) 1 high] x12 y_high
wire2 $x11 $y_high $x12 $y_high

# NAND: M14 then M13 pull PDN down through NAND1, M15 and M16 pull it up
lassign [stripe_via $dev(M14) 1 mid] x14 y14
lassign [stripe_via $dev(M13) 0 mid] x13 y13
wire2 $x14 $y14 $x13 $y13
lassign [stripe_via $dev(M13) 1 mid] xn yn
lassign [stripe_via $dev(M15) 1 mid] xp yp
wire2 $xn $yn $xn $yp
via2 $xn $track(PDN)
lassign [stripe_via $dev(M16) 1 mid] x16 y16
wire2 $x16 $y16 $x16 $track(PDN)
via2 $x16 $track(PDN)

# final inverters: gates from PUN and PDN, outputs on metal2
foreach {n p net} {M17 M18 PUN M19 M20 PDN} {
    set x [expr {$gate($n) - [um 0.5]}]
    rect metal1 [expr {$x - 30}] [expr {$track($net) - 30}] $gate($n) [expr {$track($net) + 30}]
    via_stack $x $track($net)
    lassign [stripe_via $dev($n) 1 mid] xo y1
    lassign [stripe_via $dev($p) 1 mid] xo y2
    wire2 $xo $y1 $xo $y2
    set out($n) $xo
}
track3 $x9 [expr {$gate(M17) - [um 0.5]}] $track(PUN)
via2 $x9 $track(PUN)
track3 [stripe_x $dev(M16) 1] [expr {$gate(M19) - [um 0.5]}] $track(PDN)

# ports
pin VIN metal1 [expr {$width / 2}] $top
pin VSS metal1 [expr {$width / 2}] 0
pin IN metal1 $gate(M1) $track(A)
pin PU metal2 $out(M17) $track(inner)
pin PD metal2 $out(M19) $track(inner)

select top cell
puts "predriver: [expr {$width / 200.0}] x [expr {($top + [um 0.6]) / 200.0}] um"
drc catchup
drc check
drc catchup
puts "predriver: Magic DRC errors [drc list count total]"
gds write $builddir/predriver.gds
quit -noprompt
