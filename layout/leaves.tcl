set kit_names {
    n sky130_fd_pr__nfet_01v8
    nl sky130_fd_pr__nfet_01v8_lvt
    p sky130_fd_pr__pfet_01v8
    pl sky130_fd_pr__pfet_01v8_lvt
}

proc leaf_info {spec} {
    global kit_names
    lassign $spec name type w l
    if {$type eq "mim"} {
        return [device sky130_fd_pr__cap_mim_m3_1 w $w l $l]
    }
    return [device [dict get $kit_names $type] w $w l $l nf 1 topc 0 viagl 100 viagr 100]
}

# rows with every width multiplied, and every capacitor's area
proc scaled {times rows} {
    if {$times == 1} {
        return $rows
    }
    set result {}
    foreach row $rows {
        if {$row in {deep_well end_well}} {
            lappend result $row
            continue
        }
        set specs {}
        foreach spec $row {
            lassign $spec name type w l
            if {$type eq "mim"} {
                set side [format %.2f [expr {$w * sqrt($times)}]]
                set spec [lreplace $spec 2 3 $side $side]
            } else {
                set spec [lreplace $spec 2 2 [format %.2f [expr {$w * $times}]]]
            }
            lappend specs $spec
        }
        lappend result $specs
    }
    return $result
}

proc leaf_nets {spec} {
    if {$spec eq ""} {
        return {}
    }
    lassign $spec name type w l first second gate body
    return [list $first $second $gate $body]
}

# a deep n-well around the devices placed since its start, with its ring
# tapped to vdd at the middle of its upper edge
proc deep_well {extents side} {
    set xs {}
    set ys {}
    foreach e $extents {
        lassign $e x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 500}]
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 500}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 500}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 500}]
    box $x1 $y1 $x2 $y2
    sky130::deep_nwell_draw

    set x [expr {($x1 + $x2) / 2}]
    set y [expr {$y2 + 6}]
    box [expr {$x - 17}] [expr {$y - 17}] [expr {$x + 17}] [expr {$y + 17}]
    sky130::mcon_draw vert
    via1 $x $y 52
    stub $x $y [track_x $side vdd] 32
    reach $side vdd $y
    return [list $x1 $y1 $x2 $y2]
}

# a bus in a gap between rows, where it adds the least track to either side,
# keeps a shared net off the long run down to the bottom of the cell
proc bus_heights {gaps} {
    global channel
    set spans [dict get $channel reach]
    set heights [dict create]
    set shared {}
    dict for {net x} [dict get $channel left] {
        if {[dict exists $channel right $net]} {
            lappend shared $net
        }
    }
    foreach net $shared {
        set best ""
        foreach y $gaps {
            set cost 0
            foreach side {left right} {
                if {![dict exists $spans [list $side $net]]} continue
                lassign [dict get $spans [list $side $net]] y1 y2
                set cost [expr {$cost + max(0, $y1 - $y, $y - $y2)}]
            }
            if {$best eq "" || $cost < $best_cost} {
                set best $y
                set best_cost $cost
            }
        }
        if {$best ne ""} {
            dict set heights $net $best
            set gaps [lsearch -all -inline -not -exact $gaps $best]
        }
    }
    return $heights
}

# rows of single-finger devices, one centred device or a pair each, every
# device {name type w l net net gate body} and every capacitor
# {name mim w l top bottom}. deep_well and end_well enclose rows in an
# isolated p-well. Nets in both get a track on each side, so that the
# level above can reach them from either.
proc leaf {cell rows ports {both {}}} {
    open_cell $cell

    set half 0
    set left {}
    set right {}
    foreach row $rows {
        if {$row in {deep_well end_well}} continue
        set infos {}
        foreach spec $row {
            lappend infos [leaf_info $spec]
        }
        if {[llength $row] == 1} {
            set half [expr {max($half, [half_width [lindex $infos 0]])}]
        } else {
            set half [expr {max($half, 200 + 2 * max([half_width [lindex $infos 0]], [half_width [lindex $infos 1]]))}]
        }
        set first [lindex $row 0]
        if {[lindex $first 1] eq "mim"} {
            lassign $first name type w l top bottom
            if {$top ni $left} {lappend left $top}
            if {$bottom ni $right} {lappend right $bottom}
            continue
        }
        foreach net [leaf_nets $first] {
            if {$net ni $left} {lappend left $net}
        }
        foreach net [leaf_nets [lindex $row 1]] {
            if {$net ni $right} {lappend right $net}
        }
    }
    foreach net $ports {
        if {$net ni $left && $net ni $right} {lappend left $net}
    }
    if {"vdd" ni $left} {lappend left vdd}
    foreach net $both {
        if {$net ni $left} {lappend left $net}
        if {$net ni $right} {lappend right $net}
    }
    channel_setup [expr {-$half - 400}] [expr {$half + 400}] 320 $left $right

    set y 0
    set well {}
    set gaps {}
    foreach row $rows {
        if {$row eq "deep_well"} {
            set y [expr {$y - 1100}]
            set well [list]
            continue
        }
        if {$row eq "end_well"} {
            deep_well $well left
            set y [expr {$y - 1300}]
            set well {}
            continue
        }
        set infos {}
        set names {}
        foreach spec $row {
            lappend infos [leaf_info $spec]
            lappend names [lindex $spec 0]
        }
        if {[llength $row] == 1} {
            lassign [place_row $y $infos $names] placed y
        } else {
            lassign [place_pair $y {*}$infos $names] placed y
        }
        set bottom [tcl::mathfunc::min {*}[lmap device $placed {lindex [dict get $device extent] 1}]]
        lappend gaps [expr {$bottom - 120}] [expr {$bottom - 360}]
        foreach device $placed spec $row info $infos side {left right} {
            if {$spec eq ""} break
            lassign $spec name type w l first second gate body
            if {$type eq "mim"} {
                wire_capacitor $device $info $first $second
            } else {
                wire_small $device $side $first $second $gate $body
            }
            lappend well [dict get $device extent]
        }
    }

    # ports that no device uses still get a labelled piece of track
    foreach net $ports {
        if {![dict exists [dict get $::channel reach] [list left $net]] \
                && ![dict exists [dict get $::channel reach] [list right $net]]} {
            reach left $net 0
        }
    }

    # the last row's gap is the bottom bus area
    finish_channels [expr {$y - 200}] 300 $ports [bus_heights [lrange $gaps 0 end-2]]
    select top cell
    return $cell
}

proc testlevel {} {
    return [leaf testlevel {
        {{xmfoot n 2 0.15 foot vss p1d vss} {xmpret p 1.26 0.15 p1t_b vdd p1d vdd}}
        {{xmtest n 2 0.15 p1t_b foot test vss} {xmpp1t p 6 0.15 p1t vdd p1t_b vdd}}
        {{xmnp1t n 1 0.15 p1t vss p1t_b vss} {xmprep p 0.84 0.15 p1tp_b vdd p1d vdd}}
        {{xmtpos n 2 0.15 p1tp_b p1t_b tpos vss} {xmpp1tp p 3 0.15 p1tp vdd p1tp_b vdd}}
        {{xmnp1tp n 1 0.15 p1tp vss p1tp_b vss} {xmpren p 0.84 0.15 p1tn_b vdd p1d vdd}}
        {{xmtneg n 2 0.15 p1tn_b p1t_b tneg vss} {xmpp1tn p 3 0.15 p1tn vdd p1tn_b vdd}}
        {{xmnp1tn n 1 0.15 p1tn vss p1tn_b vss} {xmpzpos p 6 0.15 zero_stack p1t tpos vdd}}
        {{xmnz n 1.5 0.15 p1tz vss p1t_b vss} {xmpzneg p 6 0.15 p1tz zero_stack tneg vdd}}
    } {p1d test tpos tneg p1t p1tp p1tn p1tz vdd vss}]
}

proc dacswitch {{cell dacswitch} {times 1}} {
    return [leaf $cell [scaled $times {
        {{xmrefn n 0.6 0.15 plate vrefn refn_gate vss} {xmrefp p 2 0.15 plate vrefp refp_gate vdd}}
        {{xmcmn nl 1 0.15 plate vcm cm_gate vss} {xmcmp pl 4 0.35 plate vcm cm_gate_b vdd}}
        {{xmfoot n 1 0.15 foot vss p2d vss} {xmpup p 0.84 0.15 refp_pull vdd up vdd}}
        {{xmup n 0.64 0.15 refp_gate foot up vss} {xmpp2drefp p 0.84 0.15 refp_pull vdd p2d vdd}}
        {{xmtp n 0.64 0.15 refp_gate vss tp vss} {xmptp p 0.84 0.15 refp_gate refp_pull tp vdd}}
        {{xmdn n 0.64 0.15 refn_gate_b foot dn vss} {xmpdn p 0.84 0.15 refn_pull vdd dn vdd}}
        {{xmtn n 0.64 0.15 refn_gate_b vss tn vss} {xmpp2drefn p 0.84 0.15 refn_pull vdd p2d vdd}}
        {{xmnrefn n 0.42 0.15 refn_gate vss refn_gate_b vss} {xmptn p 0.84 0.15 refn_gate_b refn_pull tn vdd}}
        {{xmza n 1 0.15 cm_gate_b cm_stack za vss} {xmprefn p 0.84 0.15 refn_gate vdd refn_gate_b vdd}}
        {{xmzb n 1 0.15 cm_stack foot zb vss} {xmpp2dcm p 1.26 0.15 cm_pull vdd p2d vdd}}
        {{xmtz n 1 0.15 cm_gate_b vss tz vss} {xmptz p 1.26 0.15 cm_gate_b cm_pull tz vdd}}
        {{xmncm n 0.42 0.15 cm_gate vss cm_gate_b vss} {xmpcm p 0.84 0.15 cm_gate vdd cm_gate_b vdd}}
        {{xmpza p 1.26 0.15 cm_pull vdd za vdd} {xmpzb p 1.26 0.15 cm_pull vdd zb vdd}}
    }] {plate up dn za zb p2d tp tn tz vrefp vrefn vcm vdd vss} {za}]
}

# the switch and its gate drivers sit in a p-well isolated by a deep n-well
# and tied to the bootstrap capacitor's bottom plate
proc sampler {{cell sampler} {times 1}} {
    return [leaf $cell [scaled $times {
        {{xcboot mim 6.92 6.92 boot_top boot_bottom}}
        {{xmcharge p 0.5 0.15 boot_top vdd gate boot_top} {xmlift p 0.5 0.15 gate boot_top pass_gate boot_top}}
        {{xmrelease p 2 0.15 pass_gate vdd enable vdd} {xmpdischarge p 0.42 0.15 discharge vdd enable vdd}}
        {{xmpenable1 p 0.84 0.15 enable_stack1 vdd test vdd} {xmpenable2 p 0.84 0.15 enable enable_stack1 p1db vdd}}
        deep_well
        {{xmswitch nl 1 0.15 in out gate boot_bottom} {xmfollow n 0.42 0.5 in boot_bottom gate boot_bottom}}
        {{xmdrop n 1 0.15 gate boot_bottom pass_gate boot_bottom} {xmstart n 1 0.15 pass_gate boot_bottom enable boot_bottom}}
        {{xmkeep n 0.42 1 pass_gate boot_bottom gate boot_bottom}}
        end_well
        {{xmnenable1 n 0.42 0.15 enable vss test vss} {xmnenable2 n 0.42 0.15 enable vss p1db vss}}
        {{xmndischarge n 0.42 0.15 discharge vss enable vss} {xmdischarge n 8 0.5 boot_bottom vss discharge vss}}
    }] {in out p1d p1db test vdd vss} {out}]
}

# units 2 to 4 of each side as one part, every device three times as wide
proc sampler3 {} {
    return [sampler sampler3 3]
}

proc dacswitch3 {} {
    return [dacswitch dacswitch3 3]
}
