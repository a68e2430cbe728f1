set cell int1
if {[info exists ::env(CELL)]} {
    set cell $::env(CELL)
}
crashbackups stop
drc off
addpath $::env(LAYOUT)

# flattened first, as in the sign-off extraction, so that coupling between
# neighbouring cells is found the same way
load $cell
select top cell
expand
flatten ${cell}_flat
load ${cell}_flat
select top cell

extract do local
extract no resistance
extract do aliases
extract all

# capacitors under 1 fF are dropped, about half of the elements and 3 % of the
# wiring, and parallel fingers of one size become one device with m
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 1
ext2spice merge conservative
ext2spice -o ${cell}_flat.spice
quit -noprompt
