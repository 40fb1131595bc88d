# Clocked-inverter mux body

# Each half mirrors two fingers about a shared XN contact: the S half on the
# left, the S_N half on the right.  Select columns run straight through both
# rows, with inner nodes at the least poly spacing, so each data column splits
# in the gap: A0 above and A1 below in the S half, the reverse in the S_N half.
# A data piece that can't reach a contact in the gap runs round the row end in
# poly, under the NMOS row or over the PMOS row, to a contact beside the strip.
# The middle break holds the A0 line, which joins the data pieces that face it.
# XN rises once a half, on a strap just clear of the select contact, and its
# halves meet at the foot of the PMOS row.  A1 runs under the XN contacts of
# the NMOS row and A0 along the VDD rail, each as far from XN as the rail
# straps allow.
namespace eval csmux {
    # The halves pair their fingers about XN, so the row draws two a branch.
    variable finger_count 2

    # half sizes in um
    variable half_gate [expr {$frame::gate_length / 2.0}]
    variable half_cut [expr {$frame::cut / 2.0}]
    variable half_metal [expr {$frame::metal1_width / 2.0}]
    variable pad_half [expr {$half_cut + $frame::cut_in_poly}]
    variable strap_half [expr {$half_cut + $frame::metal1_endcap}]
    variable pin_half_width [expr {$frame::via1 / 2.0 + $frame::via1_enclosure}]
    variable pin_half_length [expr {$frame::via1 / 2.0 + $frame::via1_endcap}]

    # spacings along the row, centre to centre in um
    variable gate_pitch [expr {$frame::gate_length + $frame::poly_space}]
    variable contact_to_gate [expr {$half_cut + $frame::cut_to_gate + $half_gate}]
    variable contact_to_end [expr {$half_cut + $frame::cut_in_active}]
    variable pad_clear [expr {$pad_half + $frame::poly_space + $half_gate}]
    variable pad_to_active [expr {max($pad_half + $frame::poly_to_active, \
        $half_cut + $frame::cut_to_active_on_poly)}]
    variable edge_to_pad [expr {$frame::poly_space / 2.0 + $pad_half}]
    variable margin [expr {$frame::metal1_space / 2.0}]

    # pin tracks
    variable a1_track 2
    variable select_track 4
    variable xn_tracks {4 5}
    variable a0_track 6

    # diffusion cut rows, bottom edges in um; XN in the PMOS row stays clear
    # of the select pins above the gap
    variable vss_cut [expr {$frame::ndiff_bottom + $frame::cut_in_active}]
    variable vdd_cut [expr {$frame::pdiff_top - $frame::cut_in_active - $frame::cut}]
    variable xn_ncut [expr {$frame::ndiff_top - $frame::cut_in_active - $frame::cut}]
    variable select_band_top [expr {[frame::htrack $select_track] + $pin_half_length}]
    variable xn_pcut [expr {max($select_band_top + $frame::metal1_space, \
        $frame::pdiff_bottom + $frame::cut_in_active)}]

    # poly: gate ends, bars in the gap and beyond the rows, contact rows
    variable gate_bottom [expr {$frame::ndiff_bottom - $frame::poly_endcap}]
    variable gate_top [expr {$frame::pdiff_top + $frame::poly_endcap}]
    variable ngate_end [expr {$frame::ndiff_top + $frame::poly_endcap}]
    variable pgate_end [expr {$frame::pdiff_bottom - $frame::poly_endcap}]
    variable lower_bar [expr {$frame::ndiff_top + $frame::poly_to_active}]
    variable upper_bar [expr {$frame::pdiff_bottom - $frame::poly_to_active - $frame::gate_length}]
    variable bottom_bar [expr {$frame::ndiff_bottom - $frame::poly_to_active - $frame::gate_length}]
    variable top_bar [expr {$frame::pdiff_top + $frame::poly_to_active}]
    variable low_pad [expr {$frame::ndiff_top + $frame::cut_to_active_on_poly + $half_cut}]
    variable high_pad [expr {$frame::pdiff_bottom - $frame::cut_to_active_on_poly - $half_cut}]

    # metal1 lanes, bottom edges in um: A1 under the XN contacts of the NMOS
    # row and over the VSS straps elsewhere, A0 under the VDD straps and along
    # the VDD rail between them
    variable a1_under [expr {$frame::rail_width / 2.0 + $frame::metal1_wide_space}]
    variable a1_over [expr {$vss_cut + $frame::cut + $frame::metal1_space}]
    variable a0_high [expr {$frame::height - $frame::rail_width / 2.0 - $frame::metal1_wide_space \
        - $frame::metal1_width}]

    # XN crosses the middle at the foot of the PMOS row, clear of the A1 bars
    # in the gap, where its coupling to A0 and A1 together was least.
    variable xn_link [expr {max($frame::pdiff_bottom, $low_pad + $half_cut + $frame::metal1_space)}]
    variable a0_lane [expr {$vdd_cut - $frame::metal1_space - $frame::metal1_width}]

    # pin shapes to try in turn, by horizontal track: h takes two vertical
    # tracks on one, v one vertical track across two
    variable pin_options [list XN [list [list v {*}$xn_tracks]] S [list [list h $select_track]] \
        A0 [list [list h $a0_track]] A1 [list [list h $a1_track]] \
        S_N [list [list h $select_track]]]
}

proc csmux::n {value} {
    format %.3f $value
}

# refuse a finger count other than the one the row draws
proc csmux::check_fingers {fingers} {
    if {![string is integer -strict $fingers]} {
        error "csmux: finger count \"$fingers\" is no whole number"
    }
    if {$fingers != $csmux::finger_count} {
        error "csmux: $fingers fingers a branch, the row draws $csmux::finger_count"
    }
}

# append a rectangle, optionally with its net, to a list in the caller
proc csmux::add {listname x0 y0 x1 y1 args} {
    upvar 1 $listname shapes
    lappend shapes [list $x0 $y0 $x1 $y1 {*}$args]
}

# x of every column and of the metal that rises between them, in um, with the
# middle break widened by extra; least is the width that the row needs
proc csmux::place {extra} {
    foreach var [info vars ::csmux::*] {
        variable [namespace tail $var]
    }
    set space $frame::metal1_space
    set wide $frame::metal1_width

    # left end: poly column beside the strip, rail contact, first data gate
    set outer $edge_to_pad
    set rail1 [expr {$outer + $pad_to_active + $contact_to_end}]
    set data1 [expr {$rail1 + $contact_to_gate}]

    # S half: the select contact clears the first data gate, XN rises beside it
    set select1 [expr {$data1 + $gate_pitch}]
    set xn1 [expr {$select1 + $contact_to_gate}]
    set select2 [expr {$xn1 + $contact_to_gate}]
    set data2 [expr {$select2 + $gate_pitch}]
    set select_cut [expr {$data1 + $pad_clear}]
    set strap1 [expr {$select_cut + $strap_half + $space + $half_metal}]
    set rise1 [expr {$strap1 + $wide + $space}]
    set rail2 [expr {max($data2 + $contact_to_gate, $rise1 + $half_metal + $space + $strap_half)}]

    # middle: an A1 contact either side of the A0 line in the break
    set pad1 [expr {$data2 + $pad_clear}]
    set rail_offset [expr {$rail2 - $data2}]
    set line [expr {max($pad1 + $pad_clear, $rail2 + $contact_to_end + $pad_to_active)}]
    set data3 [expr {$line + max(2 * $pad_clear, $rail_offset + $contact_to_end + $pad_to_active) + $extra}]
    set pad2 [expr {$data3 - $pad_clear}]
    set rail3 [expr {$data3 - $rail_offset}]

    # S_N half, the mirror of the S half
    set select3 [expr {$data3 + $gate_pitch}]
    set xn2 [expr {$select3 + $contact_to_gate}]
    set select4 [expr {$xn2 + $contact_to_gate}]
    set data4 [expr {$select4 + $gate_pitch}]
    set select_bar_cut [expr {$data4 - $pad_clear}]
    set strap2 [expr {$select_bar_cut - ($strap1 - $select_cut)}]
    set rise2 [expr {$strap2 - ($rise1 - $strap1)}]

    # right end: rail contact, then the A1 and the A0 poly column
    set rail4 [expr {$data4 + $contact_to_gate}]
    set a1_column [expr {$rail4 + $contact_to_end + $pad_to_active}]
    set a0_column [expr {$a1_column + $pad_clear}]
    set least [expr {$a0_column + $edge_to_pad}]

    # A0 rises over the halves, between the VDD straps
    set beside [expr {$strap_half + $space + $half_metal}]
    set up1 [expr {$rail1 + $beside}]
    set down1 [expr {$rail2 - $beside}]
    set up2 [expr {$rail3 + $beside}]
    set down2 [expr {$rail4 - $beside}]

    # A1 descends between a rail strap and an XN contact of the NMOS row
    set descent1 [expr {$rail1 + $strap_half + $space + $half_metal}]
    set descent2 [expr {$xn2 + $strap_half + $space + $half_metal}]
    if {$descent1 + $half_metal + $space > $xn1 - $strap_half + 1e-9
        || $descent2 + $half_metal + $space > $rail4 - $strap_half + 1e-9} {
        error "csmux: no room for A1 beside the XN contacts"
    }

    set columns {}
    foreach name {outer rail1 data1 select1 xn1 select2 data2 select_cut strap1 rise1 rail2
                  pad1 line pad2 rail3 data3 select3 xn2 select4 data4 select_bar_cut strap2 rise2
                  rail4 a1_column a0_column up1 down1 up2 down2 descent1 descent2 least} {
        dict set columns $name [set $name]
    }
    return $columns
}

# sites that a finger count needs
proc csmux::sites {fingers} {
    csmux::check_fingers $fingers
    expr {int(ceil([dict get [csmux::place 0] least] / $frame::site_width - 1e-9))}
}

# every shape of the cell in um: diffusion, poly, cuts, metal1 with nets, the
# rails as frame::begin draws them, and an anchor x for each pin search
proc csmux::plan {fingers sites} {
    foreach var [info vars ::csmux::*] {
        variable [namespace tail $var]
    }
    csmux::check_fingers $fingers
    if {![string is integer -strict $sites]} {
        error "csmux: site count \"$sites\" is no whole number"
    }
    set width [expr {$sites * $frame::site_width}]
    set least [dict get [csmux::place 0] least]
    if {$least > $width + 1e-9} {
        error "csmux: $fingers fingers a branch need [csmux::sites $fingers] sites, not $sites"
    }

    # Widen the break until the S_N pin can start at its contact, as far as
    # the sites allow, because a pin off the contact lengthens S_N.
    set start [expr {[dict get [csmux::place 0] select_bar_cut] - $strap_half + $pin_half_width}]
    set track [expr {int(ceil(($start - $frame::vtrack_first) / $frame::vtrack_pitch - 1e-9))}]
    set extra [expr {min([frame::vtrack $track] - $start, $width - $least)}]
    set columns [csmux::place $extra]
    dict with columns {}

    set cut $frame::cut
    set wide $frame::metal1_width
    set top_end [expr {$top_bar + $frame::gate_length}]
    set a0_y [expr {$a0_lane + $half_metal}]
    set a1_y [expr {$a1_over + $half_cut}]
    set diffusion {}
    set poly {}
    set cuts {}
    set metal {}

    # rails
    set rail [expr {$frame::rail_width / 2.0}]
    set rails [list [list 0 -$rail $width $rail VSS] \
        [list 0 [expr {$frame::height - $rail}] $width [expr {$frame::height + $rail}] VDD]]

    # diffusion: a strip a half, broken in the middle for the A0 line
    foreach {x0 x1} [list [expr {$rail1 - $contact_to_end}] [expr {$rail2 + $contact_to_end}] \
                         [expr {$rail3 - $contact_to_end}] [expr {$rail4 + $contact_to_end}]] {
        lappend diffusion [list ndiff $x0 $frame::ndiff_bottom $x1 $frame::ndiff_top]
        lappend diffusion [list pdiff $x0 $frame::pdiff_bottom $x1 $frame::pdiff_top]
    }

    # rail contacts and their straps
    foreach x [list $rail1 $rail2 $rail3 $rail4] {
        lappend cuts [list ndc $x [expr {$vss_cut + $half_cut}]] [list pdc $x [expr {$vdd_cut + $half_cut}]]
        csmux::add metal [expr {$x - $strap_half}] 0 [expr {$x + $strap_half}] [expr {$vss_cut + $cut}] VSS
        csmux::add metal [expr {$x - $strap_half}] $vdd_cut [expr {$x + $strap_half}] $frame::height VDD
    }

    # select columns, each pair joined round its contact in the gap
    foreach {first second cut_x} [list $select1 $select2 $select_cut $select3 $select4 $select_bar_cut] {
        foreach x [list $first $second] {
            csmux::add poly [expr {$x - $half_gate}] $gate_bottom [expr {$x + $half_gate}] $gate_top
        }
        csmux::add poly [expr {$first - $half_gate}] [expr {$high_pad - $pad_half}] \
            [expr {$second + $half_gate}] [expr {$high_pad + $pad_half}]
        lappend cuts [list pc $cut_x $high_pad]
    }
    foreach {net x} [list S $select_cut S_N $select_bar_cut] {
        csmux::add metal [expr {$x - $strap_half}] [expr {$high_pad - $half_cut}] \
            [expr {$x + $strap_half}] [expr {$high_pad + $half_cut}] $net
    }

    # data pieces: each ends in the gap, or runs on in a bar to a contact
    foreach x [list $data1 $data2 $data4] {
        csmux::add poly [expr {$x - $half_gate}] $pgate_end [expr {$x + $half_gate}] $top_end
    }
    foreach x [list $data1 $data3 $data4] {
        csmux::add poly [expr {$x - $half_gate}] $bottom_bar [expr {$x + $half_gate}] $ngate_end
    }
    csmux::add poly [expr {$data2 - $half_gate}] $gate_bottom [expr {$data2 + $half_gate}] \
        [expr {$lower_bar + $frame::gate_length}]
    csmux::add poly [expr {$data3 - $half_gate}] $upper_bar [expr {$data3 + $half_gate}] $gate_top

    # bars over the PMOS row and under the NMOS row
    foreach {x0 x1} [list $outer $data1 $data2 $line $data4 $a1_column] {
        csmux::add poly [expr {$x0 - $half_gate}] $top_bar [expr {$x1 + $half_gate}] $top_end
    }
    foreach {x0 x1} [list $outer $data1 $line $data3 $data4 $a0_column] {
        csmux::add poly [expr {$x0 - $half_gate}] $bottom_bar [expr {$x1 + $half_gate}] \
            [expr {$bottom_bar + $frame::gate_length}]
    }

    # bars in the gap to the A1 contacts of the middle; the second contact's
    # pad reaches up to its bar
    csmux::add poly [expr {$data2 - $half_gate}] $lower_bar [expr {$pad1 + $pad_half}] \
        [expr {$lower_bar + $frame::gate_length}]
    csmux::add poly [expr {$pad2 - $pad_half}] $upper_bar [expr {$data3 + $half_gate}] \
        [expr {$upper_bar + $frame::gate_length}]
    csmux::add poly [expr {$pad1 - $pad_half}] [expr {$low_pad - $pad_half}] \
        [expr {$pad1 + $pad_half}] [expr {$low_pad + $pad_half}]
    csmux::add poly [expr {$pad2 - $pad_half}] [expr {$low_pad - $pad_half}] \
        [expr {$pad2 + $pad_half}] [expr {$upper_bar + $frame::gate_length}]
    lappend cuts [list pc $pad1 $low_pad] [list pc $pad2 $low_pad]

    # poly columns beyond the strips, each up or down to its contact
    foreach {x net from} [list $outer A0 top $outer A1 bottom $line A0 both \
                             $a1_column A1 top $a0_column A0 bottom] {
        set y [expr {$net eq "A0" ? $a0_y : $a1_y}]
        set bottom [expr {$from eq "top" ? $y : $bottom_bar}]
        set top [expr {$from eq "bottom" ? $y : $top_end}]
        csmux::add poly [expr {$x - $half_gate}] $bottom [expr {$x + $half_gate}] $top
        csmux::add poly [expr {$x - $pad_half}] [expr {$y - $pad_half}] \
            [expr {$x + $pad_half}] [expr {$y + $pad_half}]
        lappend cuts [list pc $x $y]
    }

    # XN: contacts, a strap a half, the link at the foot of the PMOS row
    set xn_ntop [expr {$xn_ncut + $cut}]
    set xn_ptop [expr {$xn_pcut + $cut}]
    foreach x [list $xn1 $xn2] {
        lappend cuts [list ndc $x [expr {$xn_ncut + $half_cut}]] [list pdc $x [expr {$xn_pcut + $half_cut}]]
    }
    foreach {x0 x1} [list [expr {$xn1 - $strap_half}] [expr {$strap1 + $half_metal}] \
                         [expr {$strap2 - $half_metal}] [expr {$xn2 + $strap_half}]] {
        csmux::add metal $x0 $xn_ncut $x1 $xn_ntop XN
        csmux::add metal $x0 $xn_pcut $x1 $xn_ptop XN
    }
    foreach x [list $strap1 $strap2] {
        csmux::add metal [expr {$x - $half_metal}] $xn_ncut [expr {$x + $half_metal}] $xn_ptop XN
    }
    csmux::add metal [expr {$strap1 - $half_metal}] $xn_link [expr {$strap2 + $half_metal}] \
        [expr {$xn_link + $wide}] XN

    # A1: over the VSS straps at the row ends and across the middle, under the
    # XN contacts in the halves, up to its contacts in the gap
    set over_top [expr {$a1_over + $wide}]
    csmux::add metal [expr {$outer - $strap_half}] $a1_over [expr {$descent1 + $half_metal}] $over_top A1
    csmux::add metal [expr {$rise1 - $half_metal}] $a1_over [expr {$rise2 + $half_metal}] $over_top A1
    csmux::add metal [expr {$descent2 - $half_metal}] $a1_over [expr {$a1_column + $strap_half}] $over_top A1
    foreach {x0 x1} [list $descent1 $rise1 $rise2 $descent2] {
        csmux::add metal [expr {$x0 - $half_metal}] $a1_under [expr {$x1 + $half_metal}] \
            [expr {$a1_under + $wide}] A1
        foreach x [list $x0 $x1] {
            csmux::add metal [expr {$x - $half_metal}] $a1_under [expr {$x + $half_metal}] $over_top A1
        }
    }
    foreach x [list $pad1 $pad2] {
        csmux::add metal [expr {$x - $half_metal}] $a1_over [expr {$x + $half_metal}] \
            [expr {$low_pad + $half_cut}] A1
        csmux::add metal [expr {$x - $strap_half}] [expr {$low_pad - $half_cut}] \
            [expr {$x + $strap_half}] [expr {$low_pad + $half_cut}] A1
    }

    # Fill the lane between the contacts up to the pin track, because a pin
    # there would leave a notch beside each riser.
    csmux::add metal [expr {$pad1 - $half_metal}] $a1_over [expr {$pad2 + $half_metal}] \
        [expr {[frame::htrack $a1_track] + $pin_half_length}] A1

    # A0 under the VDD straps and over the halves, away from XN
    set a0_top [expr {$a0_lane + $wide}]
    set high_top [expr {$a0_high + $wide}]
    foreach {x0 x1} [list [expr {$outer - $strap_half}] $up1 $down1 $up2 $down2 [expr {$a0_column + $strap_half}]] {
        csmux::add metal $x0 $a0_lane $x1 $a0_top A0
    }
    foreach {x0 x1} [list $up1 $down1 $up2 $down2] {
        csmux::add metal [expr {$x0 - $half_metal}] $a0_high [expr {$x1 + $half_metal}] $high_top A0
        foreach x [list $x0 $x1] {
            csmux::add metal [expr {$x - $half_metal}] $a0_lane [expr {$x + $half_metal}] $high_top A0
        }
    }

    set anchors [dict create XN $strap1 S $select_cut A0 $a0_column A1 $line S_N $select_bar_cut]
    dict create width $width columns $columns diffusion $diffusion poly $poly cuts $cuts \
        metal $metal rails $rails anchors $anchors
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
    variable margin
    set space $frame::metal1_space
    set joined 0
    foreach shape $shapes {
        if {[llength $shape] < 4} {error "csmux: bad shape \"$shape\""}
        foreach value [lrange $shape 0 3] {
            if {![string is double -strict $value]} {error "csmux: bad shape \"$shape\""}
        }
        lassign $shape x0 y0 x1 y1
        if {$x0 < $margin - 1e-9 || $x1 > $width - $margin + 1e-9} {return 0}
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

    # pins, XN first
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
