# Row, ring and column drawing for the drawn analog cells

namespace eval lay {
    variable grid 0.005
    variable track_pitch 1.0
    variable column_pitch 1.2
    variable row_gap 0.6
    variable group_gap 2.0
    variable ring_margin 0.6
    variable well_ring_margin 1.6
    variable band_clear 1.5
    variable ring_width 0.5
    # The generator's own spacing of 0.48 um between 0.35 um resistor bodies
    variable resistor_pitch 0.83
    variable cells {}
    variable serial 0
}

proc lay::fail {message} {
    error "layout: $message"
}

# Snap a length in microns to the manufacturing grid
proc lay::g {value} {
    variable grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc lay::rect {layer x1 y1 x2 y2} {
    box values [g [expr {min($x1, $x2)}]] [g [expr {min($y1, $y2)}]] \
        [g [expr {max($x1, $x2)}]] [g [expr {max($y1, $y2)}]]
    paint $layer
}

proc lay::patch {layer x y hx hy} {
    rect $layer [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
}

# Vias; the wider enclosure of each metal lies along its wire
proc lay::mcon {x y} {
    patch mcon $x $y 0.085 0.085
    patch m1 $x $y 0.145 0.115
}

proc lay::via1 {x y} {
    patch via1 $x $y 0.13 0.13
    patch m1 $x $y 0.13 0.16
    patch m2 $x $y 0.16 0.13
}

proc lay::via2 {x y} {
    patch via2 $x $y 0.14 0.14
    patch m2 $x $y 0.185 0.14
    patch m3 $x $y 0.22 0.22
}

proc lay::via3 {x y} {
    patch via3 $x $y 0.16 0.16
    patch m3 $x $y 0.22 0.22
    patch m4 $x $y 0.19 0.19
}

# Contact pitch of a unit; fingers under 0.26 um are spread so that every
# poly contact fits on the top side, which keeps the gate bar on one side
proc lay::gate_pitch {l nf} {
    if {$l < 0.26 && $nf > 1} {
        return [g 0.55]
    }
    return [g [expr {$l + 0.29}]]
}

proc lay::poly_contact_offset {model} {
    if {[string match pfet* $model]} {return 0.32}
    return 0.275
}

# Generate a unit with the kit's device generator, or reuse it
proc lay::unit_cell {model w l nf} {
    variable cells
    variable top
    set key "$model $w $l $nf"
    if {[dict exists $cells $key]} {
        return [dict get $cells $key]
    }
    if {[string match res* $model]} {
        set parameters [list w $w l $l m 1 nx 1 guard 0]
    } else {
        set parameters [list w $w l $l nf $nf m 1 guard 0 topc 1 botc 1 viagate 0 \
            viasrc 100 viadrn 100]
    }
    if {$l < 0.26 && $nf > 1} {
        lappend parameters min_effl 0.26 min_allc 0
    }
    set base sky130_fd_pr__$model
    set parameters [magic::gencell_defaults $base sky130 $parameters]
    set name ${base}_[magic::get_gencell_hash $parameters]
    if {$name in [cellname list allcells]} {fail "generator cell $name exists already"}

    # The generator reads the box in internal units, and complains on the
    # error stream unless the new cell already has a box
    cellname create $name
    load $name
    box values 0 0 0 0
    units internal
    sky130::${base}_draw $parameters
    units microns
    property library sky130
    property gencell $base
    property parameters $parameters
    load $top
    dict set cells $key $name
    return $name
}

# Expand a row pattern (DEVICE:FINGERS tokens, X for a dummy finger) into units
proc lay::expand {devices pattern} {
    set units {}
    foreach token $pattern {
        if {$token eq "X"} {
            lappend units [dict create dummy 1 nf 1]
            continue
        }
        lassign [split $token :] name nf
        if {![dict exists $devices $name]} {fail "unknown device $name"}
        if {[string match res* [lindex [dict get $devices $name] 0]]} {
            lassign [dict get $devices $name] model w total segments a z body
            set l [expr {double($total) / $segments}]
            if {abs([g $l] - $l) > 1e-9} {fail "$name segment length $l um is off the grid"}
            lappend units [dict create dummy 0 name $name model $model w $w l [g $l] nf $nf \
                d $a g {} s $z b $body]
            continue
        }
        lassign [dict get $devices $name] model total l fingers d gate s b
        set w [expr {double($total) / $fingers}]
        if {abs([g $w] - $w) > 1e-9} {fail "$name finger width $w um is off the grid"}
        lappend units [dict create dummy 0 name $name model $model w [g $w] l $l nf $nf \
            d $d g $gate s $s b $b]
    }

    # Give each dummy the model, size and bulk of its neighbour, tied off to that bulk
    set count [llength $units]
    for {set i 0} {$i < $count} {incr i} {
        set unit [lindex $units $i]
        if {![dict get $unit dummy]} continue
        set neighbour {}
        foreach j [list [expr {$i + 1}] [expr {$i - 1}]] {
            if {$j >= 0 && $j < $count && ![dict get [lindex $units $j] dummy]} {
                set neighbour [lindex $units $j]
                break
            }
        }
        if {$neighbour eq {}} {fail "a dummy has no device beside it in {$pattern}"}
        foreach key {model w l b} {dict set unit $key [dict get $neighbour $key]}
        set tie [dict get $neighbour b]
        foreach key {d g s} {dict set unit $key $tie}
        dict set unit name dummy
        lset units $i $unit
    }
    return $units
}

# Check that the rows place every finger of every device once
proc lay::check_fingers {devices groups} {
    set used {}
    foreach {side ring rows} $groups {
        foreach pattern $rows {
            foreach token $pattern {
                if {$token eq "X"} continue
                lassign [split $token :] name nf
                dict incr used $name $nf
            }
        }
    }
    dict for {name spec} $devices {
        set fingers [lindex $spec 3]
        set count [expr {[dict exists $used $name] ? [dict get $used $name] : 0}]
        if {$count != $fingers} {fail "$name has $count fingers placed and $fingers in its table"}
    }
}

# Nets of a unit's contacts, left to right, for a given left-end net
proc lay::contact_nets {unit first} {
    set d [dict get $unit d]
    set s [dict get $unit s]
    set other [expr {$first eq $s ? $d : $s}]
    set nets {}
    for {set i 0} {$i <= [dict get $unit nf]} {incr i} {
        lappend nets [expr {$i % 2 == 0 ? $first : $other}]
    }
    return $nets
}

# Plan a row about its own origin: the first contact at x = 0 and the
# diffusion centred on y = 0. Source and drain straps run down in metal 1 to
# metal 2 tracks below the row; gate bars in local interconnect rise to metal 2
# tracks above it.
proc lay::plan_row {devices pattern well_taps} {
    variable track_pitch
    set units [expand $devices $pattern]
    set count [llength $units]
    if {[string match res* [dict get [lindex $units 0] model]]} {
        return [plan_resistor_row $units $pattern]
    }

    # Orient each unit to share diffusion with its left neighbour where the nets allow
    set previous {}
    set placed {}
    for {set i 0} {$i < $count} {incr i} {
        set unit [lindex $units $i]
        set nf [dict get $unit nf]
        set pitch [gate_pitch [dict get $unit l] $nf]
        set s [dict get $unit s]
        set d [dict get $unit d]
        set shared 0
        set first $s
        if {$previous ne {}} {
            set end [lindex [dict get $previous nets] end]
            # Two gates beside a shared contact need room for both poly contacts
            set room [expr {$pitch - max([dict get $unit l], 0.33) - 0.21 > -1e-9}]
            if {$end in [list $s $d] && $pitch == [dict get $previous pitch] && $room \
                    && [dict get $unit b] eq [dict get $previous b]} {
                set shared 1
                set first $end
            }
        }
        if {!$shared && $i + 1 < $count} {
            set next [lindex $units [expr {$i + 1}]]
            set last [lindex [contact_nets $unit $s] end]
            if {$last ni [list [dict get $next s] [dict get $next d]]} {
                set first $d
            }
        }
        if {$previous eq {}} {
            set left 0.0
        } elseif {$shared} {
            set left [dict get $previous right]
        } elseif {[dict get $unit b] ne [dict get $previous b]} {
            # Wells on different nets: 0.18 um of well round each diffusion, 1.27 um between wells
            set left [expr {[dict get $previous right] + 2.0}]
        } else {
            set left [expr {[dict get $previous right] + 0.6}]
        }
        dict set unit pitch $pitch
        dict set unit nets [contact_nets $unit $first]
        dict set unit left [g $left]
        dict set unit right [g [expr {$left + $nf * $pitch}]]
        dict set unit shared $shared
        lappend placed $unit
        set previous $unit
    }

    set w [dict get [lindex $placed 0] w]
    set model [dict get [lindex $placed 0] model]
    foreach unit $placed {
        if {[dict get $unit w] != $w || [dict get $unit model] ne $model} {
            fail "row {$pattern} mixes finger widths or models"
        }
    }
    set offset [poly_contact_offset $model]
    set top [expr {$w / 2.0}]
    set bar_y [expr {$top + $offset}]
    set pad_y [expr {-$top - $offset}]
    set tap_y [expr {$pad_y - 0.5}]
    set top_tap_y [expr {$bar_y + 0.5}]

    # A second tap over the row keeps every diffusion within the latch-up
    # distance of a tap once fingers are taller than 12 um
    set top_taps [expr {$w > 12.0}]
    if {$top_taps && $well_taps} {fail "row {$pattern} needs taps over separate wells"}

    # Straps, gate stubs and the nets that need tracks
    set straps {}
    set gates {}
    set ties {}
    set sd_nets {}
    set gate_nets {}
    foreach unit $placed {
        set nets [dict get $unit nets]
        for {set i 0} {$i <= [dict get $unit nf]} {incr i} {
            if {$i == 0 && [dict get $unit shared]} continue
            set net [lindex $nets $i]
            lappend straps [list [g [expr {[dict get $unit left] + $i * [dict get $unit pitch]}]] $net]
            if {$net ni $sd_nets} {lappend sd_nets $net}
        }
        if {[dict get $unit dummy]} {
            lappend ties [list [g [expr {[dict get $unit left] + [dict get $unit pitch] / 2.0}]] [dict get $unit b]]
        } else {
            set net [dict get $unit g]
            set middle [expr {[dict get $unit nf] / 2}]
            lappend gates [list [g [expr {[dict get $unit left] + ($middle + 0.5) * [dict get $unit pitch]}]] $net]
            if {$net ni $gate_nets} {lappend gate_nets $net}
        }
    }

    # Runs of units on one bulk, each with a well tap when the row asks for it
    set islands {}
    set start [dict get [lindex $placed 0] left]
    set bulk [dict get [lindex $placed 0] b]
    set end $start
    foreach unit $placed {
        if {[dict get $unit b] ne $bulk} {
            lappend islands [list $start $end $bulk]
            set start [dict get $unit left]
            set bulk [dict get $unit b]
        }
        set end [dict get $unit right]
    }
    lappend islands [list $start $end $bulk]

    set tracks {}
    set y [expr {$tap_y - 0.55}]
    foreach net $sd_nets {
        lappend tracks [list $net [g $y] sd]
        set y [expr {$y - $track_pitch}]
    }
    set low [expr {$y + $track_pitch - 0.6}]
    set y [expr {($top_taps ? $top_tap_y : $bar_y) + 0.55}]
    foreach net $gate_nets {
        lappend tracks [list $net [g $y] gate]
        set y [expr {$y + $track_pitch}]
    }
    if {$top_taps} {
        set tie_nets {}
        foreach tie $ties {
            if {[lindex $tie 1] ni $tie_nets} {lappend tie_nets [lindex $tie 1]}
        }
        foreach net $tie_nets {
            lappend tracks [list $net [g $y] tie]
            set y [expr {$y + $track_pitch}]
        }
    }
    set high [expr {max($y - $track_pitch + 0.6, $top + 0.8)}]
    set right [dict get [lindex $placed end] right]
    return [dict create units $placed straps $straps gates $gates ties $ties tracks $tracks \
        islands $islands well_taps $well_taps top_taps $top_taps model $model w $w \
        top $top bar_y $bar_y pad_y $pad_y tap_y $tap_y top_tap_y $top_tap_y \
        box [list -0.6 [g $low] [g [expr {$right + 0.6}]] [g $high]]]
}

# Draw a planned row with its origin at (x0, y0); return its tracks as
# {net y x_low x_high}
proc lay::draw_row {plan x0 y0} {
    variable serial
    if {[dict get $plan model] eq "resistor"} {
        return [draw_resistor_row $plan $x0 $y0]
    }
    set top [expr {$y0 + [dict get $plan top]}]
    set bottom [expr {$y0 - [dict get $plan top]}]
    set bar_y [expr {$y0 + [dict get $plan bar_y]}]
    set pad_y [expr {$y0 + [dict get $plan pad_y]}]
    set tap_y [expr {$y0 + [dict get $plan tap_y]}]
    set units [dict get $plan units]
    set first_left [dict get [lindex $units 0] left]

    foreach unit $units {
        set nf [dict get $unit nf]
        set pitch [dict get $unit pitch]
        set left [expr {$x0 + [dict get $unit left]}]
        set cell [unit_cell [dict get $unit model] [dict get $unit w] [dict get $unit l] $nf]
        getcell $cell child 0 0 parent [g [expr {$left + $nf * $pitch / 2.0}]] [g $y0]
        identify unit_[incr serial]
        set half_pad [expr {max([dict get $unit l], 0.33) / 2.0}]
        if {[dict get $unit dummy]} {
            # Tie the dummy gate under the row to its outer contact
            if {[dict get $unit left] == $first_left} {
                set contact $left
                set gate [expr {$left + $pitch / 2.0}]
                rect li [expr {$contact - 0.085}] [expr {$pad_y - 0.085}] \
                    [expr {$gate + $half_pad}] [expr {$pad_y + 0.085}]
            } else {
                set contact [expr {$x0 + [dict get $unit right]}]
                set gate [expr {$contact - $pitch / 2.0}]
                rect li [expr {$gate - $half_pad}] [expr {$pad_y - 0.085}] \
                    [expr {$contact + 0.085}] [expr {$pad_y + 0.085}]
            }
            rect li [expr {$contact - 0.085}] [expr {$pad_y - 0.085}] \
                [expr {$contact + 0.085}] [expr {$bottom + 0.1}]
        } else {
            rect li [expr {$left + $pitch / 2.0 - $half_pad}] [expr {$bar_y - 0.085}] \
                [expr {$left + ($nf - 0.5) * $pitch + $half_pad}] [expr {$bar_y + 0.085}]
        }
    }

    # Taps under the row, one strip for each run of units on one bulk, joined
    # to the straps of that net
    if {[string match pfet* [dict get $plan model]]} {
        set tap_types {nsd nsc}
    } else {
        set tap_types {psd psc}
    }
    set islands [dict get $plan islands]
    if {![dict get $plan well_taps]} {
        set islands [list [list [lindex $islands 0 0] [lindex $islands end 1] [lindex $islands 0 2]]]
    }
    foreach island $islands {
        lassign $island x1 x2 bulk
        set x1 [expr {$x0 + $x1}]
        set x2 [expr {$x0 + $x2}]
        tap_strip $tap_types $x1 $x2 $tap_y
        if {[dict get $plan well_taps]} {
            rect nwell [expr {$x1 - 0.325}] [expr {$tap_y - 0.325}] [expr {$x2 + 0.325}] [expr {$top + 0.5}]
        }
        foreach strap [dict get $plan straps] {
            lassign $strap x net
            set x [expr {$x0 + $x}]
            if {$net eq $bulk && $x >= $x1 && $x <= $x2} {mcon $x $tap_y}
        }
    }
    set top_tap_y [expr {$y0 + [dict get $plan top_tap_y]}]
    if {[dict get $plan top_taps]} {
        lassign [lindex $islands 0] x1 x2
        tap_strip $tap_types [expr {$x0 + $x1}] [expr {$x0 + $x2}] $top_tap_y
    }

    # Straps and stubs to the tracks
    set drawn {}
    foreach track [dict get $plan tracks] {
        lassign $track net y kind
        set y [expr {$y0 + $y}]
        set xs {}
        if {$kind eq "sd"} {
            foreach strap [dict get $plan straps] {
                lassign $strap x strap_net
                if {$strap_net ne $net} continue
                set x [expr {$x0 + $x}]
                rect m1 [expr {$x - 0.115}] [expr {$y - 0.16}] [expr {$x + 0.115}] $y0
                via1 $x $y
                lappend xs $x
            }
        } elseif {$kind eq "tie"} {
            foreach tie [dict get $plan ties] {
                lassign $tie x tie_net
                if {$tie_net ne $net} continue
                set x [expr {$x0 + $x}]
                mcon $x $top_tap_y
                rect m1 [expr {$x - 0.115}] $top_tap_y [expr {$x + 0.115}] [expr {$y + 0.16}]
                via1 $x $y
                lappend xs $x
            }
        } else {
            foreach gate [dict get $plan gates] {
                lassign $gate x gate_net
                if {$gate_net ne $net} continue
                set x [expr {$x0 + $x}]
                mcon $x $bar_y
                rect m1 [expr {$x - 0.115}] $bar_y [expr {$x + 0.115}] [expr {$y + 0.16}]
                via1 $x $y
                lappend xs $x
            }
        }
        lappend drawn [list $net [g $y] [g [tcl::mathfunc::min {*}$xs]] [g [tcl::mathfunc::max {*}$xs]]]
    }
    return $drawn
}

# Plan a resistor row: upright segments with their bottom contacts on y = 0,
# each device's segments joined in series top and bottom alternately.
# Ends at the bottom go down to metal 2 tracks under the row, ends at the top
# up to tracks over it.
proc lay::plan_resistor_row {units pattern} {
    variable track_pitch
    variable resistor_pitch

    # Place the segments and find each end's net
    set segments {}
    set joints {}
    set straps {}
    set shorts {}
    set x 0.0
    set previous {}
    foreach unit $units {
        if {![string match res* [dict get $unit model]]} {fail "row {$pattern} mixes resistors and transistors"}
        set nf [dict get $unit nf]
        set cell [unit_cell [dict get $unit model] [dict get $unit w] [dict get $unit l] 1]
        set end [resistor_end $cell]
        set first [dict get $unit d]
        set last [dict get $unit s]
        if {$previous eq $last} {
            lassign [list $last $first] first last
        }
        set xs {}
        for {set i 0} {$i < $nf} {incr i} {
            lappend segments [list [g $x] $cell $end]
            lappend xs [g $x]
            set x [expr {$x + $resistor_pitch}]
        }
        if {[dict get $unit dummy]} {
            foreach xd $xs {
                lappend shorts [list $xd $end]
                lappend straps [list $xd 0.0 $first bottom]
            }
            set previous {}
            continue
        }
        for {set i 0} {$i + 1 < $nf} {incr i} {
            lappend joints [list [lindex $xs $i] [lindex $xs [expr {$i + 1}]] \
                [expr {$i % 2 == 0 ? 2.0 * $end : 0.0}]]
        }
        lappend straps [list [lindex $xs 0] 0.0 $first bottom]
        if {$nf % 2 == 0} {
            lappend straps [list [lindex $xs end] 0.0 $last bottom]
        } else {
            lappend straps [list [lindex $xs end] [g [expr {2.0 * $end}]] $last top]
        }
        set previous $last
    }

    # Give each end net one track on its side
    set high_contact 0.0
    foreach segment $segments {
        set high_contact [expr {max($high_contact, 2.0 * [lindex $segment 2])}]
    }
    set tracks {}
    set below [expr {-0.75}]
    set above [expr {$high_contact + 0.75}]
    foreach side {bottom top} {
        set nets {}
        foreach strap $straps {
            lassign $strap sx sy net strap_side
            if {$strap_side eq $side && $net ni $nets} {lappend nets $net}
        }
        foreach net $nets {
            if {$side eq "bottom"} {
                lappend tracks [list $net [g $below] $side]
                set below [expr {$below - $track_pitch}]
            } else {
                lappend tracks [list $net [g $above] $side]
                set above [expr {$above + $track_pitch}]
            }
        }
    }
    set low [expr {$below + $track_pitch - 0.6}]
    set high [expr {max($above - $track_pitch + 0.6, $high_contact + 0.8)}]
    set right [lindex $segments end 0]
    return [dict create model resistor segments $segments joints $joints straps $straps \
        shorts $shorts tracks $tracks box [list -0.8 [g $low] [g [expr {$right + 0.8}]] [g $high]]]
}

# Height of a generated resistor's contact centres over its own centre
proc lay::resistor_end {cell} {
    variable top
    load $cell
    box values -1000 -1000 1000 1000
    select area mcon
    set end [expr {[lindex [select bbox] 3] - 0.085}]
    select clear
    load $top
    return $end
}

proc lay::draw_resistor_row {plan x0 y0} {
    variable serial
    foreach segment [dict get $plan segments] {
        lassign $segment x cell end
        getcell $cell child 0 0 parent [g [expr {$x0 + $x}]] [g [expr {$y0 + $end}]]
        identify unit_[incr serial]
    }

    # Join the segments and short the dummies
    foreach joint [dict get $plan joints] {
        lassign $joint xa xb y
        rect m1 [expr {$x0 + $xa - 0.115}] [expr {$y0 + $y - 0.115}] \
            [expr {$x0 + $xb + 0.115}] [expr {$y0 + $y + 0.115}]
    }
    foreach short [dict get $plan shorts] {
        lassign $short x end
        rect m1 [expr {$x0 + $x - 0.115}] $y0 [expr {$x0 + $x + 0.115}] [expr {$y0 + 2.0 * $end}]
    }

    # Straps to the tracks
    set drawn {}
    foreach track [dict get $plan tracks] {
        lassign $track net y side
        set y [expr {$y0 + $y}]
        set xs {}
        foreach strap [dict get $plan straps] {
            lassign $strap x contact strap_net strap_side
            if {$strap_net ne $net || $strap_side ne $side} continue
            set x [expr {$x0 + $x}]
            set contact [expr {$y0 + $contact}]
            if {$side eq "bottom"} {
                rect m1 [expr {$x - 0.115}] [expr {$y - 0.16}] [expr {$x + 0.115}] $contact
            } else {
                rect m1 [expr {$x - 0.115}] $contact [expr {$x + 0.115}] [expr {$y + 0.16}]
            }
            via1 $x $y
            lappend xs $x
        }
        lappend drawn [list $net [g $y] [g [tcl::mathfunc::min {*}$xs]] [g [tcl::mathfunc::max {*}$xs]]]
    }
    return $drawn
}

# Horizontal tap strip with contacts between x1 and x2
proc lay::tap_strip {types x1 x2 y} {
    lassign $types diffusion contact
    rect $diffusion [expr {$x1 - 0.145}] [expr {$y - 0.145}] [expr {$x2 + 0.145}] [expr {$y + 0.145}]
    rect $contact $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect li [expr {$x1 - 0.08}] [expr {$y - 0.085}] [expr {$x2 + 0.08}] [expr {$y + 0.085}]
}

# Tap ring whose diffusion has its inner edge on the given rectangle
proc lay::ring {kind x1 y1 x2 y2 well} {
    variable ring_width
    if {$kind eq "p"} {
        set diffusion psd
        set contact psc
    } else {
        set diffusion nsd
        set contact nsc
    }
    set a [expr {$x1 - $ring_width}]
    set b [expr {$y1 - $ring_width}]
    set c [expr {$x2 + $ring_width}]
    set d [expr {$y2 + $ring_width}]
    foreach {p q r s} [list $a $b $c $y1  $a $y2 $c $d  $a $b $x1 $d  $x2 $b $c $d] {
        rect $diffusion $p $q $r $s
        if {$well eq "annulus"} {
            rect nwell [expr {$p - 0.18}] [expr {$q - 0.18}] [expr {$r + 0.18}] [expr {$s + 0.18}]
        }
    }
    if {$well eq "full"} {
        rect nwell [expr {$a - 0.18}] [expr {$b - 0.18}] [expr {$c + 0.18}] [expr {$d + 0.18}]
    }

    # Contacts, local interconnect and metal 1 along the centre line; the
    # contacts stop short of the corners so that the interconnect covers their ends
    set half [expr {$ring_width / 2.0}]
    set a [expr {$x1 - $half}]
    set b [expr {$y1 - $half}]
    set c [expr {$x2 + $half}]
    set d [expr {$y2 + $half}]
    foreach {p q r s} [list $a $b $c $b  $a $d $c $d  $a $b $a $d  $c $b $c $d] {
        rect li [expr {$p - 0.085}] [expr {$q - 0.085}] [expr {$r + 0.085}] [expr {$s + 0.085}]
        rect m1 [expr {$p - 0.15}] [expr {$q - 0.15}] [expr {$r + 0.15}] [expr {$s + 0.15}]
    }
    foreach {p q r s} [list [expr {$a + 0.4}] $b [expr {$c - 0.4}] $b  [expr {$a + 0.4}] $d [expr {$c - 0.4}] $d \
            $a [expr {$b + 0.4}] $a [expr {$d - 0.4}]  $c [expr {$b + 0.4}] $c [expr {$d - 0.4}]] {
        rect $contact [expr {$p - 0.085}] [expr {$q - 0.085}] [expr {$r + 0.085}] [expr {$s + 0.085}]
        rect mcon [expr {$p - 0.085}] [expr {$q - 0.085}] [expr {$r + 0.085}] [expr {$s + 0.085}]
    }
}

# Build a cell from its device table and placement table, label its nets
# and make its ports in the given order
proc lay::build {cell devices groups ports} {
    variable row_gap
    variable group_gap
    variable ring_margin
    variable well_ring_margin
    variable band_clear
    variable column_pitch
    variable ring_width

    variable top $cell
    check_fingers $devices $groups
    cellname create $cell
    load $cell
    units microns
    snap internal

    # Plan every group: its rows stacked upwards, then its ring
    set plans {}
    foreach {side ring_net rows} $groups {
        set row_plans {}
        set kind ""
        set well full
        foreach pattern $rows {
            set first [lindex [expand $devices $pattern] 0]
            set row_kind [expr {[string match pfet* [dict get $first model]] ? "n" : "p"}]
            if {$kind ne "" && $kind ne $row_kind} {fail "group mixes NMOS and PMOS rows"}
            set kind $row_kind
            set bulks {}
            foreach unit [expand $devices $pattern] {
                if {[dict get $unit b] ni $bulks} {lappend bulks [dict get $unit b]}
            }
            set taps 0
            if {$bulks ne [list $ring_net]} {
                if {$kind eq "p"} {fail "NMOS row {$pattern} has a bulk other than $ring_net"}
                set taps 1
                set well annulus
            }
            lappend row_plans [plan_row $devices $pattern $taps]
        }
        if {$kind eq "p"} {set well none}
        set width 0
        set height 0
        foreach plan $row_plans {
            lassign [dict get $plan box] bx1 by1 bx2 by2
            set width [expr {max($width, $bx2 - $bx1)}]
            set height [expr {$height + $by2 - $by1 + $row_gap}]
        }
        set height [expr {$height - $row_gap}]
        set margin [expr {$well eq "annulus" ? $well_ring_margin : $ring_margin}]
        set outer [expr {$margin + $ring_width + ($well eq "none" ? 0.0 : 0.18)}]
        lappend plans [dict create side $side ring $ring_net kind $kind well $well rows $row_plans \
            width $width height $height margin $margin \
            full_width [expr {$width + 2 * $outer}] full_height [expr {$height + 2 * $outer}]]
    }

    # Stack the groups on each side of the column band
    set stack_width {left 0 right 0}
    foreach plan $plans {
        set side [dict get $plan side]
        dict set stack_width $side [expr {max([dict get $stack_width $side], [dict get $plan full_width])}]
    }

    # Columns: one for each net seen in more than one track, and for each port
    set seen {}
    foreach plan $plans {
        dict incr seen [dict get $plan ring] 2
        foreach row [dict get $plan rows] {
            foreach track [dict get $row tracks] {dict incr seen [lindex $track 0]}
        }
    }
    set column_nets {}
    foreach port $ports {
        if {![dict exists $seen $port]} {fail "port $port is on no device"}
        lappend column_nets $port
    }
    dict for {net count} $seen {
        if {$count > 1 && $net ni $column_nets} {lappend column_nets $net}
    }
    set band_left [expr {[dict get $stack_width left] + $band_clear}]
    set columns {}
    set x [expr {$band_left + 0.3}]
    foreach net $column_nets {
        dict set columns $net [g $x]
        set x [expr {$x + $column_pitch}]
    }
    set band_right [expr {$x - $column_pitch + 1.0}]
    set right_start [expr {$band_right + 1.0 + $band_clear}]

    # Draw the groups and collect every track with its side
    set tracks {}
    set y_next {left 0 right 0}
    foreach plan $plans {
        set side [dict get $plan side]
        set outer [expr {([dict get $plan full_width] - [dict get $plan width]) / 2.0}]
        if {$side eq "left"} {
            set gx2 [expr {[dict get $stack_width left] - $outer}]
            set gx1 [expr {$gx2 - [dict get $plan width]}]
        } else {
            set gx1 [expr {$right_start + $outer}]
            set gx2 [expr {$gx1 + [dict get $plan width]}]
        }
        set gy1 [expr {[dict get $y_next $side] + $outer}]
        set y $gy1
        foreach row [dict get $plan rows] {
            lassign [dict get $row box] bx1 by1 bx2 by2
            set x0 [g [expr {($gx1 + $gx2) / 2.0 - ($bx1 + $bx2) / 2.0}]]
            set y0 [g [expr {$y - $by1}]]
            foreach track [draw_row $row $x0 $y0] {
                lappend tracks [list {*}$track $side]
            }
            set y [expr {$y + $by2 - $by1 + $row_gap}]
        }
        set gy2 [expr {$gy1 + [dict get $plan height]}]
        set margin [dict get $plan margin]
        set rx1 [expr {$gx1 - $margin}]
        set ry1 [expr {$gy1 - $margin}]
        set rx2 [expr {$gx2 + $margin}]
        set ry2 [expr {$gy2 + $margin}]
        ring [dict get $plan kind] $rx1 $ry1 $rx2 $ry2 [dict get $plan well]

        # Ring to its supply column, along the bottom of the ring
        set ring_y [g [expr {$ry1 - $ring_width / 2.0}]]
        set ring_x [g [expr {$side eq "left" ? $rx2 + $ring_width / 2.0 : $rx1 - $ring_width / 2.0}]]
        via1 $ring_x $ring_y
        lappend tracks [list [dict get $plan ring] $ring_y $ring_x $ring_x $side]
        dict set y_next $side [expr {[dict get $y_next $side] + [dict get $plan full_height] + $group_gap}]
    }

    # Tracks out to the band: metal 2 from the left, metal 4 from the right,
    # turning at two staggered places so that neighbouring turns keep apart
    set right_ys {}
    foreach track $tracks {
        if {[lindex $track 4] eq "right" && [dict exists $columns [lindex $track 0]]} {
            lappend right_ys [lindex $track 1]
        }
    }
    set right_ys [lsort -real -unique $right_ys]
    set spans {}
    foreach track $tracks {
        lassign $track net y x1 x2 side
        if {![dict exists $columns $net]} {
            rect m2 [expr {$x1 - 0.16}] [expr {$y - 0.18}] [expr {$x2 + 0.16}] [expr {$y + 0.18}]
            label_net $net m2 [expr {($x1 + $x2) / 2.0}] $y $ports
            continue
        }
        set column [dict get $columns $net]
        if {$side eq "left"} {
            rect m2 [expr {$x1 - 0.16}] [expr {$y - 0.18}] [expr {$column + 0.16}] [expr {$y + 0.18}]
            via2 $column $y
        } else {
            set turn [g [expr {$band_right + 1.0 * ([lsearch -real $right_ys $y] % 2)}]]
            rect m2 [expr {$turn - 0.16}] [expr {$y - 0.18}] [expr {$x2 + 0.16}] [expr {$y + 0.18}]
            via2 $turn $y
            patch m3 $turn $y 0.25 0.25
            via3 $turn $y
            rect m4 [expr {$column - 0.19}] [expr {$y - 0.19}] [expr {$turn + 0.19}] [expr {$y + 0.19}]
            via3 $column $y
        }
        dict lappend spans $net $y
    }

    # Columns in metal 3, each labelled at its foot
    dict for {net ys} $spans {
        set column [dict get $columns $net]
        set low [tcl::mathfunc::min {*}$ys]
        set high [expr {max([tcl::mathfunc::max {*}$ys], $low + 0.6)}]
        rect m3 [expr {$column - 0.22}] [expr {$low - 0.22}] [expr {$column + 0.22}] [expr {$high + 0.22}]
        label_net $net m3 $column $low $ports
    }
    foreach port $ports {
        if {![dict exists $spans $port]} {fail "port $port has no column"}
    }
    return [dict create band [list $band_left $band_right]]
}

proc lay::label_net {net layer x y ports} {
    patch $layer $x $y 0.1 0.1
    box values [g [expr {$x - 0.1}]] [g [expr {$y - 0.1}]] [g [expr {$x + 0.1}]] [g [expr {$y + 0.1}]]
    label $net c $layer
    set index [lsearch -exact $ports $net]
    if {$index >= 0} {
        port make [expr {$index + 1}]
    }
}

# Write the cell as GDS into a folder, and it and its generated units as
# .mag files into a folder of the cell's own, so that two cells can be built at once
proc lay::write {cell folder} {
    load $cell
    select top cell
    file mkdir $folder/$cell
    set here [pwd]
    cd $folder/$cell
    cellname delete (UNNAMED)
    writeall force
    gds write ../$cell.gds
    cd $here
}

# Build, write and leave Magic; any error stops the run with a non-zero exit
proc lay::run {cell devices groups ports folder} {
    if {[catch {
        build $cell $devices $groups $ports
        write $cell $folder
    } message]} {
        puts stderr "error: $cell: $message"
        exit 1
    }
    puts "wrote $folder/$cell.gds"
    quit -noprompt
}
