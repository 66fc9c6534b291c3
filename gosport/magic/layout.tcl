# =============================================================================
# layout.tcl  draws every cell of a design and writes mag and gds
# =============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here pair.tcl]
source [file join $here array.tcl]

drc off
snap internal
file mkdir [file join $design(out) mag] [file join $design(out) gds]

proc write_cell {name} {
    global design
    load $name
    select top cell
    # saving under a path would rename the cell, so save from its folder
    set here [pwd]
    cd [file join $design(out) mag]
    save $name
    cd $here
    gds write [file join $design(out) gds $name.gds]
    puts "gosport-layout: wrote $name"
}

set extent [pair_tile $design(pair)]
write_cell $design(pair)
if {!$design(tile_only)} {
    bit_array $design(array) $design(pair) $design(words) $design(bits) $extent
    write_cell $design(array)
    foreach {script draw name} $design(leaves) {
        source [file join $here $script]
        $draw $name
        write_cell $name
    }
}
if {[info exists design(blocks)]} {
    foreach {name words bits} $design(blocks) {
        bit_array $name $design(pair) $words $bits $extent
        write_cell $name
    }
}
puts "gosport-layout: done"
