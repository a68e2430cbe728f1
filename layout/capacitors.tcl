# the gap below each row holds a metal2 line for every bottom plate net of
# the row above and a metal5 line for every top plate net of the row below,
# and the lines end on spines beside the array
proc capacitor_array {cell pattern units left_spines right_spines dummy} {
    open_cell $cell
    # the top plate contact covers a tenth of the plate: Magic counts all metal4
    # over the plate as coupling to the bottom plate, 11 fF a unit at full cover
    set unit [device sky130_fd_pr__cap_mim_m3_1 w 11.03 l 11.03 ccov 10]
    lassign [dict get $unit extent] ux1 uy1 ux2 uy2
    lassign [lindex [dict get $unit mimcapcontact] 0] px1 py1 px2 py2
    lassign [lindex [dict get $unit via3] 0] vx1 vy1 vx2 vy2

    # ring of dummies
    set columns [expr {[llength [lindex $pattern 0]] + 2}]
    set grid [list [lrepeat $columns D]]
    foreach row $pattern {
        lappend grid [list D {*}$row D]
    }
    lappend grid [lrepeat $columns D]
    dict set units D [list $dummy $dummy]

    # bottom plate lines of the two halves alternate, so that mirrored nets
    # lie next to each other in every gap
    set bottom_nets {}
    foreach left $left_spines right [concat $right_spines [lrepeat [llength $left_spines] {}]] {
        foreach net [list $left $right] {
            if {$net ni {"" rp rn sump sumn}} {lappend bottom_nets $net}
        }
    }
    set line_pitch 300
    set top_pitch 640
    set gap [expr {max([llength $bottom_nets] * $line_pitch, 2 * $top_pitch) + 400}]
    set pitch_x [expr {$ux2 - $ux1 + 300}]
    set pitch_y [expr {$uy2 - $uy1 + $gap}]
    set x_first [expr {-($columns - 1) * $pitch_x / 2}]

    set lines [dict create]
    set r 0
    foreach row $grid {
        set y [expr {-$r * $pitch_y}]
        set c 0
        foreach label $row {
            set x [expr {$x_first + $c * $pitch_x}]
            set placed [place $unit c${label}_${r}_$c $x $y]
            lassign [dict get $units $label] top bottom

            # bottom plate down to its line in the gap below
            set gap_top [expr {$y + $uy1}]
            set line_y [expr {$gap_top - 200 - [lsearch $bottom_nets $bottom] * $line_pitch}]
            rect metal3 [expr {$x - 80}] [expr {$line_y - 38}] [expr {$x + 80}] [expr {$gap_top + 20}]
            via2 $x $line_y
            dict lappend lines [list metal2 $bottom $line_y] $x

            # top plate up to its line in the gap above, or onto the bottom plate
            if {$label eq "D"} {
                rect metal4 [expr {$x + $px2}] [expr {$y - 100}] [expr {$x + $vx1}] [expr {$y + 100}]
            } else {
                set xc [expr {$x + ($px1 + $px2) / 2}]
                set gap_bottom [expr {$y + $uy2}]
                set index [expr {$top in {rp sump} ? 0 : 1}]
                set line_y [expr {$gap_bottom + 200 + 160 + $index * $top_pitch}]
                rect metal4 [expr {$xc - 150}] [expr {$y + $py2 - 20}] [expr {$xc + 150}] [expr {$line_y + 118}]
                via4 $xc $line_y
                dict lappend lines [list metal5 $top $line_y] $xc
            }
            incr c
        }
        incr r
    }

    # metal3 spines for bottom plates, metal5 for top plates
    set array_left [expr {$x_first + $ux1}]
    set array_right [expr {$x_first + ($columns - 1) * $pitch_x + $ux2}]
    set spine_x [side_tracks [dict create] $left_spines [expr {$array_left - 400}] -500]
    set spine_x [side_tracks $spine_x $right_spines [expr {$array_right + 400}] 500]
    set spans [dict create]
    dict for {key xs} $lines {
        lassign $key layer net y
        set sx [dict get $spine_x $net]
        set xs [lsort -integer $xs]
        set half [expr {$layer eq "metal2" ? 50 : 160}]
        set margin [expr {$layer eq "metal2" ? 100 : 200}]
        if {$net in $left_spines} {
            rect $layer [expr {$sx - $half}] [expr {$y - $half}] [expr {[lindex $xs end] + $margin}] [expr {$y + $half}]
        } else {
            rect $layer [expr {[lindex $xs 0] - $margin}] [expr {$y - $half}] [expr {$sx + $half}] [expr {$y + $half}]
        }
        if {$layer eq "metal2"} {
            via2 $sx $y
        }
        dict lappend spans $net $y
    }
    dict for {net ys} $spans {
        set sx [dict get $spine_x $net]
        set ys [lsort -integer $ys]
        set side [expr {$net in $left_spines ? "left" : "right"}]
        if {$net in $bottom_nets} {
            set layer metal3
            set half 80
            set end 100
        } else {
            set layer metal5
            set half 160
            set end 160
        }
        set box [list [expr {$sx - $half}] [expr {[lindex $ys 0] - $end}] [expr {$sx + $half}] [expr {[lindex $ys end] + $end}]]
        rect $layer {*}$box
        pin $net $layer {*}$box
        terminal $net $side $layer {*}$box
    }
    select top cell
    return $cell
}

# p units on the left of each row and n units mirrored on the right, so that
# both halves share one centroid
proc int1_cs {} {
    return [capacitor_array int1_cs {
        {p1 p2 n2 n1}
        {n2 n2 p2 p2}
    } {p1 {rp lp1} p2 {rp lp2} n1 {rn ln1} n2 {rn ln2}} {lp1 lp2 rp vss} {ln1 ln2 rn} vss]
}

# sumn and x1p on the left, beside the same nets of ota1, and the spines of
# both halves at mirrored places
proc int1_ci {} {
    return [capacitor_array int1_ci {
        {n n p p}
        {p p n n}
        {n n p p}
        {p p n n}
    } {p {sump x1n} n {sumn x1p}} {x1p sumn vss} {x1n sump} vss]
}
