# =============================================================================
# wldrv.tcl  read and write word-line driver column generator
# =============================================================================
#
# The kit cells are placed by reference, one sc_hd row a word, even rows as
# drawn and odd rows flipped so that each pair of rows matches a pair tile.
# Positions come from gosport/wldrv.py as the wldrv array, in um from the
# column's lower left corner; the drawing procedures are pair.tcl's.

proc via3 {x y} {
    square m3 $x $y $::wldrv(pad)
    square v3 $x $y 0.16
    square m4 $x $y 0.165
}

proc draw_wldrv {name} {
    global wldrv
    set ::tile(flip) 0
    set width $wldrv(width)
    set height $wldrv(height)
    set wire [expr {$wldrv(wire) / 2.0}]
    load $name -force
    box 0 0 0 0

    # kit cells
    for {set word 0} {$word < $wldrv(words)} {incr word} {
        set bottom [expr {$word * $wldrv(row)}]
        foreach entry $wldrv(cells) {
            lassign $entry role cell x
            box [um $x] [um $bottom] [um $x] [um $bottom]
            if {$word % 2} {
                getcell $cell v
            } else {
                getcell $cell
            }
            identify $role$word
        }
    }

    # spacer at the array's edge: rails and n-well carried across, no FEOL
    set kit $wldrv(kit)
    lassign $wldrv(well) well_low well_high
    for {set row 0} {$row <= $wldrv(words)} {incr row} {
        set y [expr {$row * $wldrv(row)}]
        rect m1 $kit [expr {$y - $wldrv(rail)}] $width [expr {$y + $wldrv(rail)}]
    }
    for {set row 0} {$row < $wldrv(words)} {incr row 2} {
        set y [expr {$row * $wldrv(row)}]
        rect nwell $kit [expr {$y + $well_low}] $width [expr {$y + 2 * $wldrv(row) - $well_low}]
    }

    for {set word 0} {$word < $wldrv(words)} {incr word} {
        foreach role {rwl wwl} {
            lassign $wldrv(port,$role) input output

            # output: X up to the word line, which runs to the right edge
            lassign $wldrv(out,$role,$word) x y
            mcon $x $y
            via1 $x $y
            via2 $x $y
            rect m3 [expr {$x - 0.165}] [expr {$y - $wire}] $width [expr {$y + $wire}]
            pin "$output\[$word\]" m3 [expr {$width - 0.2}] [expr {$y - 0.1}] $width [expr {$y + 0.1}]

            # input: from the left edge on metal 4 down to A; a short wire runs on
            # past its stack for the metal-4 minimum area
            lassign $wldrv(in,$role,$word) pin_x pin_y x y end
            mcon $pin_x $pin_y
            rect m1 [expr {$x - 0.13}] [expr {min($y, $pin_y)}] \
                    [expr {$x + 0.13}] [expr {max($y, $pin_y)}]
            via1 $x $y
            via2 $x $y
            via3 $x $y
            rect m4 0 [expr {$y - $wire}] $end [expr {$y + $wire}]
            pin "$input\[$word\]" m4 0 [expr {$y - 0.1}] 0.2 [expr {$y + 0.1}]
        }
    }

    # supplies: a metal-2 strap over every rail of its net
    set half [expr {$wldrv(strap) / 2.0}]
    foreach net {VGND VPWR} first {0 1} {
        set x $wldrv(strap,$net)
        rect m2 [expr {$x - $half}] 0 [expr {$x + $half}] $height
        for {set row $first} {$row <= $wldrv(words)} {incr row 2} {
            via1 $x [expr {$row * $wldrv(row)}]
        }
        set middle [expr {($first + 0.5) * $wldrv(row)}]
        pin $net m2 [expr {$x - $half}] [expr {$middle - 0.07}] \
                    [expr {$x + $half}] [expr {$middle + 0.07}]
    }

    # abutment box
    property FIXED_BBOX "0 0 [expr {round($width * 200)}] [expr {round($height * 200)}]"
    select top cell
}
