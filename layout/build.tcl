set here [file normalize [file dirname [info script]]]
foreach part {common route ota1 cmfb capacitors switches leaves assembly} {
    source $here/$part.tcl
}
snap internal
drc off

# DRC=1 in the environment adds a count of Magic's full rules for each cell
proc build {cell} {
    $cell
    writeall force
    gds write $cell
    if {[info exists ::env(DRC)]} {
        drc on
        drc style drc(full)
        select top cell
        drc check
        drc catchup
        puts "drc $cell: [drc list count total]"
        foreach {why boxes} [drc listall why] {
            puts "  $why: [llength $boxes], first at [lindex $boxes 0]"
        }
        drc off
    }
}

set cells {ota1 cmfb int1_cs int1_ci int1_switches int1_reset sampler dacswitch sampler3 dacswitch3 testlevel int1}
if {[info exists ::env(CELLS)]} {
    set cells $::env(CELLS)
}
foreach cell $cells {
    if {[catch {build $cell} message]} {
        puts stderr "$cell: $message"
        exit 1
    }
}
quit -noprompt
