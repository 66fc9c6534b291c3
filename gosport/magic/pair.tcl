# =============================================================================
# pair.tcl  AND-NOR pair tile generator
# =============================================================================
#
# Word 0 is drawn in the lower row, word 1 in the upper row as its mirror
# image, so the two rows share the VPWR rail and n-well in the middle.  The
# ground rails and substrate taps lie on the tile's lower and upper edges,
# centred on them, so each is shared with the neighbouring tile.  Positions
# come from gosport/tile.py as the plan array; this file paints and wires
# them.  Bit lines and supply straps run on metal 2, word lines on metal 3.

# -----------------------------------------------------------------------------
# Rules (um)
# -----------------------------------------------------------------------------

set rule(tap)          0.26
set rule(tap_inset)    0.135
set rule(well_pdiff)   0.18
set rule(endcap)       0.13
set rule(rail_m1)      0.17
set rule(step)         0.075
set rule(diff_end)     0.145

# write word-line via stacks: via 1 and via 2 clear of the bit-line vias
set rule(wwl_via1)     0.35
set rule(wwl_via2)     0.41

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
    if {$y1 > $y2} {
        lassign [list $y2 $y1] y1 y2
    }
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

proc lev {name} {
    return $::plan(lev,$name)
}

# -----------------------------------------------------------------------------
# Contacts and via stacks
# -----------------------------------------------------------------------------

# Diffusion contact with its li pad along y (1) or, next to a gate pad at
# the lower level, along x (2) so that the pad keeps clear of it
proc diff_contact {type x low high along} {
    rect $type [expr {$x - 0.085}] $low [expr {$x + 0.085}] $high
    if {$along == 2} {
        rect li [expr {$x - 0.165}] $low [expr {$x + 0.165}] $high
    } else {
        rect li [expr {$x - 0.085}] [expr {min($low, $high) - 0.085}] \
                [expr {$x + 0.085}] [expr {max($low, $high) + 0.085}]
    }
}

proc poly_contact {x y} {
    rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] \
              [expr {$x + 0.135}] [expr {$y + 0.165}]
    square pc $x $y 0.085
    rect li [expr {$x - 0.085}] [expr {$y - 0.165}] \
            [expr {$x + 0.085}] [expr {$y + 0.165}]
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

# m1 wire of 0.14 um between two points on one line
proc wire {layer x1 y1 x2 y2 {half 0.07}} {
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
                [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# -----------------------------------------------------------------------------
# Diffusion strips
# -----------------------------------------------------------------------------

# A strip is a list of items from left to right: node x contacted, gate
# left length width, or pass left length width for diffusion with no gate.
# The strip grows from anchor in the direction of sign.  Diffusion steps
# lie next to the narrower gate so that the wider gate keeps its overhang.
proc span {anchor sign width} {
    return [list $anchor [expr {$anchor + $sign * $width}]]
}

proc strip {type contact anchor sign items} {
    global rule
    set count [llength $items]
    for {set index 1} {$index < $count} {incr index 2} {
        lassign [lindex $items $index] kind left length width
        lassign [span $anchor $sign $width] y1 y2
        rect $type $left $y1 [expr {$left + $length}] $y2
    }

    for {set index 0} {$index < $count} {incr index 2} {
        lassign [lindex $items $index] kind x contacted
        if {$index == 0} {
            lassign [lindex $items 1] kind left length width
            set from [expr {$x - $rule(diff_end)}]
            set to $left
            set narrow $width
            set wide $width
        } elseif {$index == $count - 1} {
            lassign [lindex $items [expr {$index - 1}]] kind left length width
            set from [expr {$left + $length}]
            set to [expr {$x + $rule(diff_end)}]
            set narrow $width
            set wide $width
        } else {
            lassign [lindex $items [expr {$index - 1}]] kind left length left_width
            set from [expr {$left + $length}]
            lassign [lindex $items [expr {$index + 1}]] kind to length right_width
            set narrow [expr {min($left_width, $right_width)}]
            set wide [expr {max($left_width, $right_width)}]
            lassign [span $anchor $sign $narrow] y1 y2
            rect $type $from $y1 $to $y2
            if {$left_width < $right_width} {
                set from [expr {$from + $rule(step)}]
            } elseif {$right_width < $left_width} {
                set to [expr {$to - $rule(step)}]
            }
        }
        lassign [span $anchor $sign $wide] y1 y2
        rect $type $from $y1 $to $y2
        if {$contacted} {
            set low [expr {$anchor + $sign * 0.125}]
            set high [expr {$anchor + $sign * max($narrow - 0.125, 0.295)}]
            diff_contact $contact $x $low $high $contacted
        }
    }
}

# Gate poly from below the n row to the pad level, and on through the p
# row when the column has a pfet
proc gate {left length level upper} {
    global rule
    set bottom [expr {[lev n0] - $rule(endcap)}]
    rect poly $left $bottom [expr {$left + $length}] $level
    if {[llength $upper] == 0} {
        return
    }
    lassign $upper upper_left upper_length
    rect poly $upper_left $level [expr {$upper_left + $upper_length}] \
        [expr {[lev ptop] + $rule(endcap)}]
}

# -----------------------------------------------------------------------------
# Supplies
# -----------------------------------------------------------------------------

proc ground {x} {
    rect li [expr {$x - 0.085}] 0 [expr {$x + 0.085}] [lev nc]
}

proc power {x} {
    rect li [expr {$x - 0.085}] [expr {[lev pc] - 0.17}] [expr {$x + 0.085}] [lev mid]
}

# Tap strip centred on y: diffusion, contacts every pitch, li over it, and
# mcons to the metal-1 rail; skip holds x ranges kept free of li
proc tap_strip {tap contact y inset skip} {
    global rule
    set width $::plan(width)
    set half [expr {$rule(tap) / 2.0}]
    rect $tap $inset [expr {$y - $half}] [expr {$width - $inset}] [expr {$y + $half}]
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
        rect li $from [expr {$y - $half}] $to [expr {$y + $half}]

        # each tap contact is followed by an mcon, which must stay on this li piece
        set first [expr {max($from, $inset) + 0.3}]
        set last [expr {min($to, $width - $inset)}]
        set placed 0
        for {set x $first} {$x + 0.34 <= $last} {set x [expr {$x + 0.51}]} {
            square $contact $x $y 0.085
            square mcon [expr {$x + 0.255}] $y 0.085
            incr placed
        }

        # a piece too short for a tap contact still joins the rail
        if {!$placed} {
            square mcon [on_grid [expr {($from + $to) / 2.0}]] $y 0.085
        }
    }
    rect m1 0 [expr {$y - $rule(rail_m1)}] $width [expr {$y + $rule(rail_m1)}]
}

# -----------------------------------------------------------------------------
# Plan access
# -----------------------------------------------------------------------------

proc L {name} {
    return $::design(l,$name)
}

proc F {name} {
    return [expr {$::design(w,$name) / $::design(fingers,$name)}]
}

# Left edge of a gate part of length inside a column of length column
proc part {left column length} {
    set offset [expr {floor(($column - $length) / 2.0 / 0.005 + 1e-6) * 0.005}]
    return [expr {$left + $offset}]
}

proc centre {left length} {
    return [expr {$left + $length / 2.0}]
}

proc gate_fields {gate row} {
    set base [expr {3 + 6 * $row}]
    return [lrange $gate $base [expr {$base + 5}]]
}

# -----------------------------------------------------------------------------
# Storage of one word
# -----------------------------------------------------------------------------

proc storage_row {word} {
    global plan rule
    if {$word == 0} {
        array set dev {wa wa0 pda pd0 pdb pd1 wab wa0b pua pu0 pub pu1}
    } else {
        array set dev {wa wa1 pda pd2 pdb pd3 wab wa1b pua pu2 pub pu3}
    }
    foreach name {sc0 sc1 sc2 sc3 sc4 s1 s2 s3 s4} {
        set $name $plan(col,$name)
    }
    foreach {column nfet pfet} [list s1 $dev(wa) {} s2 $dev(pda) $dev(pua) \
                                    s3 $dev(pdb) $dev(pub) s4 $dev(wab) {}] {
        set length $plan(length,$column)
        set left $plan(col,$column)
        set c($column) [centre $left $length]
        set n($column) [list gate [part $left $length [L $nfet]] [L $nfet] [F $nfet]]
        if {$pfet ne ""} {
            set p($column) [list gate [part $left $length [L $pfet]] [L $pfet] [F $pfet]]
        }
    }

    # storage, n side: WBL | wa | q | pd | GND | pd | qb | wa | WBLB
    strip ndiff ndc [lev n0] 1 [list [list node $sc0 2] $n(s1) [list node $sc1 1] $n(s2) \
        [list node $sc2 2] $n(s3) [list node $sc3 1] $n(s4) [list node $sc4 2]]

    # storage, p side: q | pu | VPWR | pu | qb
    strip pdiff pdc [lev ptop] -1 [list [list node $sc1 1] $p(s2) [list node $sc2 1] \
        $p(s3) [list node $sc3 1]]

    # gate poly and contacts
    gate [lindex $n(s1) 1] [L $dev(wa)] [lev a] {}
    gate [lindex $n(s2) 1] [L $dev(pda)] [lev b] [lrange $p(s2) 1 2]
    gate [lindex $n(s3) 1] [L $dev(pdb)] [lev a] [lrange $p(s3) 1 2]
    gate [lindex $n(s4) 1] [L $dev(wab)] [lev a] {}
    poly_contact $c(s1)  [lev a]
    poly_contact $c(s2) [lev b]
    poly_contact $c(s3)  [lev a]
    poly_contact $c(s4)  [lev a]

    # q and qb from n to p in li, cross-coupled at levels a and b
    set n_low [expr {[lev n0] + 0.04}]
    set p_high [expr {[lev ptop] - 0.04}]
    rect li [expr {$sc1 - 0.085}] $n_low [expr {$sc1 + 0.085}] $p_high
    rect li [expr {$sc3 - 0.085}] $n_low [expr {$sc3 + 0.085}] $p_high
    rect li [expr {$sc1 - 0.085}] [expr {[lev a] - 0.085}] \
            [expr {$c(s3) + 0.085}] [expr {[lev a] + 0.085}]
    rect li [expr {$c(s2) - 0.085}] [expr {[lev b] - 0.085}] \
            [expr {$sc3 + 0.085}] [expr {[lev b] + 0.085}]

    # supplies and bit lines
    ground $sc2
    power $sc2
    foreach x [list $sc0 $sc4] {
        mcon $x [lev nc]
        via1 $x [lev nc]
    }

    # write word line: each access gate up to metal 3, clear of the bit-line vias
    foreach gate {s1 s4} sign {1 -1} bit [list $sc0 $sc4] {
        set x1 [expr {$bit + $sign * $rule(wwl_via1)}]
        set x2 [expr {$bit + $sign * $rule(wwl_via2)}]
        mcon $c($gate) [lev a]
        rect m1 [expr {min($c($gate) - 0.115, $x1 - 0.13)}] [expr {[lev a] - 0.145}] \
                [expr {max($c($gate) + 0.115, $x1 + 0.13)}] [expr {[lev a] + 0.145}]
        via1 $x1 [lev a]
        via2 $x2 [lev nc]
        rect m2 [expr {max($x1 - 0.13, $x2 - 0.14)}] [lev nc] \
                [expr {min($x1 + 0.13, $x2 + 0.14)}] [lev a]
    }
    rect m3 0 [expr {[lev nc] - 0.15}] $plan(width) [expr {[lev nc] + 0.15}]

    # stored bit towards the AND-NOR, on metal 1 at level b
    mcon $sc1 [lev b]
    set ::tile(jog) [expr {($sc4 + [lindex $plan(nodes) 0 0]) / 2.0}]
    wire m1 $sc1 [lev b] $::tile(jog) [lev b]
}

# -----------------------------------------------------------------------------
# AND-NOR and read stacks of one word
# -----------------------------------------------------------------------------

proc logic_row {word} {
    global plan rule
    strip ndiff ndc [lev n0] 1 $plan(nstrip,$word)
    foreach run $plan(pstrips,$word) {
        strip pdiff pdc [lev ptop] -1 $run
    }

    # gate poly and pads
    set q_gates {}
    set x_gates {}
    set groups {}
    set group {}
    foreach gate $plan(gates) {
        lassign $gate left length kind
        lassign [gate_fields $gate $word] nfet n_left n_length pfet p_left p_length
        set x [centre $left $length]
        set level [expr {$kind eq "x" ? [lev a] : [lev b]}]
        set upper [expr {$pfet eq "-" ? {} : [list $p_left $p_length]}]
        gate $n_left $n_length $level $upper
        poly_contact $x $level
        switch $kind {
            q {
                lappend q_gates $x
                if {[llength $group]} {
                    lappend groups $group
                    set group {}
                }
            }
            x {
                lappend x_gates $x
            }
            default {
                lappend group $x
            }
        }
    }
    if {[llength $group]} {
        lappend groups $group
    }

    # nodes
    set x_contacts {}
    set rbl {}
    set x_tops {}
    foreach node $plan(nodes) {
        lassign $node x name p0 p1
        set pnet [expr {$word == 0 ? $p0 : $p1}]
        switch $name {
            x {
                lappend x_contacts $x
            }
            GND {
                ground $x
            }
            RBL {
                lappend rbl $x
                mcon $x [lev nc]
                via1 $x [lev nc]
            }
        }
        switch $pnet {
            VPWR {
                power $x
            }
            x {
                mcon $x [lev pc]
                lappend x_tops $x
            }
            RBL {
                if {$name eq "RBL"} {
                    mcon $x [lev pc]
                    via1 $x [lev pc]
                }
            }
        }
    }

    # x: contacts up to level a, along li to every read-stack gate
    foreach x $x_contacts {
        rect li [expr {$x - 0.085}] [lev nc] [expr {$x + 0.085}] [expr {[lev a] + 0.085}]
    }
    set all [concat $x_contacts $x_gates]
    rect li [expr {[tcl::mathfunc::min {*}$all] - 0.085}] [expr {[lev a] - 0.085}] \
            [expr {[tcl::mathfunc::max {*}$all] + 0.085}] [expr {[lev a] + 0.085}]
    set ::tile(xline) [lindex $x_gates 0]
    mcon $::tile(xline) [lev a]
    via1 $::tile(xline) [lev a]
    if {[llength $x_tops]} {
        set all [concat $x_tops [list $::tile(xline)]]
        wire m1 [tcl::mathfunc::min {*}$all] [lev pc] [tcl::mathfunc::max {*}$all] [lev pc]
        via1 $::tile(xline) [lev pc]
    }

    # stored bit: down to level a past the word-line gates, up at each q gate
    set last [tcl::mathfunc::max {*}$q_gates]
    wire m1 $::tile(jog) [lev b] $::tile(jog) [lev a]
    wire m1 $::tile(jog) [lev a] $last [lev a]
    foreach x $q_gates {
        wire m1 $x [lev a] $x [lev b]
        mcon $x [lev b]
    }
    set ::tile(vpwr) [lindex $q_gates 0]

    # read word line: each run of word-line gates to one via stack
    foreach group $groups {
        foreach x $group {
            mcon $x [lev b]
        }
        wire m1 [lindex $group 0] [lev b] [lindex $group end] [lev b]
        via1 [lindex $group 0] [lev b]
        via2 [lindex $group 0] [lev b]
    }
    rect m3 0 [expr {[lev b] - 0.15}] $plan(width) [expr {[lev b] + 0.15}]

    # read bit line contacts joined on metal 1
    if {[llength $rbl] > 1} {
        wire m1 [lindex $rbl 0] [lev nc] [lindex $rbl end] [lev nc]
    }
    set ::tile(rbl) $rbl
}

# -----------------------------------------------------------------------------
# The tile
# -----------------------------------------------------------------------------

proc pair_tile {name} {
    global plan rule col
    set ::tile(height) $plan(height)
    set width $plan(width)
    set height $plan(height)
    load $name -force
    box 0 0 0 0

    foreach word {0 1} {
        set ::tile(flip) $word
        storage_row $word
        logic_row $word
    }
    set ::tile(flip) 0

    # middle: n-well, VPWR taps and rail; xp crosses from row to row in li
    set well_low [expr {[lev p0] - $rule(well_pdiff)}]
    rect nwell 0 $well_low $plan(well_right) [expr {$height - $well_low}]
    set skip {}
    set crossings {}
    foreach node $plan(nodes) {
        lassign $node x name p0 p1
        if {$p0 eq "xp"} {
            lappend skip [list [expr {$x - 0.255}] [expr {$x + 0.255}]]
            lappend crossings $x
        }
    }
    tap_strip nsd nsc [lev mid] $rule(well_pdiff) $skip
    foreach x $crossings {
        rect li [expr {$x - 0.085}] [expr {[lev pc] - 0.17}] \
                [expr {$x + 0.085}] [expr {$height - [lev pc] + 0.17}]
    }
    via1 $::tile(vpwr) [lev mid]

    # edges: ground rails and substrate taps centred on the tile boundary
    tap_strip psd psc 0 $rule(tap_inset) {}
    tap_strip psd psc $height $rule(tap_inset) {}
    via1 $plan(col,sc2) 0
    via1 $plan(col,sc2) $height

    # metal-2 lines along the column
    set col(sc0) $plan(col,sc0)
    set col(sc4) $plan(col,sc4)
    set col(vgnd) $plan(col,sc2)
    set col(vpwr) $::tile(vpwr)
    set col(rbl) [lindex $::tile(rbl) 0]
    foreach x [concat [list $col(sc0) $col(sc4) $col(vgnd) $col(vpwr)] $::tile(rbl)] {
        rect m2 [expr {$x - 0.07}] 0 [expr {$x + 0.07}] $height
    }
    set x $::tile(xline)
    rect m2 [expr {$x - 0.07}] [lev a] [expr {$x + 0.07}] [expr {$height - [lev a]}]

    # ports
    set middle [lev mid]
    foreach {port x} [list WBL $col(sc0) WBLB $col(sc4) RBL $col(rbl) \
                          VGND $col(vgnd) VPWR $col(vpwr)] {
        pin $port m2 [expr {$x - 0.07}] [expr {$middle - 0.07}] [expr {$x + 0.07}] [expr {$middle + 0.07}]
    }
    foreach {port y} [list WWL0 [lev nc] RWL0 [lev b] \
                          WWL1 [expr {$height - [lev nc]}] RWL1 [expr {$height - [lev b]}]] {
        pin $port m3 0.1 [expr {$y - 0.1}] 0.3 [expr {$y + 0.1}]
    }

    # abutment box
    property FIXED_BBOX "0 0 [expr {round($width * 200)}] [expr {round($height * 200)}]"
    select top cell
    return [list $width $height]
}
