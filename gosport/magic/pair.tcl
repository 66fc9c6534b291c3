# =============================================================================
# pair.tcl  AND-NOR pair tile generator
# =============================================================================
#
# Word 0 is drawn in the lower row, word 1 in the upper row as its mirror
# image, so the two rows share the VPWR rail and n-well in the middle and
# every bit-line contact of the pair lies on one vertical line.  Bit lines and
# supply straps run on metal 2, word lines on metal 3.

# -----------------------------------------------------------------------------
# Rules (um)
# -----------------------------------------------------------------------------

set rule(diff_end)     0.06
set rule(diff_space)   0.27
set rule(endcap)       0.13
set rule(pc_to_diff)   0.19
set rule(pc_to_pdiff)  0.235
set rule(pc_level)     0.45
set rule(tap)          0.31
set rule(well_pdiff)   0.18
set rule(rail_m1)      0.33
set rule(step)         0.075

# storage contact to gate edge, and bit-line contact to gate edge
set rule(cell_gap)     0.265
set rule(bit_gap)      0.315

# AND-NOR and read stack contact to gate edge
set rule(logic_gap)    0.175

# -----------------------------------------------------------------------------
# Drawing primitives
# -----------------------------------------------------------------------------

proc um {value} {
    return [format "%.3fum" $value]
}

proc on_grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

# Row 1 is row 0 mirrored about the middle of the tile
proc rect {layer x1 y1 x2 y2} {
    if {$::tile(flip)} {
        set low  [expr {$::tile(height) - $y2}]
        set y2   [expr {$::tile(height) - $y1}]
        set y1   $low
    }
    box [um [on_grid $x1]] [um [on_grid $y1]] [um [on_grid $x2]] [um [on_grid $y2]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] \
                [expr {$x + $half}] [expr {$y + $half}]
}

proc pin {name layer x1 y1 x2 y2} {
    box [um [on_grid $x1]] [um [on_grid $y1]] [um [on_grid $x2]] [um [on_grid $y2]]
    label $name c $layer
    port make
}

# -----------------------------------------------------------------------------
# Contacts and via stacks
# -----------------------------------------------------------------------------

# Diffusion contact with its local-interconnect pad
proc diff_contact {type x low high} {
    rect $type [expr {$x - 0.085}] $low [expr {$x + 0.085}] $high
    rect li [expr {$x - 0.085}] [expr {$low - 0.085}] \
            [expr {$x + 0.085}] [expr {$high + 0.085}]
}

# Poly contact with its li pad along y or x; none leaves the pad to a bar
# drawn over the contact later
proc poly_contact {x y {along y}} {
    rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] \
              [expr {$x + 0.135}] [expr {$y + 0.165}]
    square pc $x $y 0.085
    if {$along eq "x"} {
        rect li [expr {$x - 0.165}] [expr {$y - 0.085}] \
                [expr {$x + 0.165}] [expr {$y + 0.09}]
    } elseif {$along eq "y"} {
        rect li [expr {$x - 0.085}] [expr {$y - 0.17}] \
                [expr {$x + 0.085}] [expr {$y + 0.17}]
    }
}

proc mcon {x y} {
    square mcon $x $y 0.085
    rect m1 [expr {$x - 0.115}] [expr {$y - 0.145}] \
            [expr {$x + 0.115}] [expr {$y + 0.145}]
}

proc via1 {x y} {
    square v1 $x $y 0.13
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

proc via2 {x y} {
    square v2 $x $y 0.14
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    square m3 $x $y 0.165
}

# -----------------------------------------------------------------------------
# Diffusion strips
# -----------------------------------------------------------------------------

# A strip is a list of nodes and gates from left to right: node x contacted
# and gate x length width.  Diffusion steps lie next to the narrower gate so
# that the wider gate keeps its full overhang.
proc strip {type contact base nodes gates} {
    global rule
    array set edge {}
    set count [llength $gates]
    for {set index 0} {$index < $count} {incr index} {
        lassign [lindex $gates $index] x length width
        set left  [expr {$x - $length / 2.0}]
        set right [expr {$x + $length / 2.0}]
        set edge($index,left) $left
        set edge($index,right) $right
        set edge($index,width) $width
        rect $type $left $base $right [expr {$base + $width}]
    }

    for {set index 0} {$index <= $count} {incr index} {
        lassign [lindex $nodes $index] x contacted
        if {$index == 0} {
            set from [expr {$x - 0.085 - $rule(diff_end)}]
            set to $edge(0,left)
            set wide $edge(0,width)
            set narrow $wide
        } elseif {$index == $count} {
            set from $edge([expr {$count - 1}],right)
            set to [expr {$x + 0.085 + $rule(diff_end)}]
            set wide $edge([expr {$count - 1}],width)
            set narrow $wide
        } else {
            set before [expr {$index - 1}]
            set from $edge($before,right)
            set to $edge($index,left)
            set left_width $edge($before,width)
            set right_width $edge($index,width)
            set narrow [expr {min($left_width, $right_width)}]
            set wide [expr {max($left_width, $right_width)}]
            rect $type $from $base $to [expr {$base + $narrow}]
            if {$left_width < $right_width} {
                set from [expr {$from + $rule(step)}]
            } elseif {$right_width < $left_width} {
                set to [expr {$to - $rule(step)}]
            }
        }
        rect $type $from $base $to [expr {$base + $wide}]
        if {$contacted} {
            set low [expr {$base + 0.125}]
            set high [expr {$base + max($narrow - 0.125, 0.295)}]
            diff_contact $contact $x $low $high
        }
    }
}

# -----------------------------------------------------------------------------
# Column positions
# -----------------------------------------------------------------------------

proc W {name} {
    return $::design(w,$name)
}

proc L {name} {
    return $::design(l,$name)
}

proc length_of {args} {
    set longest 0.0
    foreach name $args {
        set longest [expr {max($longest, $::design(l,$name))}]
    }
    return $longest
}

proc widest {names} {
    set widest 0.0
    foreach name $names {
        set widest [expr {max($widest, $::design(w,$name))}]
    }
    return $widest
}

proc columns {} {
    global rule col
    set cell(s1) [length_of wa0 wa1]
    set cell(s2) [length_of pd0 pu0 pd2 pu2]
    set cell(s3) [length_of pd1 pu1 pd3 pu3]
    set cell(s4) [length_of wa0b wa1b]
    set logic(t1) [length_of g5 g1 g7 g3]
    set logic(t2) [length_of g6 g2 g8 g4]
    set logic(t3) [length_of n2 p1 n4]
    set logic(t4) [length_of n1 n3]

    set col(sc0) 0.28
    set col(s1)  [expr {$col(sc0) + $rule(bit_gap) + $cell(s1) / 2.0}]
    set col(sc1) [expr {$col(s1) + $cell(s1) / 2.0 + $rule(cell_gap)}]
    set col(s2)  [expr {$col(sc1) + $rule(cell_gap) + $cell(s2) / 2.0}]
    set col(sc2) [expr {$col(s2) + $cell(s2) / 2.0 + $rule(cell_gap)}]
    set col(s3)  [expr {$col(sc2) + $rule(cell_gap) + $cell(s3) / 2.0}]
    set col(sc3) [expr {$col(s3) + $cell(s3) / 2.0 + $rule(cell_gap)}]
    set col(s4)  [expr {$col(sc3) + $rule(cell_gap) + $cell(s4) / 2.0}]
    set col(sc4) [expr {$col(s4) + $cell(s4) / 2.0 + $rule(bit_gap)}]

    set col(tc0) [expr {$col(sc4) + 2 * (0.085 + $rule(diff_end)) + $rule(diff_space)}]
    set previous tc0
    foreach index {1 2 3 4} {
        set gate t$index
        set col($gate) [expr {$col($previous) + $rule(logic_gap) + $logic($gate) / 2.0}]
        set col(tc$index) [expr {$col($gate) + $logic($gate) / 2.0 + $rule(logic_gap)}]
        set previous tc$index
    }

    # Supply straps and the read word-line stack
    set col(vgnd) $col(sc2)
    set col(vpwr) [expr {($col(tc1) + $col(t2)) / 2.0 + 0.005}]
    set col(rwl)  $col(t3)
    set col(wwl_left)  [expr {$col(s1) + 0.05}]
    set col(wwl_right) [expr {$col(s4) - 0.05}]
    foreach name [array names col] {
        set col($name) [on_grid $col($name)]
    }
    set col(width) [on_grid [expr {$col(tc4) + 0.085 + $rule(diff_end) + $rule(diff_space) / 2.0}]]
}

# -----------------------------------------------------------------------------
# Heights
# -----------------------------------------------------------------------------

proc levels {} {
    global rule lev
    set nfets {wa0 pd0 pd1 wa0b wa1 pd2 pd3 wa1b g5 g6 g7 g8 n1 n2 n3 n4}
    set pfets {pu0 pu1 pu2 pu3 g1 g2 g3 g4 p1}
    set lev(n0)    [expr {$rule(tap) + $rule(diff_space)}]
    set lev(n1)    [expr {$lev(n0) + [widest $nfets]}]
    set lev(nc)    [expr {$lev(n0) + 0.21}]
    set lev(a)     [expr {$lev(n1) + $rule(pc_to_diff) + 0.085}]
    set lev(b)     [expr {$lev(a) + $rule(pc_level)}]
    set lev(p0)    [expr {$lev(b) + 0.085 + $rule(pc_to_pdiff)}]
    set lev(p1)    [expr {$lev(p0) + [widest $pfets]}]
    set lev(pc)    [expr {$lev(p0) + 0.21}]
    set lev(mid)   [expr {$lev(p1) + $rule(diff_space) + $rule(tap) / 2.0}]
    foreach name [array names lev] {
        set lev($name) [on_grid $lev($name)]
    }
    set lev(height) [expr {2 * $lev(mid)}]
}

# -----------------------------------------------------------------------------
# One row: word 0 (flip 0) or word 1 (flip 1)
# -----------------------------------------------------------------------------

proc pair_row {word} {
    global col lev rule
    set ::tile(flip) $word
    if {$word == 0} {
        array set dev {wa wa0 pda pd0 pdb pd1 wab wa0b pua pu0 pub pu1
                       gn1 g5 gn2 g6 gp1 g1 gp2 g2 nx n2 nr n1}
    } else {
        array set dev {wa wa1 pda pd2 pdb pd3 wab wa1b pua pu2 pub pu3
                       gn1 g7 gn2 g8 gp1 g3 gp2 g4 nx n4 nr n3}
    }
    # storage, n side: WBL | wa | q | pd | GND | pd | qb | wa | WBLB
    strip ndiff ndc $lev(n0) \
        [list [list $col(sc0) 1] [list $col(sc1) 1] [list $col(sc2) 1] \
              [list $col(sc3) 1] [list $col(sc4) 1]] \
        [list [list $col(s1) [L $dev(wa)] [W $dev(wa)]] \
              [list $col(s2) [L $dev(pda)] [W $dev(pda)]] \
              [list $col(s3) [L $dev(pdb)] [W $dev(pdb)]] \
              [list $col(s4) [L $dev(wab)] [W $dev(wab)]]]

    # storage, p side: q | pu | VPWR | pu | qb
    strip pdiff pdc $lev(p0) \
        [list [list $col(sc1) 1] [list $col(sc2) 1] [list $col(sc3) 1]] \
        [list [list $col(s2) [L $dev(pua)] [W $dev(pua)]] \
              [list $col(s3) [L $dev(pub)] [W $dev(pub)]]]

    # AND-NOR and read stack, n side: x | q | xn | RWL | GND | x | rd | RWL | RBL
    strip ndiff ndc $lev(n0) \
        [list [list $col(tc0) 1] [list $col(tc1) 0] [list $col(tc2) 1] \
              [list $col(tc3) 0] [list $col(tc4) 1]] \
        [list [list $col(t1) [L $dev(gn1)] [W $dev(gn1)]] \
              [list $col(t2) [L $dev(gn2)] [W $dev(gn2)]] \
              [list $col(t3) [L $dev(nx)] [W $dev(nx)]] \
              [list $col(t4) [L $dev(nr)] [W $dev(nr)]]]

    # AND-NOR, p side: word 0 VPWR | q | xp | RWL | VPWR | x | RBL, word 1 x | q | xp | RWL | x
    if {$word == 0} {
        strip pdiff pdc $lev(p0) \
            [list [list $col(tc0) 1] [list $col(tc1) 1] [list $col(tc2) 1] [list $col(tc3) 1]] \
            [list [list $col(t1) [L g1] [W g1]] [list $col(t2) [L g2] [W g2]] \
                  [list $col(t3) [L p1] [W p1]]]
    } else {
        strip pdiff pdc $lev(p0) \
            [list [list $col(tc0) 1] [list $col(tc1) 1] [list $col(tc2) 1]] \
            [list [list $col(t1) [L g3] [W g3]] [list $col(t2) [L g4] [W g4]]]
    }

    # gate poly
    set bottom [expr {$lev(n0) - $rule(endcap)}]
    set top [expr {$lev(p1) + $rule(endcap)}]
    gate $col(s1) [L $dev(wa)] $bottom $lev(a) {}
    gate $col(s2) [L $dev(pda)] $bottom $lev(b) [list [L $dev(pua)] $top]
    gate $col(s3) [L $dev(pdb)] $bottom $lev(a) [list [L $dev(pub)] $top]
    gate $col(s4) [L $dev(wab)] $bottom $lev(a) {}
    gate $col(t1) [L $dev(gn1)] $bottom $lev(b) [list [L $dev(gp1)] $top]
    gate $col(t2) [L $dev(gn2)] $bottom $lev(b) [list [L $dev(gp2)] $top]
    if {$word == 0} {
        gate $col(t3) [L $dev(nx)] $bottom $lev(a) [list [L p1] $top]
    } else {
        gate $col(t3) [L $dev(nx)] $bottom $lev(a) {}
    }
    gate $col(t4) [L $dev(nr)] $bottom $lev(b) {}

    # poly contacts
    poly_contact $col(s1) $lev(a)
    poly_contact $col(s4) $lev(a)
    poly_contact $col(s2) $lev(b)
    poly_contact $col(s3) $lev(a)
    poly_contact $col(t1) $lev(b) x
    poly_contact $col(t2) $lev(b) x
    poly_contact $col(t3) $lev(a) none
    poly_contact $col(t4) $lev(b) x

    # storage nodes: q and qb run from n to p in li, cross-coupled at levels a and b
    set n_low [expr {$lev(nc) - 0.17}]
    set p_high [expr {$lev(pc) + 0.17}]
    rect li [expr {$col(sc1) - 0.085}] $n_low [expr {$col(sc1) + 0.085}] $p_high
    rect li [expr {$col(sc3) - 0.085}] $n_low [expr {$col(sc3) + 0.085}] $p_high
    rect li [expr {$col(sc1) - 0.085}] [expr {$lev(a) - 0.085}] \
            [expr {$col(s3) + 0.085}] [expr {$lev(a) + 0.085}]
    rect li [expr {$col(s2) - 0.085}] [expr {$lev(b) - 0.085}] \
            [expr {$col(sc3) + 0.085}] [expr {$lev(b) + 0.085}]

    # supplies of the storage and the AND-NOR
    ground $col(sc2)
    ground $col(tc2)
    power $col(sc2)
    if {$word == 0} {
        power $col(tc0)
        power $col(tc2)
    }

    # bit lines
    mcon $col(sc0) $lev(nc)
    via1 $col(sc0) $lev(nc)
    mcon $col(sc4) $lev(nc)
    via1 $col(sc4) $lev(nc)
    mcon $col(tc4) $lev(nc)
    via1 $col(tc4) $lev(nc)
    if {$word == 0} {
        mcon $col(tc3) $lev(pc)
        rect m1 [expr {$col(tc3) - 0.13}] [expr {$lev(pc) - 0.13}] \
                [expr {$col(tc4) + 0.13}] [expr {$lev(pc) + 0.13}]
        via1 $col(tc4) $lev(pc)
    }

    # write word line: both access gates to metal 3 at the n contact row
    foreach gate {s1 s4} stack {wwl_left wwl_right} {
        mcon $col($gate) $lev(a)
        set x1 [expr {min($col($gate) - 0.115, $col($stack) - 0.13)}]
        set x2 [expr {max($col($gate) + 0.115, $col($stack) + 0.13)}]
        rect m1 $x1 [expr {$lev(nc) - 0.16}] $x2 [expr {$lev(a) + 0.145}]
        via1 $col($stack) $lev(nc)
        via2 $col($stack) $lev(nc)
    }
    rect m3 0 [expr {$lev(nc) - 0.15}] $col(width) [expr {$lev(nc) + 0.15}]

    # read word line: both read gates to metal 3 at level b
    mcon $col(t2) $lev(b)
    mcon $col(t4) $lev(b)
    rect m1 [expr {$col(t2) - 0.115}] [expr {$lev(b) - 0.115}] \
            [expr {$col(t4) + 0.115}] [expr {$lev(b) + 0.115}]
    via1 $col(rwl) $lev(b)
    via2 $col(rwl) $lev(b)
    rect m3 0 [expr {$lev(b) - 0.15}] $col(width) [expr {$lev(b) + 0.15}]

    # stored bit to the AND-NOR input along metal 1 at level b
    mcon $col(sc1) $lev(b)
    mcon $col(t1) $lev(b)
    rect m1 [expr {$col(sc1) - 0.115}] [expr {$lev(b) - 0.115}] \
            [expr {$col(t1) + 0.115}] [expr {$lev(b) + 0.115}]

    # AND-NOR output: n contact and read-stack gate joined in li at level a
    rect li [expr {$col(tc0) - 0.085}] $n_low [expr {$col(tc0) + 0.085}] [expr {$lev(a) + 0.085}]
    rect li [expr {$col(tc0) - 0.085}] [expr {$lev(a) - 0.085}] \
            [expr {$col(t3) + 0.165}] [expr {$lev(a) + 0.085}]
    mcon $col(tc0) $lev(a)
    via1 $col(tc0) $lev(a)
    if {$word == 1} {
        mcon $col(tc0) $lev(pc)
        mcon $col(tc2) $lev(pc)
        rect m1 [expr {$col(tc0) - 0.13}] [expr {$lev(pc) - 0.13}] \
                [expr {$col(tc2) + 0.13}] [expr {$lev(pc) + 0.13}]
        via1 $col(tc0) $lev(pc)
    }

    # ground rail with its substrate taps
    rail psd psc 0.0 $rule(tap) 0.18 0.0 {}
    rect m1 0 0 $col(width) $rule(rail_m1)
    # the strap's pad reaches the tile edge so that abutted pads merge
    square v1 $col(vgnd) 0.165 0.13
    rect m2 [expr {$col(vgnd) - 0.13}] 0 [expr {$col(vgnd) + 0.13}] $rule(rail_m1)
}

# Gate poly from the n row up to its contact level, and on through the p row
# when the column has a pfet
proc gate {x length bottom level upper} {
    set half [expr {$length / 2.0}]
    rect poly [expr {$x - $half}] $bottom [expr {$x + $half}] $level
    if {[llength $upper] == 0} {
        return
    }
    lassign $upper upper_length top
    set half [expr {$upper_length / 2.0}]
    rect poly [expr {$x - $half}] $level [expr {$x + $half}] $top
}

proc ground {x} {
    rect li [expr {$x - 0.085}] 0 [expr {$x + 0.085}] [expr {$::lev(nc) + 0.17}]
}

proc power {x} {
    rect li [expr {$x - 0.085}] [expr {$::lev(pc) - 0.17}] [expr {$x + 0.085}] $::lev(mid)
}

# Tap strip under a rail: diffusion, contacts every pitch, li over it, and
# mcons to the metal-1 rail; skip holds x ranges kept free of li
proc rail {tap contact low high centre inset skip} {
    set width $::col(width)
    rect $tap $inset $low [expr {$width - $inset}] $high
    set pieces {}
    set start 0.0
    foreach range $skip {
        lassign $range from to
        lappend pieces [list $start $from]
        set start $to
    }
    lappend pieces [list $start $width]
    foreach piece $pieces {
        lassign $piece from to
        rect li $from $low $to $high
        # each tap contact is followed by an mcon, which must stay on this li piece
        for {set x [expr {$from + $inset + 0.3}]} {$x + 0.34 <= $to - $inset} {set x [expr {$x + 0.51}]} {
            square $contact $x $centre 0.085
            square mcon [expr {$x + 0.255}] $centre 0.085
        }
    }
}

# -----------------------------------------------------------------------------
# The tile
# -----------------------------------------------------------------------------

proc pair_tile {name} {
    global col lev rule
    columns
    levels
    set ::tile(height) $lev(height)
    load $name -force
    box 0 0 0 0

    pair_row 0
    pair_row 1

    # middle: n-well, VPWR taps and rail; xp crosses from row to row in li
    set ::tile(flip) 0
    set well_low [expr {$lev(p0) - $rule(well_pdiff)}]
    rect nwell 0 $well_low $col(width) [expr {$lev(height) - $well_low}]
    set gap_low [expr {$col(tc1) - 0.255}]
    set gap_high [expr {$col(tc1) + 0.255}]
    set half [expr {$rule(tap) / 2.0}]
    rail nsd nsc [expr {$lev(mid) - $half}] [expr {$lev(mid) + $half}] $lev(mid) $rule(well_pdiff) \
        [list [list $gap_low $gap_high]]
    rect m1 0 [expr {$lev(mid) - $rule(rail_m1)}] $col(width) [expr {$lev(mid) + $rule(rail_m1)}]
    rect li [expr {$col(tc1) - 0.085}] [expr {$lev(pc) - 0.17}] \
            [expr {$col(tc1) + 0.085}] [expr {$lev(height) - $lev(pc) + 0.17}]
    via1 $col(vpwr) $lev(mid)

    # metal-2 lines along the column
    set height $lev(height)
    foreach name {sc0 sc4 tc4 vgnd vpwr} {
        rect m2 [expr {$col($name) - 0.07}] 0 [expr {$col($name) + 0.07}] $height
    }
    rect m2 [expr {$col(tc0) - 0.07}] $lev(a) [expr {$col(tc0) + 0.07}] [expr {$height - $lev(a)}]

    # ports
    set middle [expr {$height / 2.0}]
    foreach {port x} [list WBL $col(sc0) WBLB $col(sc4) RBL $col(tc4) \
                          VGND $col(vgnd) VPWR $col(vpwr)] {
        pin $port m2 [expr {$x - 0.07}] [expr {$middle - 0.07}] [expr {$x + 0.07}] [expr {$middle + 0.07}]
    }
    foreach {port y} [list WWL0 $lev(nc) RWL0 $lev(b) \
                          WWL1 [expr {$height - $lev(nc)}] RWL1 [expr {$height - $lev(b)}]] {
        pin $port m3 0.1 [expr {$y - 0.1}] 0.3 [expr {$y + 0.1}]
    }

    # abutment box
    property FIXED_BBOX "0 0 [expr {round($col(width) * 200)}] [expr {round($height * 200)}]"
    select top cell
    return [list $col(width) $height]
}
