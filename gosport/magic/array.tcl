# =============================================================================
# array.tcl  bit array of pair tiles by abutment
# =============================================================================

# Pair row r holds words 2r and 2r+1; tiles repeat without mirroring.  The
# ground rails and taps centred on the tile edges overlap exactly where
# rows meet.
proc bit_array {name pair words bits tile} {
    global col plan
    lassign $tile width height
    load $name -force
    for {set row 0} {$row < $words / 2} {incr row} {
        for {set column 0} {$column < $bits} {incr column} {
            set x [expr {$column * $width}]
            set y [expr {$row * $height}]
            box [um $x] [um $y] [um $x] [um $y]
            getcell $pair
            identify r${row}c${column}
        }
    }

    # ports: bit lines at the lower edge, word lines at the left edge
    for {set column 0} {$column < $bits} {incr column} {
        set x0 [expr {$column * $width}]
        foreach {port key} {WBL sc0 WBLB sc4 RBL rbl} {
            set x [expr {$x0 + $col($key)}]
            pin "$port\[$column\]" m2 [expr {$x - 0.07}] 0.4 [expr {$x + 0.07}] 0.54
        }
    }
    for {set row 0} {$row < $words / 2} {incr row} {
        set y0 [expr {$row * $height}]
        set even [expr {2 * $row}]
        set odd [expr {2 * $row + 1}]
        foreach {port y} [list "WWL\[$even\]" $plan(lev,nc) "RWL\[$even\]" $plan(lev,b) \
                              "WWL\[$odd\]" [expr {$height - $plan(lev,nc)}] \
                              "RWL\[$odd\]" [expr {$height - $plan(lev,b)}]] {
            pin $port m3 0.1 [expr {$y0 + $y - 0.1}] 0.3 [expr {$y0 + $y + 0.1}]
        }
    }
    foreach {port key} {VGND vgnd VPWR vpwr} {
        set x $col($key)
        pin $port m2 [expr {$x - 0.07}] 0.4 [expr {$x + 0.07}] 0.54
    }

    set top [expr {round($bits * $width * 200)}]
    set right [expr {round($words / 2 * $height * 200)}]
    property FIXED_BBOX "0 0 $top $right"
    select top cell
}
