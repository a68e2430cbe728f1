proc columns_of {placed parity} {
    set result {}
    set count [llength [dict get $placed columns]]
    for {set i $parity} {$i < $count} {incr i 2} {
        lappend result $i
    }
    return $result
}

proc half_width {info} {
    lassign [dict get $info extent] x1 y1 x2 y2
    return [expr {max(-$x1, $x2)}]
}

# a row holds one centred device or a mirrored pair, 2 um apart
proc row_half_width {infos} {
    set info [lindex $infos 0]
    if {[llength $infos] == 1} {
        return [half_width $info]
    }
    return [expr {200 + 2 * [half_width $info]}]
}

proc place_row {y_top infos names} {
    set info [lindex $infos 0]
    lassign [dict get $info extent] x1 y1 x2 y2
    set y [expr {$y_top - $y2}]
    if {[llength $infos] == 1} {
        set placed [list [place $info [lindex $names 0] 0 $y]]
    } else {
        set x [expr {200 + [half_width $info]}]
        set placed [list [place $info [lindex $names 0] [expr {-$x}] $y] \
                        [place $info [lindex $names 1] $x $y]]
    }
    return [list $placed [expr {$y + $y1 - 400}]]
}

# one row a device pair, the left device wired to the left channel and the
# right one to the right channel
proc place_pair {y_top left right names} {
    set top 0
    set bottom 0
    foreach info [list $left $right] {
        lassign [dict get $info extent] x1 y1 x2 y2
        set top [expr {max($top, $y2)}]
        set bottom [expr {min($bottom, $y1)}]
    }
    set y [expr {$y_top - $top - 200}]
    set placed [list \
        [place $left [lindex $names 0] [expr {-200 - [half_width $left]}] $y] \
        [place $right [lindex $names 1] [expr {200 + [half_width $right]}] $y]]
    return [list $placed [expr {$y + $bottom - 400}]]
}

# each net gets a metal3 track in the left or right channel
proc channel_setup {left_x right_x pitch left_nets right_nets} {
    global channel
    set channel [dict create]
    set k 0
    foreach net $left_nets {
        if {$net ne "-"} {
            dict set channel left $net [expr {$left_x - $k * $pitch}]
        }
        incr k
    }
    set k 0
    foreach net $right_nets {
        if {$net ne "-"} {
            dict set channel right $net [expr {$right_x + $k * $pitch}]
        }
        incr k
    }
    dict set channel reach [dict create]
}

proc track_x {side net} {
    global channel
    return [dict get $channel $side $net]
}

proc reach {side net y} {
    global channel
    set key [list $side $net]
    set spans [dict get $channel reach]
    if {[dict exists $spans $key]} {
        lassign [dict get $spans $key] y1 y2
        set y1 [expr {min($y1, $y)}]
        set y2 [expr {max($y2, $y)}]
    } else {
        set y1 $y
        set y2 $y
    }
    dict set channel reach $key [list $y1 $y2]
}

# straps sit in the middle of the diffusion, two a net, because more would
# only add capacitance at these currents
proc slots {placed count per_net} {
    lassign [lindex [dict get $placed columns] 0] xc y1 y2
    set low [expr {$y1 + 10}]
    set high [expr {$y2 - 10}]
    set pitch 200
    set height 100
    set number [expr {($high - $low + $pitch - $height) / $pitch}]
    if {$number < $count} {
        error "no room for $count straps in [dict get $placed name]"
    }
    set number [expr {min($number, $count * $per_net)}]
    set margin [expr {($high - $low - ($number - 1) * $pitch - $height) / 2}]
    set result {}
    for {set k 0} {$k < $number} {incr k} {
        set ylow [expr {$low + $margin + $k * $pitch}]
        lappend result [list $ylow [expr {$ylow + $height}]]
    }
    return $result
}

# terminals are {net columns ?side?} in strap order. The ring is tied to body
# on that net's straps, or on a strap of its own below the diffusion.
proc wire_device {placed side terminals gate_net gate_side body {per_net 2}} {
    set count [llength $terminals]
    set slots [slots $placed $count $per_net]
    set body_done 0
    lassign [dict get $placed ring] rx1 ry1 rx2 ry2
    set ring_x [expr {$side eq "left" ? $rx1 : $rx2}]
    set k 0
    foreach slot $slots {
        lassign [lindex $terminals [expr {$k % $count}]] net columns exit
        if {$exit eq ""} {
            set exit $side
        }
        lassign $slot y1 y2
        set x [track_x $exit $net]
        strap $placed $columns $y1 $y2 $x
        via2 $x [expr {($y1 + $y2) / 2}]
        reach $exit $net [expr {($y1 + $y2) / 2}]
        if {$net eq $body} {
            via1 $ring_x [expr {($y1 + $y2) / 2}] 100
            set body_done 1
        }
        incr k
    }
    ring_sides $placed

    if {!$body_done} {
        set y_diff [lindex [lindex [dict get $placed columns] 0] 1]
        set y [expr {($y_diff + $ry1) / 2}]
        via1 $ring_x $y 52
        stub $ring_x $y [track_x $side $body] 32
        reach $side $body $y
    }

    if {$gate_net ne ""} {
        set fingers {}
        for {set f 0} {$f < [llength [dict get $placed $gate_side]]} {incr f} {
            lappend fingers $f
        }
        lassign [gate_bar $placed $gate_side $fingers] gx1 gy1 gx2 gy2
        set y [expr {($gy1 + $gy2) / 2}]
        set gx [expr {$side eq "left" ? $gx1 + 32 : $gx2 - 32}]
        via1 $gx $y 52
        stub $gx $y [track_x $side $gate_net] 32
        reach $side $gate_net $y
    }
}

# gate pads of single fingers brought to metal2, for interdigitated devices
proc finger_gates {placed side fingers x_track} {
    set pads [dict get $placed $side]
    set xs [list $x_track]
    foreach f $fingers {
        lassign [lindex $pads $f] x1 y1 x2 y2
        if {$side eq "top"} {
            set py1 [expr {$y1 - 6}]
            set py2 [expr {$py1 + 64}]
        } else {
            set py2 [expr {$y2 + 6}]
            set py1 [expr {$py2 - 64}]
        }
        rect metal1 [expr {$x1 - 12}] $py1 [expr {$x2 + 12}] $py2
        set xc [expr {($x1 + $x2) / 2}]
        via1 $xc [expr {($py1 + $py2) / 2}] 52
        lappend xs [expr {$xc - 32}] [expr {$xc + 32}]
    }
    set y [expr {($py1 + $py2) / 2}]
    rect metal2 [tcl::mathfunc::min {*}$xs] $py1 [tcl::mathfunc::max {*}$xs] $py2
    via2 $x_track $y
    return $y
}

# tracks, and the buses that join a net's two tracks below the devices, or
# at the height given in heights
proc finish_channels {bus_y bus_pitch ports {heights {}}} {
    global channel
    set shared {}
    dict for {net x} [dict get $channel left] {
        if {[dict exists $channel right $net]} {
            lappend shared $net
        }
    }
    set y $bus_y
    foreach net $shared {
        set xl [track_x left $net]
        set xr [track_x right $net]
        if {[dict exists $heights $net]} {
            set height [dict get $heights $net]
        } else {
            set height $y
            set y [expr {$y - $bus_pitch}]
        }
        rect metal2 $xl [expr {$height - 50}] $xr [expr {$height + 50}]
        via2 $xl $height
        via2 $xr $height
        reach left $net $height
        reach right $net $height
    }
    set labelled {}
    dict for {key span} [dict get $channel reach] {
        lassign $key side net
        lassign $span y1 y2
        set x [track_x $side $net]
        track $x [expr {$y1 - 100}] [expr {$y2 + 100}]
        terminal $net $side metal3 [expr {$x - 80}] [expr {$y1 - 100}] [expr {$x + 80}] [expr {$y2 + 100}]
        if {$net in $ports && $net ni $labelled} {
            pin $net metal3 [expr {$x - 80}] [expr {$y1 - 100}] [expr {$x + 80}] [expr {$y2 + 100}]
            lappend labelled $net
        }
    }
    return $y
}

# a narrow device has room for one strap in its diffusion, so the column
# nearer the channel takes it and the other rises above the ring
proc wire_small {placed side outer_net inner_net gate_net body} {
    set columns [dict get $placed columns]
    if {$side eq "left"} {
        set outer 0
        set inner 1
    } else {
        set outer 1
        set inner 0
    }
    lassign [dict get $placed ring] rx1 ry1 rx2 ry2
    set ring_x [expr {$side eq "left" ? $rx1 : $rx2}]

    lassign [lindex $columns $outer] xc y1 y2
    set y [expr {($y1 + $y2) / 2}]
    set x [track_x $side $outer_net]
    strap $placed $outer [expr {$y - 26}] [expr {$y + 26}] $x
    via2 $x $y
    reach $side $outer_net $y

    lassign [lindex $columns $inner] xc y1 y2
    set y [expr {$ry2 + 80}]
    rect metal1 [expr {$xc - 23}] [expr {$y2 - 10}] [expr {$xc + 23}] $y
    via1 $xc $y 52
    stub $xc $y [track_x $side $inner_net] 32
    reach $side $inner_net $y

    ring_sides $placed
    set y [expr {$ry2 - 40}]
    via1 $ring_x $y 52
    stub $ring_x $y [track_x $side $body] 32
    reach $side $body $y

    lassign [gate_bar $placed bottom {0}] gx1 gy1 gx2 gy2
    set y [expr {($gy1 + $gy2) / 2}]
    set gx [expr {($gx1 + $gx2) / 2}]
    via1 $gx $y 52
    stub $gx $y [track_x $side $gate_net] 32
    reach $side $gate_net $y
}

# a capacitor's top plate goes to the left channel and its bottom plate,
# brought up to metal4 at its right edge, to the right channel
proc wire_capacitor {placed info top_net bottom_net} {
    set x0 [dict get $placed x]
    set y0 [dict get $placed y]
    lassign [lindex [dict get $info mimcapcontact] 0] px1 py1 px2 py2
    lassign [lindex [dict get $info via3] 0] vx1 vy1 vx2 vy2
    keepout [expr {$y0 - 40}] [expr {$y0 + 40}]
    set x [track_x left $top_net]
    rect metal4 $x [expr {$y0 - 40}] [expr {$x0 + $px1}] [expr {$y0 + 40}]
    via3 $x $y0
    reach left $top_net $y0
    set x [track_x right $bottom_net]
    rect metal4 [expr {$x0 + $vx2}] [expr {$y0 - 40}] $x [expr {$y0 + 40}]
    via3 $x $y0
    reach right $bottom_net $y0
}
