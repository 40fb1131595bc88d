# Clocked-inverter mux body

# The S fingers lie left of the centre and the S_N fingers right of it, in one
# diffusion strip a row.  Select gates run straight through both rows, while
# each data column has A0 in one row and A1 in the other, so its poly splits
# in the gap into an upper and a lower bar.  All poly contacts share one row
# in the gap.  S and S_N run on a lane over the NMOS row, A1 and A0 on two
# lanes under the PMOS row, and XN on the lane nearest each rail and on a
# riser at each side edge.
namespace eval csmux {
    # Two pairs of fingers in a half would put an A0 pad under the A1 lane.
    variable max_fingers 3

    # pitches along the row, centre to centre in um
    variable half_gate [expr {$frame::gate_length / 2.0}]
    variable half_cut [expr {$frame::cut / 2.0}]
    variable half_metal [expr {$frame::metal1_width / 2.0}]
    variable pad_half [expr {$half_cut + $frame::cut_in_poly}]
    variable contact_to_gate [expr {$half_cut + $frame::cut_to_gate + $half_gate}]
    variable pad_to_pad [expr {2 * $pad_half + $frame::poly_space}]
    variable pad_to_gate [expr {$pad_half + $frame::poly_space + $half_gate}]
    variable contact_to_end [expr {$half_cut + $frame::cut_in_active}]
    variable break_half [expr {$half_cut + $frame::cut_to_active_on_poly}]
    variable strap_half [expr {$half_cut + $frame::metal1_endcap}]

    # side edges: XN riser, end contact, first select gate
    variable riser_in [expr {$frame::metal1_space / 2.0}]
    variable riser_out [expr {$riser_in + $frame::metal1_width}]
    variable end_contact [expr {$frame::active_space / 2.0 + $contact_to_end}]
    variable edge_to_select [expr {max($end_contact + $contact_to_gate, \
        $riser_out + $frame::metal1_space + $half_metal)}]

    # metal1 lanes, bottom edges in um, packed inward from the rail contacts
    variable lane_pitch [expr {$frame::metal1_width + $frame::metal1_space}]
    variable vss_cut [expr {$frame::ndiff_bottom + $frame::cut_in_active}]
    variable vdd_cut [expr {$frame::pdiff_top - $frame::cut_in_active - $frame::cut}]
    variable xn_low_lane [expr {$vss_cut + $lane_pitch}]
    variable xn_high_lane [expr {$vdd_cut - $lane_pitch}]
    variable a0_lane [expr {$xn_high_lane - $lane_pitch}]
    variable a1_lane [expr {$a0_lane - $lane_pitch}]

    # diffusion cuts, bottom edges in um
    variable ncuts [list $vss_cut $xn_low_lane]
    variable end_pcuts [list $a0_lane $xn_high_lane $vdd_cut]
    variable inner_pcuts [list $xn_high_lane $vdd_cut]

    # gap: pad row as high as the A1 lane allows, bars just clear of diffusion
    variable pad_y [expr {$a1_lane - $frame::metal1_space - $frame::metal1_endcap - $half_cut}]
    variable pad_low [expr {$pad_y - $half_cut - $frame::metal1_endcap}]
    variable pad_high [expr {$pad_y + $half_cut + $frame::metal1_endcap}]
    variable lower_bar [expr {$frame::ndiff_top + $frame::poly_to_active}]
    variable upper_bar [expr {$frame::pdiff_bottom - $frame::poly_to_active - $frame::gate_length}]
    variable gate_bottom [expr {$frame::ndiff_bottom - $frame::poly_endcap}]
    variable gate_top [expr {$frame::pdiff_top + $frame::poly_endcap}]
    variable jumper_y [expr {$a0_lane + $half_metal}]

    # Keep the select lane as far from the XN lane as the data pads allow,
    # because the XN lane runs under the S_N lane only.
    variable select_lane [expr {$pad_low - $lane_pitch}]

    # pin shapes to try in turn, by horizontal track: h takes two vertical
    # tracks on one, v one vertical track across two
    variable pin_options {
        XN  {{v 5 6}}
        S   {{h 2}}
        A0  {{h 5} {h 2} {h 4}}
        A1  {{h 5} {h 4}}
        S_N {{h 2} {v 3 4}}
    }
}

proc csmux::n {value} {
    format %.3f $value
}

# refuse a finger count that the row can't route
proc csmux::check_fingers {fingers} {
    variable max_fingers
    if {![string is integer -strict $fingers]} {
        error "csmux: finger count \"$fingers\" is no whole number"
    }
    if {$fingers < 1 || $fingers > $max_fingers} {
        error "csmux: $fingers fingers a branch, the row routes 1 to $max_fingers"
    }
}

# columns from left to right as {kind attributes}; kinds are edge (XN at a
# side), xn, rail, zrail (rail under the A0 pad of two lone fingers), break,
# select, data and pad
proc csmux::sequence {fingers} {
    csmux::check_fingers $fingers
    set pairs [expr {$fingers / 2}]
    set lone [expr {$fingers % 2}]

    # S half: pairs of fingers about a rail, then the lone finger
    set left {}
    for {set pair 0} {$pair < $pairs} {incr pair} {
        if {$pair > 0} {lappend left {xn {}}}
        lappend left {*}[csmux::pair S A0 A1]
    }
    if {$lone} {
        if {$pairs > 0} {lappend left {xn {}}}
        lappend left {select {net S}} {pad {net A1 bar lower}} {data {}}
    }

    # S_N half: the rows swap their data nets, and the lone finger comes first
    set right {}
    if {$lone} {
        lappend right {data {}} {pad {net A1 bar upper}} {select {net S_N}}
        if {$pairs > 0} {lappend right {xn {}}}
    }
    for {set pair 0} {$pair < $pairs} {incr pair} {
        if {$pair > 0} {lappend right {xn {}}}
        lappend right {*}[csmux::pair S_N A1 A0]
    }

    # join the halves: shared XN contact, rail under the A0 pad, or a break
    if {!$lone} {
        set junction {{xn {}}}
    } elseif {$pairs == 0} {
        set junction {{zrail {}}}
    } else {
        set junction {{rail {}} {break {}} {rail {}}}
    }
    return [list {edge {}} {*}$left {*}$junction {*}$right {edge {}}]
}

# Two fingers about a rail.  The upper bar takes the left pad in both halves,
# so that the A0 pads stay outside the A1 lane.
proc csmux::pair {select upper lower} {
    list [list select [list net $select]] [list pad [list net $upper bar upper]] \
        {data {}} {rail {}} {data {}} [list pad [list net $lower bar lower]] \
        [list select [list net $select]]
}

# centre spacing of two neighbouring columns
proc csmux::spacing {left right} {
    variable contact_to_gate
    variable pad_to_pad
    variable pad_to_gate
    variable contact_to_end
    variable break_half
    switch -- "$left $right" {
        "edge select" - "select edge" - "select xn" - "xn select" -
        "data rail" - "rail data" {return $contact_to_gate}
        "select pad" - "pad select" {return $pad_to_pad}
        "pad data" - "data pad" - "data zrail" - "zrail data" {return $pad_to_gate}
        "rail break" - "break rail" {return [expr {$contact_to_end + $break_half}]}
    }
    error "csmux: no spacing for $left next to $right"
}

# place the columns; returns them with x added, and the least cell width
proc csmux::place {fingers} {
    variable end_contact
    variable edge_to_select
    variable riser_out
    variable half_metal

    set placed {}
    set previous ""
    foreach item [csmux::sequence $fingers] {
        lassign $item kind attributes
        if {$previous eq ""} {
            set x $end_contact
        } elseif {$previous eq "edge"} {
            set x [expr {max($x + [csmux::spacing edge $kind], $edge_to_select)}]
        } else {
            set x [expr {$x + [csmux::spacing $previous $kind]}]
        }
        dict set attributes x $x
        lappend placed [list $kind $attributes]
        set previous $kind
    }

    # keep the right riser as clear of the last select as the left one
    set last_select [dict get [lindex $placed end-1 1] x]
    set width [expr {$last_select + $half_metal + $frame::metal1_space + $riser_out}]
    return [list $placed $width]
}

# sites that a finger count needs
proc csmux::sites {fingers} {
    lassign [csmux::place $fingers] placed width
    expr {int(ceil($width / $frame::site_width - 1e-9))}
}

# x of a column
proc csmux::x {columns index} {
    dict get [lindex $columns $index 1] x
}

# append a rectangle, optionally with its net, to a list in the caller
proc csmux::add {listname x0 y0 x1 y1 args} {
    upvar 1 $listname shapes
    lappend shapes [list $x0 $y0 $x1 $y1 {*}$args]
}

# diffusion strips, cut at a break
proc csmux::strips {columns} {
    variable contact_to_end
    set strips {}
    set start [expr {[csmux::x $columns 0] - $contact_to_end}]
    set last [expr {[llength $columns] - 1}]
    for {set index 1} {$index <= $last} {incr index} {
        set kind [lindex $columns $index 0]
        if {$kind ni {break edge}} continue
        set stop_column [expr {$kind eq "break" ? $index - 1 : $index}]
        lappend strips [list $start [expr {[csmux::x $columns $stop_column] + $contact_to_end}]]
        if {$kind eq "break"} {
            set start [expr {[csmux::x $columns [expr {$index + 1}]] - $contact_to_end}]
        }
    }
    return $strips
}

# every shape of the cell in um: diffusion, poly, cuts, metal1 with nets, the
# rails as frame::begin draws them, and an anchor x for each pin search
proc csmux::plan {fingers sites} {
    foreach var [info vars ::csmux::*] {
        variable [namespace tail $var]
    }
    lassign [csmux::place $fingers] columns least
    set width [expr {$sites * $frame::site_width}]
    if {$least > $width + 1e-9} {
        error "csmux: $fingers fingers a branch need [csmux::sites $fingers] sites, not $sites"
    }
    set cut $frame::cut
    set endcap $frame::metal1_endcap
    set wide $frame::metal1_width
    set last [expr {[llength $columns] - 1}]
    set lower_top [expr {$lower_bar + $frame::gate_length}]
    set upper_top [expr {$upper_bar + $frame::gate_length}]
    set nbottom [expr {[lindex $ncuts 0] - $endcap}]
    set ntop [expr {[lindex $ncuts end] + $cut}]
    set pbottom [expr {[lindex $end_pcuts 0] - $endcap}]
    set ptop [expr {$vdd_cut + $cut + $endcap}]
    set diffusion {}
    set poly {}
    set cuts {}
    set metal {}
    set risers {}

    # rails
    set rail [expr {$frame::rail_width / 2.0}]
    set rails [list [list 0 -$rail $width $rail VSS] \
        [list 0 [expr {$frame::height - $rail}] $width [expr {$frame::height + $rail}] VDD]]

    # diffusion
    foreach strip [csmux::strips $columns] {
        lassign $strip x0 x1
        lappend diffusion [list ndiff $x0 $frame::ndiff_bottom $x1 $frame::ndiff_top]
        lappend diffusion [list pdiff $x0 $frame::pdiff_bottom $x1 $frame::pdiff_top]
    }

    for {set index 0} {$index <= $last} {incr index} {
        lassign [lindex $columns $index] kind attributes
        set x [dict get $attributes x]

        # diffusion contacts and their straps
        switch $kind {
            edge {
                foreach y $ncuts {lappend cuts [list ndc $x [expr {$y + $half_cut}]]}
                foreach y $end_pcuts {lappend cuts [list pdc $x [expr {$y + $half_cut}]]}
                if {$index == 0} {
                    set riser $riser_in
                    csmux::add metal $riser_in $nbottom [expr {$x + $strap_half}] $ntop XN
                    csmux::add metal $riser_in $pbottom [expr {$x + $half_cut}] $ptop XN
                } else {
                    set riser [expr {$width - $riser_out}]
                    csmux::add metal [expr {$x - $strap_half}] $nbottom [expr {$width - $riser_in}] $ntop XN
                    csmux::add metal [expr {$x - $half_cut}] $pbottom [expr {$width - $riser_in}] $ptop XN
                }
                csmux::add metal $riser $nbottom [expr {$riser + $wide}] $ptop XN
            }
            xn {
                foreach y $ncuts {lappend cuts [list ndc $x [expr {$y + $half_cut}]]}
                foreach y $inner_pcuts {lappend cuts [list pdc $x [expr {$y + $half_cut}]]}
                csmux::add metal [expr {$x - $half_cut}] $nbottom [expr {$x + $half_cut}] $ntop XN
                csmux::add metal [expr {$x - $half_cut}] $xn_high_lane [expr {$x + $half_cut}] $ptop XN
            }
            rail - zrail {
                lappend cuts [list ndc $x [expr {$vss_cut + $half_cut}]] [list pdc $x [expr {$vdd_cut + $half_cut}]]
                csmux::add metal [expr {$x - $strap_half}] 0 [expr {$x + $strap_half}] [expr {$vss_cut + $cut}] VSS
                csmux::add metal [expr {$x - $strap_half}] $vdd_cut [expr {$x + $strap_half}] $frame::height VDD
            }
        }

        # gates
        switch $kind {
            select {
                csmux::add poly [expr {$x - $half_gate}] $gate_bottom [expr {$x + $half_gate}] $gate_top
            }
            data {
                csmux::add poly [expr {$x - $half_gate}] $gate_bottom [expr {$x + $half_gate}] $lower_top
                csmux::add poly [expr {$x - $half_gate}] $upper_bar [expr {$x + $half_gate}] $gate_top
            }
        }

        # poly contacts: selects and the lone fingers' A0 down, data pads up
        if {$kind in {select pad zrail}} {
            csmux::add poly [expr {$x - $pad_half}] [expr {$pad_y - $pad_half}] \
                [expr {$x + $pad_half}] [expr {$pad_y + $pad_half}]
            lappend cuts [list pc $x $pad_y]
            set net [expr {$kind eq "zrail" ? "A0" : [dict get $attributes net]}]
            if {$kind eq "pad"} {
                set lane [expr {$net eq "A1" ? $a1_lane : $a0_lane}]
                csmux::add metal [expr {$x - $half_metal}] $pad_low [expr {$x + $half_metal}] \
                    [expr {$lane + $wide}] $net
            } else {
                csmux::add metal [expr {$x - $half_metal}] $select_lane [expr {$x + $half_metal}] \
                    $pad_high $net
            }
            dict lappend risers $net $x
        }

        # bars from a data pad across its data columns
        if {$kind eq "pad"} {
            set step [expr {[lindex $columns [expr {$index + 1}] 0] eq "data" ? 1 : -1}]
            set far $index
            for {set next [expr {$index + $step}]} \
                {[lindex $columns $next 0] in {data rail}} {incr next $step} {
                if {[lindex $columns $next 0] eq "data"} {set far $next}
            }
            set end [expr {[csmux::x $columns $far] + $step * $half_gate}]
            set bottom [expr {[dict get $attributes bar] eq "upper" ? $upper_bar : $lower_bar}]
            csmux::add poly [expr {min($x, $end)}] $bottom [expr {max($x, $end)}] \
                [expr {$bottom + $frame::gate_length}]
        }

        # junction of lone fingers: A0 from the upper left to the lower right bar
        if {$kind in {zrail break}} {
            set reach [expr {$kind eq "break" ? 2 : 1}]
            set left [expr {[csmux::x $columns [expr {$index - $reach}]] - $half_gate}]
            set right [expr {[csmux::x $columns [expr {$index + $reach}]] + $half_gate}]
            set middle [expr {$kind eq "break" ? $half_gate : 0}]
            csmux::add poly $left $upper_bar [expr {$x + $middle}] $upper_top
            csmux::add poly [expr {$x - $middle}] $lower_bar $right $lower_top
        }

        # At a break A0 rises in poly across the A1 lane to a contact on its
        # own lane, because a metal riser there would cut the A1 lane.
        if {$kind eq "break"} {
            csmux::add poly [expr {$x - $half_gate}] $lower_bar [expr {$x + $half_gate}] $jumper_y
            csmux::add poly [expr {$x - $pad_half}] [expr {$jumper_y - $pad_half}] \
                [expr {$x + $pad_half}] [expr {$jumper_y + $pad_half}]
            lappend cuts [list pc $x $jumper_y]
            dict lappend risers A0 $x
        }
    }

    # signal lanes; the S lane runs on under the tracks of the S pin
    set pin_reach [expr {[frame::vtrack 2] + $frame::via1 / 2.0 + $frame::via1_enclosure}]
    foreach {net bottom} [list S $select_lane S_N $select_lane A1 $a1_lane A0 $a0_lane] {
        set xs [dict get $risers $net]
        set x0 [expr {[tcl::mathfunc::min {*}$xs] - $half_metal}]
        set x1 [expr {[tcl::mathfunc::max {*}$xs] + $half_metal}]
        if {$net eq "S"} {set x1 [expr {max($x1, $pin_reach)}]}
        if {$x1 - $x0 > $wide + 1e-9} {
            csmux::add metal $x0 $bottom $x1 [expr {$bottom + $wide}] $net
        }
    }

    # XN lanes: the PMOS one spans the cell, the NMOS one takes the inner XN
    # contacts to the right edge and leaves room for the S pin at the left
    csmux::add metal $riser_in $xn_high_lane [expr {$width - $riser_in}] [expr {$xn_high_lane + $wide}] XN
    set inner [lsearch -all -index 0 $columns xn]
    if {[llength $inner] > 0} {
        set x0 [expr {[csmux::x $columns [lindex $inner 0]] - $strap_half}]
        csmux::add metal $x0 $xn_low_lane [expr {$width - $riser_in}] [expr {$xn_low_lane + $wide}] XN
    }

    set anchors [dict create XN $width S_N [lindex [dict get $risers S_N] end]]
    foreach net {S A0 A1} {dict set anchors $net [lindex [dict get $risers $net] 0]}
    dict create width $width diffusion $diffusion poly $poly cuts $cuts metal $metal \
        rails $rails anchors $anchors
}

# separation of two rectangles {x0 y0 x1 y1 ...} along x and y, 0 on overlap
proc csmux::gap {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    list [expr {max(0.0, max($ax0, $bx0) - min($ax1, $bx1))}] \
        [expr {max(0.0, max($ay0, $by0) - min($ay1, $by1))}]
}

# rectangles that share an area or an edge length, not just a corner
proc csmux::touching {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    set overlap_x [expr {min($ax1, $bx1) - max($ax0, $bx0)}]
    set overlap_y [expr {min($ay1, $by1) - max($ay0, $by0)}]
    expr {$overlap_x > -1e-9 && $overlap_y > -1e-9 && ($overlap_x > 1e-9 || $overlap_y > 1e-9)}
}

# Can shapes of a net join the metal planned so far?  One shape must touch
# metal of the net, and none may come nearer than the metal1 spacing to
# another net, in x or y, or into the margin at a side edge.
proc csmux::clear {net shapes metal width} {
    variable riser_in
    set space $frame::metal1_space
    set joined 0
    foreach shape $shapes {
        if {[llength $shape] < 4} {error "csmux: bad shape \"$shape\""}
        foreach value [lrange $shape 0 3] {
            if {![string is double -strict $value]} {error "csmux: bad shape \"$shape\""}
        }
        lassign $shape x0 y0 x1 y1
        if {$x0 < $riser_in - 1e-9 || $x1 > $width - $riser_in + 1e-9} {return 0}
        foreach other $metal {
            set touch [csmux::touching $shape $other]
            if {[lindex $other 4] eq $net} {
                if {$touch} {set joined 1}
                continue
            }
            lassign [csmux::gap $shape $other] dx dy
            if {$touch || ($dx < $space - 1e-9 && $dy < $space - 1e-9)} {return 0}
        }
    }
    return $joined
}

# metal that joins a pin rectangle straight up or down to the nearest metal
# of its net: {} when it touches already, none when nothing is in reach
proc csmux::bridge {net pin metal} {
    lassign $pin x0 y0 x1 y1
    set best none
    set best_gap Inf
    foreach other $metal {
        if {[lindex $other 4] ne $net} continue
        if {[csmux::touching $pin $other]} {return {}}
        lassign $other ox0 oy0 ox1 oy1
        set left [expr {max($x0, $ox0)}]
        set right [expr {min($x1, $ox1)}]
        if {$right - $left < $frame::metal1_width - 1e-9} continue
        if {$oy1 <= $y0} {
            set shape [list $left $oy1 $right $y0]
        } elseif {$oy0 >= $y1} {
            set shape [list $left $y1 $right $oy0]
        } else {
            continue
        }
        set gap [expr {[lindex $shape 3] - [lindex $shape 1]}]
        if {$gap < $best_gap} {
            set best [list $shape]
            set best_gap $gap
        }
    }
    return $best
}

# Find the Via1 access points of a pin: the first clear place of each shape
# in turn, on the tracks nearest the anchor x first.  Returns the points, the
# pin rectangle and the metal that joins it to its net.
proc csmux::place_pin {net options anchor metal width} {
    set half_width [expr {$frame::via1 / 2.0 + $frame::via1_enclosure}]
    set half_length [expr {$frame::via1 / 2.0 + $frame::via1_endcap}]
    set tracks {}
    for {set track 0} {[frame::vtrack $track] + $half_width <= $width + 1e-9} {incr track} {
        lappend tracks $track
    }
    foreach option $options {
        set rows [lassign $option shape]
        set candidates {}
        foreach track $tracks {
            if {$shape eq "h" && [llength $rows] == 1} {
                if {$track + 1 ni $tracks} continue
                set points [list [list [frame::vtrack $track] [frame::htrack $rows]] \
                    [list [frame::vtrack [expr {$track + 1}]] [frame::htrack $rows]]]
            } elseif {$shape eq "v" && [llength $rows] == 2} {
                set points [lmap row $rows {list [frame::vtrack $track] [frame::htrack $row]}]
            } else {
                error "csmux: pin shape \"$option\" is neither h ROW nor v ROW ROW"
            }
            set xs [lmap point $points {lindex $point 0}]
            set ys [lmap point $points {lindex $point 1}]
            set pin [list [expr {[tcl::mathfunc::min {*}$xs] - $half_width}] \
                [expr {[tcl::mathfunc::min {*}$ys] - $half_length}] \
                [expr {[tcl::mathfunc::max {*}$xs] + $half_width}] \
                [expr {[tcl::mathfunc::max {*}$ys] + $half_length}]]
            set centre [expr {([lindex $pin 0] + [lindex $pin 2]) / 2.0}]
            lappend candidates [list [expr {abs($centre - $anchor)}] $points $pin]
        }
        foreach candidate [lsort -real -index 0 $candidates] {
            lassign $candidate distance points pin
            set extra [csmux::bridge $net $pin $metal]
            if {$extra eq "none"} continue
            if {[csmux::clear $net [list $pin {*}$extra] $metal $width]} {
                return [list $points $pin $extra]
            }
        }
    }
    error "csmux: no clear place for pin $net"
}

# the whole cell; fingers is the number of fingers a branch
proc csmux::draw {name sites fingers} {
    variable pin_options
    set plan [csmux::plan $fingers $sites]
    set width [dict get $plan width]

    # pins, XN first at the right edge
    set metal [concat [dict get $plan rails] [dict get $plan metal]]
    set pins {}
    foreach net {XN S A0 A1 S_N} {
        lassign [csmux::place_pin $net [dict get $pin_options $net] \
                     [dict get $plan anchors $net] $metal $width] points pin extra
        foreach shape [list $pin {*}$extra] {lappend metal [list {*}$shape $net]}
        lappend pins $net $points $extra
    }

    frame::begin $name $sites
    foreach shape [dict get $plan diffusion] {
        lassign $shape layer x0 y0 x1 y1
        frame::rect $layer [n $x0] [n $y0] [n $x1] [n $y1]
    }
    foreach shape [dict get $plan poly] {
        lassign $shape x0 y0 x1 y1
        frame::rect poly [n $x0] [n $y0] [n $x1] [n $y1]
    }
    foreach cut [dict get $plan cuts] {
        lassign $cut type x y
        frame::contact $type [n $x] [n $y]
    }
    foreach shape [dict get $plan metal] {
        lassign $shape x0 y0 x1 y1
        frame::rect metal1 [n $x0] [n $y0] [n $x1] [n $y1]
    }
    foreach {net points extra} $pins {
        foreach shape $extra {
            lassign $shape x0 y0 x1 y1
            frame::rect metal1 [n $x0] [n $y0] [n $x1] [n $y1]
        }
        set direction [expr {$net eq "XN" ? "output" : "input"}]
        frame::pin $net $direction [lmap point $points {lmap value $point {n $value}}]
    }
    frame::finish {XN A0 A1 S S_N VDD VSS}
}
