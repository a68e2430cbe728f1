# each request is {key low high}, and the narrowest range is served first
# so that short tracks still find a height
proc jog_heights {requests keepouts} {
    set chosen {}
    set result [dict create]
    set ordered {}
    foreach request $requests {
        lassign $request key low high
        lappend ordered [list $key $low $high [expr {$high - $low}]]
    }
    foreach request [lsort -integer -index 3 $ordered] {
        lassign $request key low high
        set found ""
        for {set y $low} {$y <= $high} {incr y 20} {
            set free 1
            foreach other $chosen {
                if {abs($other - $y) < 500} {
                    set free 0
                    break
                }
            }
            foreach band $keepouts {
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
        lappend chosen $found
        dict set result $key $found
    }
    return $result
}

# the parts of int1 stacked on one axis, p side on the left, each terminal
# reaching a metal5 trunk beside the stack on a metal4 jog. Units 2 to 4 of
# each side are three copies of the sampler and of the DAC switch, and both
# units 1 sit next to the sampling array to keep their plates short.
proc int1_core {} {
    global terminals keepouts
    set dac_p {plate lp1 up plus dn minus za plusb zb belowb tp p1tp tn p1tn tz p1tz}
    set dac_p2 {plate lp2 up plus dn minus za plusb zb belowb tp vss tn vss tz p1t}
    set dac_n {plate ln1 up minus dn plus za plusb zb belowb tp p1tn tn p1tp tz p1tz}
    set dac_n2 {plate ln2 up minus dn plus za plusb zb belowb tp vss tn vss tz p1t}
    set parts [list \
        xsp2c sampler {in inp out lp2} \
        xdp2c dacswitch $dac_p2 \
        xsp2b sampler {in inp out lp2} \
        xdp2b dacswitch $dac_p2 \
        xsp2a sampler {in inp out lp2} \
        xdp2a dacswitch $dac_p2 \
        xsp1 sampler {in inp out lp1} \
        xdp1 dacswitch $dac_p \
        xtest testlevel {} \
        xdn1 dacswitch $dac_n \
        xsn1 sampler {in inn out ln1} \
        xint1_cs int1_cs {} \
        xint1_ci int1_ci {} \
        xint1_switches int1_switches {} \
        xota1 ota1 {inp sump inn sumn outp x1p outn x1n} \
        xcmfb cmfb {outp x1p outn x1n} \
        xdn2a dacswitch $dac_n2 \
        xsn2a sampler {in inn out ln2} \
        xdn2b dacswitch $dac_n2 \
        xsn2b sampler {in inn out ln2} \
        xdn2c dacswitch $dac_n2 \
        xsn2c sampler {in inn out ln2}]
    set left_nets {lp1 lp2 rp sumn x1p cmfb vcmi p1 p2 reset vbcm vbp vbpc vbnc vss inp p1d test tpos plus minus p2d p1tp p1t vrefn}
    set right_nets {ln1 ln2 rn sump x1n resetb p1b p2b vcm vdd inn p1db tneg plusb belowb p1tn p1tz vrefp}
    set ports {inp inn sump sumn x1p x1n plus plusb belowb minus vcmi p1 p1b p1d p1db p2 p2b p2d reset resetb test tpos tneg
        vrefp vrefn vcm vbp vbpc vbnc vbcm vdd vss}

    set extents [dict create]
    foreach {instance cell names} $parts {
        if {[dict exists $extents $cell]} continue
        load $cell
        select top cell
        dict set extents $cell [box values]
    }
    open_cell int1_core

    # stack
    set y 0
    set xmin 0
    set xmax 0
    foreach {instance cell names} $parts {
        lassign [dict get $extents $cell] x1 y1 x2 y2
        set origin [expr {$y - $y2}]
        box 0 $origin 0 $origin
        getcell $cell child 0 0 parent 0 $origin
        identify $instance
        select clear
        dict set origins $instance $origin
        set xmin [expr {min($xmin, $x1)}]
        set xmax [expr {max($xmax, $x2)}]
        set y [expr {$origin + $y1 - 1000}]
    }

    set trunk_x [side_tracks [dict create] $left_nets [expr {$xmin - 800}] -640]
    set trunk_x [side_tracks $trunk_x $right_nets [expr {$xmax + 800}] 640]

    # jogs from each part's terminals on the trunk's side
    set reach [dict create]
    foreach {instance cell names} $parts {
        set origin [dict get $origins $instance]
        set bands {}
        if {[dict exists $keepouts $cell]} {
            set bands [dict get $keepouts $cell]
        }
        foreach side {left right} {
            set nets [expr {$side eq "left" ? $left_nets : $right_nets}]
            set requests {}
            set found [dict create]
            foreach t [dict get $terminals $cell] {
                lassign $t local tside layer x1 y1 x2 y2
                set net [expr {[dict exists $names $local] ? [dict get $names $local] : $local}]
                if {$tside ne $side || $net ni $nets} continue
                set margin [expr {$layer eq "metal5" ? 142 : 40}]
                lappend requests [list $local [expr {$y1 + $margin}] [expr {$y2 - $margin}]]
                dict set found $local [list $layer [expr {($x1 + $x2) / 2}] $net]
            }
            dict for {local height} [jog_heights $requests $bands] {
                lassign [dict get $found $local] layer x net
                set y [expr {$origin + $height}]
                set tx [dict get $trunk_x $net]
                rect metal4 $x [expr {$y - 140}] $tx [expr {$y + 140}]
                if {$layer eq "metal5"} {
                    via4 $x $y
                } else {
                    via3 $x $y
                }
                via4 $tx $y
                dict lappend reach $net $y
            }
        }
    }

    # trunks, at least 4 um2 of metal5 where a net has one jog
    dict for {net ys} $reach {
        set ys [lsort -integer $ys]
        set x [dict get $trunk_x $net]
        set box [list [expr {$x - 160}] [expr {[lindex $ys 0] - 260}] [expr {$x + 160}] [expr {[lindex $ys end] + 260}]]
        rect metal5 {*}$box
        if {$net in $ports} {
            pin $net metal5 {*}$box
        }
    }
    select top cell
    return int1_core
}
