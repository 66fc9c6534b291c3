# =============================================================================
# colend.tcl  column end: data drivers, data-out inverters and keeper
# =============================================================================
#
# The lower row is kit cells, placed by reference.  The upper row is painted
# from the colend array that gosport/colend.py plans, in heights from the
# upper row's ground edge; rect mirrors them onto the leaf.

# li and metal-1 rail centred on y, with mcons at x
proc colend_rail {y xs} {
    global colend
    rect li 0 [expr {$y - 0.085}] $colend(width) [expr {$y + 0.085}]
    rect m1 0 [expr {$y - 0.24}] $colend(width) [expr {$y + 0.24}]
    foreach x $xs {
        square mcon $x $y 0.085
    }
}

# mcons of a kit row's rail, at the kit cells' own places
proc colend_kit_pitch {} {
    set xs {}
    for {set x 0.23} {$x + 0.085 <= $::colend(width)} {set x [expr {$x + 0.46}]} {
        lappend xs [on_grid $x]
    }
    return $xs
}

# mcons of the array's lower tap strip, so that the two rails coincide
proc colend_tap_pitch {} {
    set inset $::rule(tap_inset)
    set last [expr {$::colend(width) - $inset}]
    set xs {}
    for {set x [expr {$inset + 0.3}]} {$x + 0.34 <= $last} {set x [expr {$x + 0.51}]} {
        lappend xs [on_grid [expr {$x + 0.255}]]
    }
    return $xs
}

# Metal-1 wire between mcon or via pads, as wide as the pads so that it
# leaves no notch, and no longer than they are
proc colend_wire {x1 y1 x2 y2} {
    rect m1 [expr {min($x1, $x2) - 0.115}] [expr {min($y1, $y2) - 0.145}] \
            [expr {max($x1, $x2) + 0.115}] [expr {max($y1, $y2) + 0.145}]
}

# -----------------------------------------------------------------------------
# Upper row
# -----------------------------------------------------------------------------

proc colend_upper {} {
    global colend
    foreach name {n0 pad ptop track_n track_p} {
        set $name $colend(lev,$name)
    }
    set ::tile(height) $colend(height)
    set ::tile(flip) 1

    # diffusion
    foreach run $colend(strips,n) {
        strip ndiff ndc $n0 1 $run
    }
    foreach contact $colend(contacts,n) {
        lassign $contact x low high
        diff_contact ndc $x $low $high 1
    }
    foreach run $colend(strips,p) {
        strip pdiff pdc $ptop -1 $run
    }

    # gates, inverter bars and pads
    foreach gate $colend(poly) {
        rect poly {*}$gate
    }
    foreach bar $colend(bars) {
        lassign $bar x1 x2
        rect poly $x1 [expr {$pad - 0.165}] $x2 [expr {$pad + 0.165}]
    }
    foreach entry $colend(pads) {
        lassign $entry x net
        poly_contact $x $pad
        mcon $x $pad
    }

    # supplies to the rails, drains across the pad level
    foreach entry $colend(supplies) {
        lassign $entry x row
        if {$row eq "n"} {
            rect li [expr {$x - 0.085}] 0 [expr {$x + 0.085}] [expr {$n0 + 0.2}]
        } else {
            rect li [expr {$x - 0.085}] [expr {$ptop - 0.2}] [expr {$x + 0.085}] $colend(row)
        }
    }
    foreach entry $colend(drains) {
        lassign $entry x net
        rect li [expr {$x - 0.085}] [expr {$n0 + 0.04}] [expr {$x + 0.085}] [expr {$ptop - 0.04}]
        mcon $x [expr {$net eq "Q" ? $track_p : $pad}]
    }

    # RBL contacts of the keeper: p's crosses the pad level in li to the n track
    foreach x $colend(rbl_p) {
        rect li [expr {$x - 0.085}] [expr {$track_n - 0.085}] [expr {$x + 0.085}] [expr {$ptop - 0.04}]
        mcon $x $track_n
    }
    foreach x $colend(rbl_n) {
        mcon $x $track_n
    }

    # metal 1 and the vias to metal 2
    foreach entry $colend(wires) {
        colend_wire {*}$entry
    }
    foreach entry $colend(stacks) {
        lassign $entry net x_pad x
        set strap [expr {$colend(height) - $colend(strap,$net)}]
        via1 $x $pad
        via2 $x $strap
        rect m2 [expr {$x - 0.14}] [expr {min($pad, $strap)}] \
                [expr {$x + 0.14}] [expr {max($pad, $strap)}]
    }
    via1 $colend(col,q) $track_p
    via1 $colend(col,rbl) $track_n
    set x $colend(col,rbl)
    rect m2 [expr {$x - 0.07}] 0 [expr {$x + 0.07}] $track_n

    set ::tile(flip) 0
}

# -----------------------------------------------------------------------------
# Lower row and the leaf's wiring on metal 2 and 3
# -----------------------------------------------------------------------------

proc colend_lower {} {
    global colend
    set height $colend(height)
    set row $colend(row)

    foreach {role cell x} $colend(cells) {
        box [um $x] 0 [um $x] 0
        getcell $cell
        identify $role
    }

    # D to both A pins
    set y $colend(data_y)
    lassign $colend(data) a1 a2
    set x $colend(col,data)
    mcon $a1 $y
    mcon $a2 $y
    colend_wire [expr {min($a1, $a2, $x)}] $y [expr {max($a1, $a2, $x)}] $y
    via1 $x $y
    rect m2 [expr {$x - 0.07}] 0 [expr {$x + 0.07}] $y

    # bit lines from the driver's X and the inverse's Y to the top edge
    set y $colend(output_y)
    foreach out $colend(outputs) key {wbl wblb} {
        set x $colend(col,$key)
        mcon $out $y
        colend_wire $out $y $x $y
        via1 $x $y
        rect m2 [expr {$x - 0.07}] $y [expr {$x + 0.07}] $height
    }

    # Q down to the lower edge
    set x $colend(col,q)
    rect m2 [expr {$x - 0.07}] 0 [expr {$x + 0.07}] [expr {$height - $colend(lev,track_p)}]

    # supply straps: VGND from rail to rail, VPWR from the middle rail up
    set x $colend(col,vgnd)
    via1 $x 0
    via1 $x $height
    rect m2 [expr {$x - 0.07}] 0 [expr {$x + 0.07}] $height
    set x $colend(col,vpwr)
    via1 $x $row
    rect m2 [expr {$x - 0.07}] $row [expr {$x + 0.07}] $height

    # keeper enable straps across the leaf
    foreach net {ANY ANYB} {
        set y $colend(strap,$net)
        rect m3 0 [expr {$y - $colend(strap_half)}] $colend(width) [expr {$y + $colend(strap_half)}]
    }
}

# -----------------------------------------------------------------------------
# The leaf
# -----------------------------------------------------------------------------

proc draw_colend {name} {
    global colend
    set width $colend(width)
    set height $colend(height)
    set row $colend(row)
    load $name -force
    box 0 0 0 0
    set ::tile(flip) 0
    set ::tile(height) $height

    colend_upper
    colend_lower

    # rails and the n-well that joins the kit cells' well
    colend_rail 0 [colend_kit_pitch]
    colend_rail $colend(row) [colend_kit_pitch]
    colend_rail $height [colend_tap_pitch]
    set top [expr {$height - ($colend(lev,p0) - $::rule(well_pdiff))}]
    rect nwell -0.19 1.305 [expr {$width + 0.19}] $top

    # ports
    set edge [expr {$height - 0.14}]
    foreach {port key} {WBL wbl WBLB wblb RBL rbl VGND vgnd VPWR vpwr} {
        set x $colend(col,$key)
        pin $port m2 [expr {$x - 0.07}] $edge [expr {$x + 0.07}] $height
    }
    foreach {port key} {D data Q q} {
        set x $colend(col,$key)
        pin $port m2 [expr {$x - 0.07}] 0 [expr {$x + 0.07}] 0.14
    }
    foreach port {ANY ANYB} {
        set y $colend(strap,$port)
        pin $port m3 0.1 [expr {$y - 0.1}] 0.3 [expr {$y + 0.1}]
    }

    property FIXED_BBOX "0 0 [expr {round($width * 200)}] [expr {round($height * 200)}]"
    select top cell
}
