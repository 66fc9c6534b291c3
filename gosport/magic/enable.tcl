# =============================================================================
# enable.tcl  enable corner: kit cells, wiring and pins
# =============================================================================

# Kit cells are placed by reference from the kit's library; the wiring,
# cuts and pins come from gosport/enable.py as plain shapes in um.
proc draw_enable {name} {
    global enable
    set ::tile(flip) 0
    load $name -force
    box 0 0 0 0

    # kit cells, origin on the corner given with each transform
    foreach entry $enable(cells) {
        lassign $entry role cell transform x y
        if {$transform eq ""} {
            getcell $cell child 0 0 parent [um $x] [um $y]
        } else {
            getcell $cell child 0 0 parent [um $x] [um $y] $transform
        }
        identify $role
    }

    # rails, straps, wiring and well fill
    foreach entry $enable(paint) {
        rect {*}$entry
    }

    # cuts
    foreach entry $enable(mcon) {
        square mcon {*}$entry 0.085
    }
    foreach entry $enable(via1) {
        square v1 {*}$entry 0.13
    }
    foreach entry $enable(via2) {
        square v2 {*}$entry 0.14
    }

    # ports
    foreach entry $enable(pins) {
        pin {*}$entry
    }

    # abutment box
    property FIXED_BBOX "0 0 [expr {round($enable(width) * 200)}] [expr {round($enable(height) * 200)}]"
    select top cell
}
