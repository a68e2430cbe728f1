proc cmfb {} {
    open_cell cmfb
    set small {w 0.42 nf 1 topc 0 viagl 100 viagr 100}
    set nswitch [device sky130_fd_pr__nfet_01v8_lvt l 0.15 {*}$small]
    set pswitch [device sky130_fd_pr__pfet_01v8_lvt l 0.35 {*}$small]
    set capacitor [device sky130_fd_pr__cap_mim_m3_1 w 6.9 l 6.9]

    # the sense capacitors and the gates on cmfb, outp and outn come first, next
    # to ota1 above. The cmfb gates lead, so that the cmfb jog leaves the cell
    # two rows above the p1 jog rather than beside it.
    set sense {xc1 cmfb outp xc2 cmfb outn}
    set gates {
        xm7 xm8 innerp cmfb p1
        xm15 xm16 innern cmfb p1
        xm5 xm6 outerp outp p1
        xm13 xm14 outern outn p1
        xm1 xm2 outerp vcm p2
        xm9 xm10 outern vcm p2
        xm3 xm4 innerp vbcm p2
        xm11 xm12 innern vbcm p2
    }
    set refresh {xc3 innerp outerp xc4 innern outern}
    set half [expr {max([half_width $capacitor], 200 + 2 * max([half_width $nswitch], [half_width $pswitch]))}]
    # cmfb takes the outermost tracks, beside vss and vdd, so that its jog
    # crosses no phase track
    set left {outp outn outerp innerp outern innern vcm vbcm p1 p2 vss cmfb}
    set right {outp outn outerp innerp outern innern vcm vbcm p1b p2b vdd cmfb}
    channel_setup [expr {-$half - 400}] [expr {$half + 400}] 320 $left $right

    set y 0
    set gaps {}
    foreach {name top bottom} $sense {
        lassign [place_row $y [list $capacitor] [list $name]] placed y
        wire_capacitor [lindex $placed 0] $capacitor $top $bottom
        lappend gaps [expr {$y + 280}] [expr {$y + 40}]
    }
    foreach {nname pname a b phase} $gates {
        lassign [place_pair $y $nswitch $pswitch [list $nname $pname]] placed y
        lassign $placed n p
        wire_small $n left $a $b $phase vss
        wire_small $p right $a $b ${phase}b vdd
        lappend gaps [expr {$y + 280}] [expr {$y + 40}]
    }
    set y_gates $y
    foreach {name top bottom} $refresh {
        lassign [place_row $y [list $capacitor] [list $name]] placed y
        wire_capacitor [lindex $placed 0] $capacitor $top $bottom
        # both tracks of a plate run down to its capacitor, so that each
        # crosses as many p2 gate stubs as p2b stubs
        set y0 [dict get [lindex $placed 0] y]
        reach right $top $y0
        reach left $bottom $y0
    }

    # three p2b stubs cross the right tracks of the inner plates, about 0.25
    # and 0.4 fF, to take back the negative charge that the p2 nfets leave on
    # those plates when they open
    set x_p2b [track_x right p2b]
    set x_end [expr {[track_x right innerp] - 120}]
    foreach k {0 1 2} {
        set y_stub [expr {$y_gates - 300 - $k * 200}]
        stub $x_end $y_stub $x_p2b 32
        reach right p2b $y_stub
    }

    finish_channels [expr {$y - 200}] 300 {outp outn cmfb p1 p1b p2 p2b vcm vbcm vdd vss} [bus_heights $gaps]
    select top cell
    return cmfb
}
