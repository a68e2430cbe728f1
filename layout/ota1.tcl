proc ota1 {} {
    open_cell ota1
    set p sky130_fd_pr__pfet_01v8_lvt
    set n sky130_fd_pr__nfet_01v8
    set ring {viagl 100 viagr 100}

    # eight fingers a side, ABBAABBA, and a dummy finger at each end
    set pair [device $p w 21.25 l 0.6 nf 18 {*}$ring]
    set tail [device $p w 21.125 l 2 nf 12 {*}$ring]
    set top [device $p w 12.98 l 2 nf 10 {*}$ring]
    set cascode [device $p w 22 l 0.5 nf 4 {*}$ring]
    set ncascode [device $n w 11 l 1 nf 2 {*}$ring]
    set sink [device $n w 9.625 l 10 nf 5 {*}$ring]
    set cmsink [device $n w 6.5 l 4 nf 1 {*}$ring]

    set rows [list \
        [list $top $top] {xm4 xm5} \
        [list $tail] {xm3} \
        [list $cascode $cascode] {xm6 xm7} \
        [list $pair] {xpair} \
        [list $ncascode $ncascode] {xm8 xm9} \
        [list $sink] {xm10a} \
        [list $sink] {xm11a} \
        [list $sink] {xm11b} \
        [list $sink] {xm10b} \
        [list $cmsink $cmsink] {xm12 xm13}]

    set half 0
    foreach {infos names} $rows {
        set half [expr {max($half, [row_half_width $infos])}]
    }
    set left [list inn foldp outp topp tail cmfb vbcm vbnc vbpc vbp vss vdd]
    set right [list inp foldn outn topn - cmfb vbcm vbnc vbpc vbp vss vdd]
    channel_setup [expr {-$half - 400}] [expr {$half + 400}] 320 $left $right

    set y 0
    foreach {infos names} $rows {
        lassign [place_row $y $infos $names] placed y
        foreach device $placed {
            dict set devices [dict get $device name] $device
        }
    }

    # top sources and tail source
    foreach {name side drain} {xm4 left topp xm5 right topn} {
        set d [dict get $devices $name]
        wire_device $d $side [list [list vdd [columns_of $d 0]] [list $drain [columns_of $d 1]]] vbp top vdd
    }
    set d [dict get $devices xm3]
    wire_device $d left [list [list vdd [columns_of $d 0]] [list tail [columns_of $d 1]]] vbp top vdd

    # cascodes
    foreach {name side source drain} {xm6 left topp outp xm7 right topn outn} {
        set d [dict get $devices $name]
        wire_device $d $side [list [list $source [columns_of $d 0]] [list $drain [columns_of $d 1]]] vbpc top vdd
    }
    foreach {name side source drain} {xm8 left foldp outp xm9 right foldn outn} {
        set d [dict get $devices $name]
        wire_device $d $side [list [list $source [columns_of $d 0]] [list $drain [columns_of $d 1]]] vbnc top vss
    }

    # sinks, each in two halves stacked ABBA on the axis
    foreach {name side drain} {xm10a left foldp xm11a right foldn xm11b right foldn xm10b left foldp} {
        set d [dict get $devices $name]
        wire_device $d $side [list [list vss [columns_of $d 0]] [list $drain [columns_of $d 1]]] vbcm top vss 1
    }
    foreach {name side drain} {xm12 left foldp xm13 right foldn} {
        set d [dict get $devices $name]
        wire_device $d $side [list [list vss [columns_of $d 0]] [list $drain [columns_of $d 1]]] cmfb top vss
    }

    # input pair: xm1 (inp, foldn) takes fingers A, xm2 (inn, foldp) fingers B
    set d [dict get $devices xpair]
    set fingers_a {1 2 7 8 9 10 15 16}
    set fingers_b {3 4 5 6 11 12 13 14}
    set tail_columns {0 1 3 5 7 9 11 13 15 17 18}
    wire_device $d left [list [list tail $tail_columns] [list foldp {4 6 12 14}] [list foldn {2 8 10 16} right]] "" top tail
    reach right inp [finger_gates $d top $fingers_a [track_x right inp]]
    reach left inn [finger_gates $d bottom $fingers_b [track_x left inn]]

    # dummy gates to the ring, which is tail
    lassign [dict get $d ring] rx1 ry1 rx2 ry2
    set pads [dict get $d top]
    lassign [lindex $pads 0] x1 y1 x2 y2
    rect metal1 $rx1 [expr {$y1 - 6}] [expr {$x2 + 12}] [expr {$y2 + 6}]
    lassign [lindex $pads 17] x1 y1 x2 y2
    rect metal1 [expr {$x1 - 12}] [expr {$y1 - 6}] $rx2 [expr {$y2 + 6}]

    finish_channels [expr {$y - 200}] 300 {inp inn outp outn cmfb vbp vbpc vbnc vbcm vdd vss}
    select top cell
    return ota1
}
