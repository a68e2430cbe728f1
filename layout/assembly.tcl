# each request is {key low high x1 x2 bands floor ceiling}, and the narrowest
# range is served first so that short tracks still find a height. Jogs whose
# x ranges overlap keep 2.5 um apart and stay clear of the metal4 bands. A
# height between floor and ceiling but off the track is taken last, and the
# track is then lengthened to it.
proc jog_heights {requests} {
    set chosen {}
    set result [dict create]
    set ordered {}
    foreach request $requests {
        lappend ordered [list {*}$request [expr {[lindex $request 2] - [lindex $request 1]}]]
    }
    foreach request [lsort -integer -index 8 $ordered] {
        lassign $request key low high x1 x2 bands floor ceiling
        set candidates {}
        for {set y $low} {$y <= $high} {incr y 20} {
            lappend candidates $y
        }
        for {set d 20} {$low - $d >= $floor || $high + $d <= $ceiling} {incr d 20} {
            if {$low - $d >= $floor} {lappend candidates [expr {$low - $d}]}
            if {$high + $d <= $ceiling} {lappend candidates [expr {$high + $d}]}
        }
        set found ""
        foreach y $candidates {
            set free 1
            foreach other $chosen {
                lassign $other oy ox1 ox2
                if {abs($oy - $y) < 500 && $ox1 < $x2 + 300 && $x1 < $ox2 + 300} {
                    set free 0
                    break
                }
            }
            foreach band $bands {
                lassign $band k1 k2
                if {$y > $k1 - 260 && $y < $k2 + 260} {
                    set free 0
                }
            }
            if {$free} {
                set found $y
                break
            }
        }
        if {$found eq ""} {
            error "no height for a jog from $key"
        }
        lappend chosen [list $found $x1 $x2]
        dict set result $key $found
    }
    return $result
}

# the p half of int1 on the left and the n half mirrored on the right of one
# vertical axis. The capacitor arrays, the amplifier and its switches form the
# centre column, and each side column holds the samplers and DAC switches of
# its half, so that the summing nodes and outputs never leave the centre.
# Every net runs on metal5 trunks in the channels beside the columns, reached
# by metal4 jogs, and a net with trunks in several channels is joined by a
# metal4 bar below the columns.
proc int1 {} {
    global terminals keepouts

    # parts of each column from the top: instance, cell, net names
    set dac_p {plate lp1 up plus dn minus za plusb zb belowb tp p1tp tn p1tn tz p1tz}
    set dac_p2 {plate lp2 up plus dn minus za plusb zb belowb tp vss tn vss tz p1t}
    set dac_n {plate ln1 up minus dn plus za plusb zb belowb tp p1tn tn p1tp tz p1tz}
    set dac_n2 {plate ln2 up minus dn plus za plusb zb belowb tp vss tn vss tz p1t}
    set columns [dict create]
    dict set columns centre [list \
        xint1_cs int1_cs {} \
        xint1_switches int1_switches {} \
        xint1_ci int1_ci {} \
        xota1 ota1 {inp sump inn sumn outp x1p outn x1n} \
        xint1_reset int1_reset {} \
        xcmfb cmfb {outp x1p outn x1n} \
        xtest testlevel {}]
    dict set columns left [list \
        xsp1 sampler {in inp out lp1} \
        xdp1 dacswitch $dac_p \
        xsp2 sampler3 {in inp out lp2} \
        xdp2 dacswitch3 $dac_p2]
    dict set columns right [list \
        xsn1 sampler {in inn out ln1} \
        xdn1 dacswitch $dac_n \
        xsn2 sampler3 {in inn out ln2} \
        xdn2 dacswitch3 $dac_n2]
    set ports {inp inn x1p x1n plus plusb belowb minus p1 p1b p1d p1db p2 p2b p2d p2db reset resetb test tpos tneg
        vrefp vrefn vcm vcmi vbp vbpc vbnc vbcm vdd vss}
    set nets [concat $ports {lp1 lp2 ln1 ln2 rp rn sump sumn cmfb p1t p1tp p1tn p1tz}]

    # nets of each half, innermost first, and the channel that each side of a
    # column faces. cmfb lies inside the phase trunks, so that its jogs cross none.
    set inner [dict create left {x1p sumn rp lp1 lp2 cmfb} right {x1n sump rn ln1 ln2}]
    set faces [dict create centre {left il right ir} left {left ol right il} right {left ir right or}]

    set extents [dict create]
    dict for {column parts} $columns {
        foreach {instance cell names} $parts {
            if {[dict exists $extents $cell]} continue
            load $cell
            select top cell
            dict set extents $cell [box values]
        }
    }
    open_cell int1

    # the terminals of each part, mirrored in the right column
    set wanted [dict create]
    set cells [dict create]
    dict for {column parts} $columns {
        foreach {instance cell names} $parts {
            dict set cells $instance $cell
            foreach t [dict get $terminals $cell] {
                lassign $t local side layer x1 y1 x2 y2
                set net [expr {[dict exists $names $local] ? [dict get $names $local] : $local}]
                if {$net ni $nets} continue
                if {$column eq "right"} {
                    set side [expr {$side eq "left" ? "right" : "left"}]
                    lassign [list [expr {-$x2}] [expr {-$x1}]] x1 x2
                }
                dict lappend wanted $instance [list $net [dict get $faces $column $side] $layer $x1 $y1 $x2 $y2 $local]
            }
        }
    }

    # a part reaches each net in one channel: the only one it can, the inner
    # channel of its own half, one that the net already has, or the inner
    # channel with fewer trunks, so that both halves cross as many
    set channels [dict create il {} ir {} ol {} or {}]
    set reached [dict create]
    foreach pass {one both} {
        dict for {instance found} $wanted {
            set choices [dict create]
            foreach t $found {
                dict lappend choices [list [lindex $t 0] [lindex $t 7]] [lindex $t 1]
            }
            dict for {pair options} $choices {
                lassign $pair net local
                set options [lsort -unique $options]
                if {[dict exists $reached [list $instance $local]]} continue
                if {$pass eq "one" && [llength $options] > 1} continue
                set channel [lindex $options 0]
                if {[llength $options] > 1} {
                    set used {}
                    foreach option $options {
                        if {$net in [dict get $channels $option]} {lappend used $option}
                    }
                    if {$net in [dict get $inner right] && "ir" in $options} {
                        set channel ir
                    } elseif {$net in [dict get $inner left] && "il" in $options} {
                        set channel il
                    } elseif {[llength $used]} {
                        set channel [lindex $used 0]
                    } elseif {"ir" in $options && "il" ni $options} {
                        set channel ir
                    } elseif {"il" in $options && "ir" ni $options} {
                        set channel il
                    } elseif {[llength [dict get $channels ir]] < [llength [dict get $channels il]]} {
                        set channel ir
                    } else {
                        set channel il
                    }
                }
                dict set reached [list $instance $local] $channel
                if {$net ni [dict get $channels $channel]} {
                    dict lappend channels $channel $net
                }
            }
        }
    }

    # the inner nets of each half sit next to the centre column
    foreach {channel side} {il left ir right} {
        set order {}
        foreach net [dict get $inner $side] {
            if {$net in [dict get $channels $channel]} {lappend order $net}
        }
        foreach net [dict get $channels $channel] {
            if {$net ni $order} {lappend order $net}
        }
        dict set channels $channel $order
    }

    # columns and channels across, mirrored about x = 0
    set half 0
    foreach {instance cell names} [dict get $columns centre] {
        lassign [dict get $extents $cell] x1 y1 x2 y2
        set half [expr {max($half, -$x1, $x2)}]
    }
    set side_left 0
    set side_right 0
    foreach {instance cell names} [dict get $columns left] {
        lassign [dict get $extents $cell] x1 y1 x2 y2
        set side_left [expr {min($side_left, $x1)}]
        set side_right [expr {max($side_right, $x2)}]
    }
    set trunk_x [dict create]
    set k 0
    foreach net [dict get $channels il] {
        dict set trunk_x [list il $net] [expr {-$half - 800 - $k * 640}]
        incr k
    }
    set il_end [expr {-$half - 800 - ($k - 1) * 640}]
    set k 0
    foreach net [dict get $channels ir] {
        dict set trunk_x [list ir $net] [expr {$half + 800 + $k * 640}]
        incr k
    }
    set ir_end [expr {$half + 800 + ($k - 1) * 640}]
    set edge [expr {max(-$il_end, $ir_end) + 800}]
    set origin_x [dict create centre 0 left [expr {-$edge - $side_right}] right [expr {$edge + $side_right}]]
    set k 0
    foreach net [dict get $channels ol] {
        dict set trunk_x [list ol $net] [expr {-$edge - $side_right + $side_left - 800 - $k * 640}]
        incr k
    }
    set k 0
    foreach net [dict get $channels or] {
        dict set trunk_x [list or $net] [expr {$edge + $side_right - $side_left + 800 + $k * 640}]
        incr k
    }

    # columns down from y = 0
    set bottom 0
    set origins [dict create]
    dict for {column parts} $columns {
        set y 0
        set ox [dict get $origin_x $column]
        foreach {instance cell names} $parts {
            lassign [dict get $extents $cell] x1 y1 x2 y2
            set oy [expr {$y - $y2}]
            box $ox $oy $ox $oy
            if {$column eq "right"} {
                getcell $cell h child 0 0 parent $ox $oy
            } else {
                getcell $cell child 0 0 parent $ox $oy
            }
            identify $instance
            select clear
            dict set origins $instance [list $ox $oy]
            set y [expr {$oy + $y1 - 1000}]
        }
        set bottom [expr {min($bottom, $y)}]
    }

    # jogs from each part's terminal to its trunk
    set requests {}
    set jobs [dict create]
    dict for {instance found} $wanted {
        lassign [dict get $origins $instance] ox oy
        set cell [dict get $cells $instance]
        set bands {}
        if {[dict exists $keepouts $cell]} {
            foreach band [dict get $keepouts $cell] {
                lassign $band k1 k2
                lappend bands [list [expr {$oy + $k1}] [expr {$oy + $k2}]]
            }
        }
        foreach t $found {
            lassign $t net channel layer x1 y1 x2 y2 local
            if {[dict get $reached [list $instance $local]] ne $channel} continue
            set key [list $instance $local $net]
            if {[dict exists $jobs $key]} continue
            set x [expr {$ox + ($x1 + $x2) / 2}]
            set tx [dict get $trunk_x [list $channel $net]]
            set margin [expr {$layer eq "metal5" ? 142 : 40}]
            set low [expr {$oy + $y1 + $margin}]
            set high [expr {$oy + $y2 - $margin}]
            lassign [dict get $extents $cell] cx1 cy1 cx2 cy2
            if {$layer eq "metal3"} {
                lassign [list [expr {$oy + $cy1 + 200}] [expr {$oy + $cy2 - 200}]] floor ceiling
            } else {
                lassign [list $low $high] floor ceiling
            }
            lappend requests [list $key $low $high [expr {min($x, $tx) - 160}] [expr {max($x, $tx) + 160}] $bands $floor $ceiling]
            dict set jobs $key [list $layer $x $tx $channel [expr {$oy + $y1}] [expr {$oy + $y2}]]
        }
    }
    set spans [dict create]
    dict for {key y} [jog_heights $requests] {
        lassign $key instance local net
        lassign [dict get $jobs $key] layer x tx channel y1 y2
        if {$y - 40 < $y1 || $y + 40 > $y2} {
            rect metal3 [expr {$x - 80}] [expr {min($y - 40, $y1)}] [expr {$x + 80}] [expr {max($y + 40, $y2)}]
        }
        rect metal4 $x [expr {$y - 140}] $tx [expr {$y + 140}]
        if {$layer eq "metal5"} {
            via4 $x $y
        } else {
            via3 $x $y
        }
        via4 $tx $y
        dict lappend spans [list $channel $net] $y
    }

    # bars below the columns for nets in several channels
    set y [expr {$bottom - 400}]
    foreach net $nets {
        set xs {}
        foreach channel {ol il ir or} {
            if {[dict exists $spans [list $channel $net]]} {
                lappend xs [dict get $trunk_x [list $channel $net]]
            }
        }
        if {[llength $xs] < 2} continue
        set xs [lsort -integer $xs]
        rect metal4 [expr {[lindex $xs 0] - 140}] [expr {$y - 140}] [expr {[lindex $xs end] + 140}] [expr {$y + 140}]
        foreach channel {ol il ir or} {
            if {[dict exists $spans [list $channel $net]]} {
                via4 [dict get $trunk_x [list $channel $net]] $y
                dict lappend spans [list $channel $net] $y
            }
        }
        set y [expr {$y - 500}]
    }

    # trunks, at least 4 um2 of metal5 where a net has one jog, and inner nets
    # labelled so that an extraction keeps the names that benches probe
    set labelled {}
    foreach channel {il ir ol or} {
        foreach net [dict get $channels $channel] {
            set ys [lsort -integer [dict get $spans [list $channel $net]]]
            set x [dict get $trunk_x [list $channel $net]]
            set box [list [expr {$x - 160}] [expr {[lindex $ys 0] - 260}] [expr {$x + 160}] [expr {[lindex $ys end] + 260}]]
            rect metal5 {*}$box
            if {$net ni $labelled} {
                if {$net in $ports} {
                    pin $net metal5 {*}$box
                } else {
                    box {*}$box
                    label $net c metal5
                }
                lappend labelled $net
            }
        }
    }

    # inner nets that the core benches probe, labelled on their own tracks
    # with the flat names of the schematic's path
    set probes [dict create xdp1 {refp_gate refn_gate cm_gate} \
        xsp1 {boot_top boot_bottom} xsp2 {boot_top boot_bottom} \
        xsn1 {boot_top boot_bottom} xsn2 {boot_top boot_bottom}]
    dict for {instance locals} $probes {
        lassign [dict get $origins $instance] ox oy
        set mirror [expr {$instance in [dict get $columns right] ? -1 : 1}]
        foreach local $locals {
            set found {}
            foreach t [dict get $terminals [dict get $cells $instance]] {
                if {[lindex $t 0] eq $local && [lindex $t 2] eq "metal3"} {
                    set found $t
                    break
                }
            }
            if {$found eq ""} {
                error "no track of $local in $instance"
            }
            lassign $found net side layer x1 y1 x2 y2
            set x [expr {$ox + $mirror * ($x1 + $x2) / 2}]
            set y [expr {$oy + ($y1 + $y2) / 2}]
            box [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}]
            label xnetwork_${instance}_$local c metal3
        }
    }

    # p2db is a port of int1 that reaches no device
    set box [list -160 [expr {$y - 520}] 160 $y]
    rect metal5 {*}$box
    pin p2db metal5 {*}$box
    select top cell
    return int1
}
