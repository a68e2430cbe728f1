# coordinates are in magic internal units of 5 nm
proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# a cell is always drawn afresh, because a .mag left from an earlier run
# would keep its old device instances under the new ones
proc open_cell {name} {
    load $name -force
    select top cell
    select area
    delete
    box 0 0 0 0
}

# tracks beside a block, one net each, stepping away from its edge
proc side_tracks {positions nets start pitch} {
    set k 0
    foreach net $nets {
        dict set positions $net [expr {$start + $k * $pitch}]
        incr k
    }
    return $positions
}

# kit devices
set device_cache [dict create]
set device_count 0

proc read_mag {path} {
    set geometry [dict create]
    set layer ""
    set file [open $path]
    while {[gets $file line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend geometry $layer [list $x1 $y1 $x2 $y2]
        }
        if {[regexp {^string FIXED_BBOX (.*)$} $line -> bbox]} {
            dict set geometry bbox $bbox
        }
    }
    close $file
    return $geometry
}

# generate one kit device cell and return its geometry: contact columns,
# gate pads, ring centre line and outer extent
proc device {type args} {
    global device_cache device_count
    set key [list $type {*}$args]
    if {[dict exists $device_cache $key]} {
        return [dict get $device_cache $key]
    }
    set parent [cellname list self]
    set probe probe[incr device_count]
    box 0 0 0 0
    magic::gencell sky130::$type $probe {*}$args
    set def [instance list celldef $probe]
    writeall force $def
    select cell $probe
    delete
    load $parent

    set geometry [read_mag $def.mag]
    set info [dict create def $def]
    set columns {}
    foreach layer {pdiffc ndiffc} {
        if {[dict exists $geometry $layer]} {
            foreach r [dict get $geometry $layer] {
                lassign $r x1 y1 x2 y2
                lappend columns [list [expr {($x1 + $x2) / 2}] $y1 $y2]
            }
        }
    }
    dict set info columns [lsort -integer -index 0 $columns]
    set top {}
    set bottom {}
    if {[dict exists $geometry polycont]} {
        foreach r [dict get $geometry polycont] {
            lassign $r x1 y1 x2 y2
            if {$y1 > 0} {lappend top $r} else {lappend bottom $r}
        }
    }
    dict set info top [lsort -integer -index 0 $top]
    dict set info bottom [lsort -integer -index 0 $bottom]
    if {[dict exists $geometry bbox]} {
        dict set info ring [dict get $geometry bbox]
    }
    set xs {}
    set ys {}
    dict for {layer rects} $geometry {
        if {$layer eq "bbox"} continue
        foreach r $rects {
            lappend xs [lindex $r 0] [lindex $r 2]
            lappend ys [lindex $r 1] [lindex $r 3]
        }
    }
    dict set info extent [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
        [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
    foreach layer {mimcapcontact via3} {
        if {[dict exists $geometry $layer]} {
            dict set info $layer [dict get $geometry $layer]
        }
    }
    dict set device_cache $key $info
    return $info
}

# place a device centred on x y and return its geometry in the cell's coordinates
proc place {info name x y} {
    box $x $y $x $y
    getcell [dict get $info def] child 0 0 parent $x $y
    identify $name
    select clear
    set placed [dict create name $name x $x y $y]
    set columns {}
    foreach c [dict get $info columns] {
        lassign $c xc y1 y2
        lappend columns [list [expr {$xc + $x}] [expr {$y1 + $y}] [expr {$y2 + $y}]]
    }
    dict set placed columns $columns
    foreach side {top bottom} {
        set pads {}
        foreach r [dict get $info $side] {
            lassign $r x1 y1 x2 y2
            lappend pads [list [expr {$x1 + $x}] [expr {$y1 + $y}] [expr {$x2 + $x}] [expr {$y2 + $y}]]
        }
        dict set placed $side $pads
    }
    lassign [dict get $info extent] x1 y1 x2 y2
    dict set placed extent [list [expr {$x1 + $x}] [expr {$y1 + $y}] [expr {$x2 + $x}] [expr {$y2 + $y}]]
    if {[dict exists $info ring]} {
        lassign [dict get $info ring] x1 y1 x2 y2
        dict set placed ring [list [expr {$x1 + $x}] [expr {$y1 + $y}] [expr {$x2 + $x}] [expr {$y2 + $y}]]
    }
    return $placed
}

# a via is centred on a point and must sit inside both metals, each 30 nm
# beyond it on one axis
proc via1 {x y {height 52}} {
    set y1 [expr {$y - $height / 2}]
    set y2 [expr {$y + $height / 2}]
    rect metal1 [expr {$x - 26}] [expr {$y1 - 6}] [expr {$x + 26}] [expr {$y2 + 6}]
    rect metal2 [expr {$x - 32}] $y1 [expr {$x + 32}] $y2
    rect via1 [expr {$x - 26}] $y1 [expr {$x + 26}] $y2
}

proc via2 {x y} {
    rect via2 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
    rect metal2 [expr {$x - 50}] [expr {$y - 32}] [expr {$x + 50}] [expr {$y + 32}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 32}] [expr {$y - 38}] [expr {$x + 32}] [expr {$y + 38}]
    rect metal4 [expr {$x - 34}] [expr {$y - 34}] [expr {$x + 34}] [expr {$y + 34}]
    rect via3 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
}

proc via4 {x y} {
    rect via4 [expr {$x - 118}] [expr {$y - 118}] [expr {$x + 118}] [expr {$y + 118}]
}

# metal1 bar over the gate pads of the given fingers, widened away from the
# diffusion so that a via fits
proc gate_bar {placed side fingers} {
    set pads [dict get $placed $side]
    set xs {}
    foreach f $fingers {
        lassign [lindex $pads $f] x1 y1 x2 y2
        lappend xs [expr {$x1 - 12}] [expr {$x2 + 12}]
        set py1 [expr {$y1 - 6}]
        set py2 [expr {$y2 + 6}]
    }
    if {$side eq "top"} {
        set py2 [expr {$py1 + 64}]
    } else {
        set py1 [expr {$py2 - 64}]
    }
    set bar [list [tcl::mathfunc::min {*}$xs] $py1 [tcl::mathfunc::max {*}$xs] $py2]
    rect metal1 {*}$bar
    return $bar
}

# metal1 over both sides of the guard ring
proc ring_sides {placed} {
    lassign [dict get $placed ring] x1 y1 x2 y2
    foreach x [list $x1 $x2] {
        rect metal1 [expr {$x - 29}] [expr {$y1 - 17}] [expr {$x + 29}] [expr {$y2 + 17}]
    }
}

# a metal2 strap from the given columns to x_end, with vias on the columns
proc strap {placed indices y1 y2 x_end} {
    set columns [dict get $placed columns]
    set xs [list $x_end]
    foreach i $indices {
        set xc [lindex [lindex $columns $i] 0]
        lappend xs [expr {$xc - 30}] [expr {$xc + 30}]
        via1 $xc [expr {($y1 + $y2) / 2}] [expr {$y2 - $y1}]
    }
    rect metal2 [tcl::mathfunc::min {*}$xs] $y1 [tcl::mathfunc::max {*}$xs] $y2
}

# metal3 track, and a metal2 stub onto one
proc track {x y1 y2} {
    rect metal3 [expr {$x - 80}] $y1 [expr {$x + 80}] $y2
}

proc stub {x_from y x_track {half 50}} {
    rect metal2 $x_from [expr {$y - $half}] $x_track [expr {$y + $half}]
    via2 $x_track $y
}

# terminals and metal4 keepouts of each cell, for the level above
set terminals [dict create]
set keepouts [dict create]

proc terminal {net side layer x1 y1 x2 y2} {
    global terminals
    dict lappend terminals [cellname list self] [list $net $side $layer $x1 $y1 $x2 $y2]
}

proc keepout {y1 y2} {
    global keepouts
    dict lappend keepouts [cellname list self] [list $y1 $y2]
}

proc pin {name layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}
