# right-plate switches and the summing-node reset of int1_network, p side on the left
proc int1_switches {} {
    open_cell int1_switches
    set small {nf 1 topc 0 viagl 100 viagr 100}
    set plate [device sky130_fd_pr__nfet_01v8 w 2 l 0.15 {*}$small]
    set ireset [device sky130_fd_pr__nfet_01v8 w 1 l 0.15 {*}$small]

    set half [expr {200 + 2 * [half_width $plate]}]
    set left {rp sumn sump vcmi p1 p2 reset vss}
    set right {rn sump sumn vcmi p1 p2 vss}
    channel_setup [expr {-$half - 400}] [expr {$half + 400}] 320 $left $right

    set y 0
    lassign [place_pair $y $plate $plate {xmrp1 xmrn1}] placed y
    wire_small [lindex $placed 0] left rp vcmi p1 vss
    wire_small [lindex $placed 1] right rn vcmi p1 vss
    lassign [place_pair $y $plate $plate {xmrp2 xmrn2}] placed y
    wire_small [lindex $placed 0] left rp sumn p2 vss
    wire_small [lindex $placed 1] right rn sump p2 vss
    lassign [place_row $y [list $ireset] {xmri}] placed y
    wire_small [lindex $placed 0] left sump sumn reset vss

    finish_channels [expr {$y - 200}] 300 {rp rn sump sumn vcmi p1 p2 reset vss}
    select top cell
    return int1_switches
}

# output reset, placed next to the CMFB so that x1p and x1n need not climb
# past the arrays
proc int1_reset {} {
    open_cell int1_reset
    set small {nf 1 topc 0 viagl 100 viagr 100}
    set nreset [device sky130_fd_pr__nfet_01v8_lvt w 1 l 0.15 {*}$small]
    set preset [device sky130_fd_pr__pfet_01v8_lvt w 2 l 0.35 {*}$small]

    set half [expr {200 + 2 * max([half_width $nreset], [half_width $preset])}]
    channel_setup [expr {-$half - 400}] [expr {$half + 400}] 320 {x1p x1n reset vss} {x1n x1p resetb vdd}
    lassign [place_pair 0 $nreset $preset {xmro xmrop}] placed y
    wire_small [lindex $placed 0] left x1p x1n reset vss
    wire_small [lindex $placed 1] right x1n x1p resetb vdd

    finish_channels [expr {$y - 200}] 300 {x1p x1n reset resetb vdd vss}
    select top cell
    return int1_reset
}
