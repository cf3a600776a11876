# Timing core layout
#
# One strip: NMOS on the VSS rail at the bottom, PMOS on the VIN rail at the top, and a channel
# between them in which every net of the logic has a metal3 track of its own. Each column is an
# NMOS and a PMOS on one gate net, whose gate line crosses the channel on metal1 and lands on the
# gate net's track. Drains reach their tracks on metal2. The two delay lines are five tap cells
# each, abutted in the same orientation, so that the taps match by construction. A tap cell has
# a short channel and a VIN rail of its own under the logic's tracks; each tap leaves through
# the top edge at the same place in its cell.

set builddir [lindex $argv end]
source [file join [file dirname [info script]] devices.tcl]
source [file join [file dirname [info script]] delay_tap.tcl]

# logic columns: gate net, NMOS {w nf l} and its contacts' nets left to right, the same for the
# PMOS; "-" for no device, "~" marks a node between two devices of one row
set bias {
    {IB      -            {}               {2 1 2}   {VIN IB}}
    {IB      -            {}               {2 1 2}   {VIN NB}}
    {NB      {1 1 2}      {VSS NB}         -         {}}
}
set latch {
    {RST     {1 1}        {VSS RSTB}       {2 1}     {VIN RSTB}}
    {CMP     {1 1}        {VSS Q}          {4 1}     {VIN ~q}}
    {QB      {1 1}        {VSS Q}          {4 1}     {~q Q}}
    {RST     {1 1}        {VSS QB}         {4 1}     {VIN ~qb}}
    {Q       {1 1}        {VSS QB}         {4 1}     {~qb QB}}
    {Q       {2 1}        {VSS ~rq}        {2 1}     {VIN REQB}}
    {RSTB    {2 1}        {~rq REQB}       {2 1}     {VIN REQB}}
    {REQB    {1 1}        {VSS REQ}        {2 1}     {VIN REQ}}
}
set commands {
    {REQB    {1 1}        {VSS HS_SET}     {4 1}     {VIN ~hss}}
    {LS_OKB  {1 1}        {VSS HS_SET}     {4 1}     {~hss HS_SET}}
    {REQ     {1 1}        {VSS HS_CLR}     {4 1}     {VIN ~hsc}}
    {HS4_OFF {1 1}        {VSS HS_CLR}     {4 1}     {~hsc HS_CLR}}
    {HS_CLR  {1 1}        {VSS HS_ON}      {4 1}     {VIN ~hso}}
    {HS_ONB  {1 1}        {VSS HS_ON}      {4 1}     {~hso HS_ON}}
    {HS_SET  {1 1}        {VSS HS_ONB}     {4 1}     {VIN ~hsob}}
    {HS_ON   {1 1}        {VSS HS_ONB}     {4 1}     {~hsob HS_ONB}}
    {REQ     {1 1}        {VSS LS_SET}     {4 1}     {VIN ~lss}}
    {HS_OKB  {1 1}        {VSS LS_SET}     {4 1}     {~lss LS_SET}}
    {REQB    {1 1}        {VSS LS_CLR}     {4 1}     {VIN ~lsc}}
    {LS4_OFF {1 1}        {VSS LS_CLR}     {4 1}     {~lsc LS_CLR}}
    {LS_CLR  {1 1}        {VSS LS_ON}      {4 1}     {VIN ~lso}}
    {LS_ONB  {1 1}        {VSS LS_ON}      {4 1}     {~lso LS_ON}}
    {LS_SET  {1 1}        {VSS LS_ONB}     {4 1}     {VIN ~lsob}}
    {LS_ON   {1 1}        {VSS LS_ONB}     {4 1}     {~lsob LS_ONB}}
}
set sensors {
    {HS4_GATE {1 1 4}     {VSS HS4_ONS}    {4 2}     {VIN HS4_ONS VIN}}
    {HS4_ONS {1 1}        {VSS HS4_OFF}    {2 1}     {VIN HS4_OFF}}
    {LS4_GATE {2 2}       {VSS LS4_OFFS VSS} {1 1 4} {VIN LS4_OFFS}}
    {LS4_OFFS {1 1}       {VSS LS4_ONS}    {2 1}     {VIN LS4_ONS}}
    {LS4_ONS {1 1}        {VSS LS4_OFF}    {2 1}     {VIN LS4_OFF}}
}
set step {
    {HS_ON   {1 1}        {VSS S1}         {2 1}     {VIN S1}}
    {S1      {1.5 2}      {VSS S2 VSS}     {3 2}     {VIN S2 VIN}}
    {S2      {2 4}        {VSS HS_STEP VSS HS_STEP VSS} {4 4} {VIN HS_STEP VIN HS_STEP VIN}}
}
set high_off {
    {HS_ON   {1 1}        {VSS HSA}        {6 1}     {VIN ~ha1}}
    {H0      {1 1}        {VSS HSA}        {6 1}     {~ha1 ~ha2}}
    {H1      {1 1}        {VSS HSA}        {6 1}     {~ha2 HSA}}
    {H2      {1 1}        {VSS HSB}        {6 1}     {VIN ~hb1}}
    {H3      {1 1}        {VSS HSB}        {6 1}     {~hb1 ~hb2}}
    {H4      {1 1}        {VSS HSB}        {6 1}     {~hb2 HSB}}
    {HSA     {3 1}        {VSS ~hn1}       {2 1}     {VIN HS_ALLOFFB}}
    {HSB     {3 1}        {~hn1 ~hn2}      {2 1}     {VIN HS_ALLOFFB}}
    {HS4_OFF {3 1}        {~hn2 HS_ALLOFFB} {2 1}    {VIN HS_ALLOFFB}}
    {HS_ALLOFFB {1 1}     {VSS HS_ALLOFF}  {2 1}     {VIN HS_ALLOFF}}
    {HS_ALLOFF {1 1}      {VSS HS_OKB}     {2 1}     {VIN HS_OKB}}
}
set low_off {
    {LS_ONB  {3 1}        {VSS ~la1}       {2 1}     {VIN LSAB}}
    {L0      {3 1}        {~la1 ~la2}      {2 1}     {VIN LSAB}}
    {L1      {3 1}        {~la2 LSAB}      {2 1}     {VIN LSAB}}
    {L2      {3 1}        {VSS ~lb1}       {2 1}     {VIN LSBB}}
    {L3      {3 1}        {~lb1 ~lb2}      {2 1}     {VIN LSBB}}
    {L4      {3 1}        {~lb2 LSBB}      {2 1}     {VIN LSBB}}
    {LSAB    {1 1}        {VSS LS_ALLOFF}  {6 1}     {VIN ~ln1}}
    {LSBB    {1 1}        {VSS LS_ALLOFF}  {6 1}     {~ln1 ~ln2}}
    {LS4_ONS {1 1}        {VSS LS_ALLOFF}  {6 1}     {~ln2 LS_ALLOFF}}
    {LS_ALLOFF {1 1}      {VSS LS_OKB}     {2 1}     {VIN LS_OKB}}
}

# strip, left to right
set strip [list \
    columns [concat $bias $latch $commands $sensors $step] \
    line HS \
    columns $high_off \
    columns $low_off \
    line LS]

# tracks, bottom to top: the tap cell's own four, then the lines' outputs right above the tap
# cells (H and L side by side), each between two shields, then one a logic net
set nets {
    CMP RST RSTB Q QB REQB REQ LS_OKB HS_OKB HS4_OFF LS4_OFF
    HS_SET HS_CLR HS_ON HS_ONB LS_SET LS_CLR LS_ON LS_ONB
    HS4_GATE HS4_ONS LS4_GATE LS4_OFFS LS4_ONS S1 S2 HS_STEP
    HSA HSB HS_ALLOFFB HS_ALLOFF LSAB LSBB LS_ALLOFF
}

# device cells
set n_opts {botc 0 viagb 100}
set p_opts {topc 0 viagt 100}
proc spec_cell {type spec options builddir} {
    global made
    lassign $spec w nf l
    if {$l eq ""} {set l 0.5}
    set key "$type $w $nf $l"
    if {![info exists made($key)]} {
        set made($key) [mos_cell $type $w $nf [concat $options [list l $l]] $builddir]
    }
    return $made($key)
}
set tap_cells [delay_tap_devices $builddir]
array set tap_track [delay_tap_tracks $tap_cells]
set n_top 0
set p_height 0
foreach {kind item} $strip {
    if {$kind ne "columns"} continue
    foreach column $item {
        lassign $column gate n_spec n_nets p_spec p_nets
        if {$n_spec ne "-"} {
            lassign [dict get [spec_cell nfet $n_spec $n_opts $builddir] ring] a b c d
            set n_top [expr {max($n_top, $d - $b)}]
        }
        if {$p_spec ne "-"} {
            lassign [dict get [spec_cell pfet $p_spec $p_opts $builddir] ring] a b c d
            set p_height [expr {max($p_height, $d - $b)}]
        }
    }
}

# channel: the bias tracks at the tap cell's heights, the logic above the tap cells
if {$n_top + [um 0.5] > $tap_track(inner)} {error "a logic NMOS reaches into the tap cell's channel"}
set pitch [um 0.7]
set track(NB) $tap_track(NB)
set track(chain) $tap_track(chain)
set track(IB) $tap_track(PB)
set y [expr {$tap_track(top) + [um 0.5]}]
set shields {}
for {set k 0} {$k < 5} {incr k} {
    set y [expr {$y + $pitch}]
    lappend shields $y
    set y [expr {$y + $pitch}]
    set track(H$k) $y
    set track(L$k) $y
}
set out_top [expr {$y + [um 0.3]}]
set y [expr {$y + $pitch}]
lappend shields $y
foreach net $nets {
    set y [expr {$y + $pitch}]
    set track($net) $y
}
set top [expr {$y + [um 1.5] + $p_height}]
set vss [um 0.26]
set vin [expr {$top - [um 0.26]}]

# tap cell, drawn once on this channel
set tap [delay_tap_cell $builddir $tap_cells $out_top [expr {$top + [um 0.6]}]]
set tap_width [dict get $tap width]

cellname create timing_core
load timing_core

# where each net meets its track
proc reach {net x} {
    global reaches
    lappend reaches($net) $x
}

# one logic column at centre x
proc column {index x column} {
    global builddir n_opts p_opts top track vss vin locals
    lassign $column gate n_spec n_nets p_spec p_nets
    set devices {}
    if {$n_spec ne "-"} {
        set cell [spec_cell nfet $n_spec $n_opts $builddir]
        lassign [dict get $cell ring] a b c d
        lappend devices [place timing_core $cell N$index $x [expr {-$b}]] $n_nets n
    }
    if {$p_spec ne "-"} {
        set cell [spec_cell pfet $p_spec $p_opts $builddir]
        lassign [dict get $cell ring] a b c d
        lappend devices [place timing_core $cell P$index $x [expr {$top - $d}]] $p_nets p
    }
    load timing_core

    # contacts: rails, nodes within a row, or a metal2 line into the channel
    set channel_x {}
    foreach {device nets row} $devices {
        set k 0
        foreach net $nets {
            set stripe_x [stripe_x $device $k]
            if {$net eq "VSS"} {
                to_rail $device $k $vss
            } elseif {$net eq "VIN"} {
                to_rail $device $k $vin
            } elseif {[string index $net 0] eq "~"} {
                if {$row eq "n"} {set where low} else {set where high}
                lassign [stripe_via $device $k $where] sx sy
                lappend locals($net) $sx $sy
            } else {
                lassign [stripe_via $device $k mid] sx sy
                wire2 $sx $sy $sx $track($net)
                via2 $sx $track($net)
                reach $net $sx
                lappend channel_x $sx $row $net
            }
            incr k
        }
    }

    # NMOS and PMOS lines into the channel must not meet unless they are one net
    foreach {x1 row1 net1} $channel_x {
        foreach {x2 row2 net2} $channel_x {
            if {$row1 ne $row2 && abs($x1 - $x2) < 80 && $net1 ne $net2} {
                error "column $index: $net1 and $net2 cross the channel at one place"
            }
        }
    }

    # gate line, its via beside it where a drain line runs up the middle
    if {[llength $devices] == 6} {
        set gate_x [gate_line [lindex $devices 0] [lindex $devices 3]]
    } else {
        set gate_x [gate_stub [lindex $devices 0] $track($gate)]
    }
    set via_x $gate_x
    foreach {sx row net} $channel_x {
        if {abs($sx - $gate_x) < 80} {set via_x [expr {$gate_x - [um 0.5]}]}
    }
    if {$via_x != $gate_x} {
        foreach {sx row net} $channel_x {
            if {abs($sx - $via_x) < 80} {error "column $index: no room for the gate via"}
        }
        rect metal1 [expr {$via_x - 30}] [expr {$track($gate) - 30}] $gate_x [expr {$track($gate) + 30}]
    }
    via_stack $via_x $track($gate)
    reach $gate $via_x
}

# place the strip
set gap [um 0.6]
set x $gap
set index 0
foreach {kind item} $strip {
    if {$kind eq "columns"} {
        foreach column $item {
            lassign $column gate n_spec n_nets p_spec p_nets
            set half 0
            if {$n_spec ne "-"} {
                lassign [dict get [spec_cell nfet $n_spec $n_opts $builddir] ring] a b c d
                set half [expr {max($half, -$a, $c)}]
            }
            if {$p_spec ne "-"} {
                lassign [dict get [spec_cell pfet $p_spec $p_opts $builddir] ring] a b c d
                set half [expr {max($half, -$a, $c)}]
            }
            column $index [expr {$x + $half}] $column
            set x [expr {$x + 2 * $half + $gap}]
            incr index
        }
        set x [expr {$x + $gap}]
    } else {
        # line input from its net's track, on metal2 beside the first cell
        if {$item eq "HS"} {set input HS_ON; set output H} else {set input LS_ONB; set output L}
        set jumper [expr {$x - $gap}]
        lappend line_spans $jumper
        wire2 $jumper $track(chain) $jumper $track($input)
        via2 $jumper $track(chain)
        via2 $jumper $track($input)
        reach $input $jumper
        track3 $jumper $x $track(chain)
        # five taps and a sixth cell as the fifth one's load, as the next cell is for the others
        for {set k 0} {$k < 6} {incr k} {
            box $x 0 $x 0
            getcell delay_tap child 0 0 parent $x 0
            identify X${item}$k
            load timing_core
            if {$k < 5} {
                set out_x [expr {$x + [dict get $tap out_x]}]
                via2 $out_x $track($output$k)
                reach $output$k $out_x
                set tap_x($item$k) [expr {$x + [dict get $tap tap_x]}]
            }
            set x [expr {$x + $tap_width}]
        }

        # the line's VIN rail up to the strip's, and the shields between the outputs' tracks on it
        set strap [expr {$x - [um 0.3]}]
        via1 $strap $tap_track(top)
        via1 $strap $top
        rect metal2 [expr {$strap - 50}] $tap_track(top) [expr {$strap + 50}] $top
        foreach shield $shields {via2 $strap $shield}
        set x [expr {$x + 3 * $gap}]
        lappend line_spans $x
    }
}
set width [expr {$x - $gap}]

# rails, the logic's wells, bias tracks through both lines
rails $width $top
# the logic's well only where there is logic: over a line there is no PMOS and no well tap
set well_x [um -0.33]
foreach {line_start line_end} $line_spans {
    if {$line_start > $well_x} {
        rect nwell $well_x [expr {$top - $p_height - [um 0.33]}] $line_start [expr {$top + [um 0.33]}]
    }
    set well_x [expr {$line_end - $gap}]
}
foreach net {IB NB} {
    reach $net $width
}

# static shields on VIN between the lines' output tracks, the whole strip long: each output sees
# the same two quiet neighbours, where side by side each saw its neighbours switch at other times
# and the outer two had one neighbour fewer (steps 5 % apart along a line)
foreach shield $shields {
    track3 0 $width $shield
}

# the lines' outputs as long as the longest, each lengthened away from its logic, so that
# every tap cell drives the same load
foreach side {H L} {
    set longest 0
    for {set k 0} {$k < 5} {incr k} {
        set xs [lsort -integer $reaches($side$k)]
        set longest [expr {max($longest, [lindex $xs end] - [lindex $xs 0])}]
    }
    for {set k 0} {$k < 5} {incr k} {
        set xs [lsort -integer $reaches($side$k)]
        set extra [expr {$longest - ([lindex $xs end] - [lindex $xs 0])}]
        if {$side eq "H"} {
            track3 [expr {[lindex $xs 0] - $extra}] [lindex $xs end] $track($side$k)
        } else {
            track3 [lindex $xs 0] [expr {[lindex $xs end] + $extra}] $track($side$k)
        }
        unset reaches($side$k)
    }
}

# tracks, each from its first to its last contact
foreach net [array names reaches] {
    set xs [lsort -integer $reaches($net)]
    set x2 [expr {max([lindex $xs end], [lindex $xs 0] + [um 0.4])}]
    if {$x2 != [lindex $xs end]} {puts "timing_core: $net meets its track at one place"}
    track3 [lindex $xs 0] $x2 $track($net)
}

# nodes within a row on metal2
foreach net [array names locals] {
    set xs {}
    foreach {sx sy} $locals($net) {lappend xs $sx; set y $sy}
    set xs [lsort -integer $xs]
    wire2 [lindex $xs 0] $y [lindex $xs end] $y
}

# bias decoupling: one MIM at each end of the strip, its top plate on the bias and its bottom
# plate on the rail that the bias is referred to (IB at the left on VIN, NB at the right on VSS).
# The tracks run on to a via3 outside the plate and metal4 takes them to the top contact.
set mim [mim_cell 30 30 $builddir]
load timing_core
lassign [dict get $mim bottom] a b c d
lassign [dict get $mim top] ta tb tc td
set mim_y [expr {($top - $b - $d) / 2}]
set reach_x(IB) [um -1.5]
set reach_x(NB) [expr {$width + [um 1.5]}]
set mim_x(IB) [expr {$reach_x(IB) - [um 1.0] - $c}]
set mim_x(NB) [expr {$reach_x(NB) + [um 1.0] - $a}]
set rail_y(IB) $top
set rail_y(NB) 0
foreach net {IB NB} {
    set mx $mim_x($net)
    box $mx $mim_y $mx $mim_y
    getcell [dict get $mim cell] child 0 0 parent $mx $mim_y
    identify C$net
    load timing_core
    set vx $reach_x($net)
    set vy $track($net)
    track3 [expr {min($vx, [lindex [lsort -integer $reaches($net)] 0])}] [expr {max($vx, [lindex [lsort -integer $reaches($net)] end])}] $vy
    via3 $vx $vy
    set cx [expr {$mx + ($ta + $tc) / 2}]
    set cy [expr {$mim_y + ($tb + $td) / 2}]
    rect metal4 $cx [expr {$vy - 33}] $vx [expr {$vy + 33}]
    rect metal4 [expr {$cx - 100}] [expr {$vy - 33}] [expr {$cx + 100}] $cy
    # bottom plate to its rail: a metal3 strap at the plate's outer edge and a via stack on the rail
    if {$net eq "IB"} {set bx [expr {$mx + $a + [um 0.5]}]} else {set bx [expr {$mx + $c - [um 0.5]}]}
    rect metal3 [expr {$bx - 35}] [expr {min($rail_y($net), $mim_y + $b + 10)}] [expr {$bx + 35}] \
        [expr {max($rail_y($net), $mim_y + $d - 10)}]
    via_stack $bx $rail_y($net)
}
# rails on to the plates' outer edges
set left [expr {$mim_x(IB) + $a}]
set right [expr {$mim_x(NB) + $c}]
rect metal1 $left [um -0.27] $right [um 0.26]
rect metal1 $left [expr {$top - [um 0.26]}] $right [expr {$top + [um 0.27]}]

# ports
pin VIN metal1 [expr {$width / 2}] $top
pin VSS metal1 [expr {$width / 2}] 0
foreach net {CMP RST IB HS4_GATE LS4_GATE HS_STEP} {
    pin $net metal3 [lindex [lsort -integer $reaches($net)] 0] $track($net)
}
for {set k 0} {$k < 5} {incr k} {
    pin HS_TAP$k metal2 $tap_x(HS$k) [expr {$top + [um 0.45]}]
    pin LS_TAP$k metal2 $tap_x(LS$k) [expr {$top + [um 0.45]}]
}

select top cell
puts "timing_core: [expr {($right - $left) / 200.0}] x [expr {($top + [um 0.6]) / 200.0}] um, [array size reaches] tracks"
drc catchup
drc check
drc catchup
puts "timing_core: Magic DRC errors [drc list count total]"
gds write $builddir/timing_core.gds
quit -noprompt
