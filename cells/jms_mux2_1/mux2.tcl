# Mux2 body

# Columns from left to right: select inverter (c0), left select (c1),
# A1 (c2), output inverter (c5, c6), A0 (c3), right select (c4).
# S crosses the cell on track T0 over the NMOS row, Sb on T5 over the PMOS
# row.  Supply contacts sit below T0 and above T5, so both lanes stay free.
namespace eval mux2 {
    # metal1 lanes, bottom edges
    variable lane0 0.77
    variable lane1 1.16
    variable lane2 1.53
    variable lane3 1.87
    variable lane4 2.24
    variable lane5 2.63

    # device rows
    variable nmos_bottom 0.48
    variable nmos_top 1.39
    variable pmos_bottom 2.17
    variable pmos_top 3.30

    # supply contacts: NMOS source tab under lane 0, PMOS source under the rail
    variable vss_cut 0.51
    variable vss_tab_bottom 0.36
    variable vdd_cut 3.15

    # poly jogs and pads in the gap
    variable low_jog_bottom 1.46
    variable high_jog_bottom 1.97
    variable bridge_bottom 3.37

    # supply contact set back from its gates to clear the tab
    variable supply_to_gate 0.14
    variable left_offset 0.20
    variable right_offset 0.25
}

proc mux2::n {value} {
    format %.3f $value
}

# first vertical track at or right of x
proc mux2::track_from {x} {
    frame::vtrack [expr {int(ceil(($x - $frame::vtrack_first) / $frame::vtrack_pitch - 1e-6))}]
}

# vertical gate across one or both rows
proc mux2::gate {x rows {bottom ""} {top ""}} {
    variable nmos_bottom
    variable pmos_top
    set half [expr {$frame::gate_length / 2.0}]
    if {$bottom eq ""} {
        set bottom [expr {[string match *n* $rows] ? $nmos_bottom - $frame::poly_endcap : 0}]
    }
    if {$top eq ""} {
        set top [expr {$pmos_top + $frame::poly_endcap}]
    }
    frame::rect poly [n [expr {$x - $half}]] [n $bottom] [n [expr {$x + $half}]] [n $top]
}

# poly pad with its contact, the cut centred on x y
proc mux2::poly_contact {x y {x0 ""} {x1 ""}} {
    set half [expr {$frame::cut / 2.0 + $frame::cut_in_poly}]
    if {$x0 eq ""} {set x0 [expr {$x - $half}]}
    if {$x1 eq ""} {set x1 [expr {$x + $half}]}
    frame::rect poly [n $x0] [n [expr {$y - $half}]] [n $x1] [n [expr {$y + $half}]]
    frame::contact pc [n $x] [n $y]
}

# metal1 rectangle
proc mux2::metal {x0 y0 x1 y1} {
    frame::rect metal1 [n $x0] [n $y0] [n $x1] [n $y1]
}

# vertical metal1 strip of cut width centred on x
proc mux2::strap {x y0 y1} {
    set half [expr {$frame::cut / 2.0}]
    mux2::metal [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

# source contacts of both supplies at x
proc mux2::supply {x} {
    variable vss_cut
    variable vss_tab_bottom
    variable nmos_bottom
    variable vdd_cut
    set half [expr {$frame::cut / 2.0}]
    set tab [expr {$half + $frame::cut_in_active}]

    set wide [expr {$half + $frame::metal1_endcap}]

    frame::rect ndiff [n [expr {$x - $tab}]] $vss_tab_bottom [n [expr {$x + $tab}]] $nmos_bottom
    frame::contact ndc [n $x] $vss_cut
    mux2::metal [expr {$x - $wide}] 0 [expr {$x + $wide}] [expr {$vss_cut + $half}]

    frame::contact pdc [n $x] $vdd_cut
    mux2::metal [expr {$x - $wide}] [expr {$vdd_cut - $half}] [expr {$x + $wide}] $frame::height
}

# drain contacts of both rows at x, joined by a strap
proc mux2::drain {x} {
    variable lane1
    variable lane4
    set half [expr {$frame::cut / 2.0}]
    frame::contact ndc [n $x] [expr {$lane1 + $half}]
    frame::contact pdc [n $x] [expr {$lane4 + $half}]
    mux2::strap $x [expr {$lane1 - $frame::metal1_endcap}] [expr {$lane4 + $frame::cut + $frame::metal1_endcap}]
}

# the whole cell; fingers is the number of output inverter fingers
proc mux2::draw {name sites fingers} {
    variable lane0
    variable lane1
    variable lane2
    variable lane3
    variable lane4
    variable lane5
    variable nmos_bottom
    variable nmos_top
    variable pmos_bottom
    variable pmos_top
    variable low_jog_bottom
    variable high_jog_bottom
    variable bridge_bottom
    variable supply_to_gate
    variable left_offset
    variable right_offset

    set cut $frame::cut
    set half_cut [expr {$cut / 2.0}]
    set gate $frame::gate_length
    set half_gate [expr {$gate / 2.0}]
    set enclosure $frame::cut_in_active
    set to_gate $frame::cut_to_gate
    set pad_half [expr {$half_cut + $frame::cut_in_poly}]
    set jog $gate
    set m1space $frame::metal1_space
    set endcap $frame::metal1_endcap
    set lane2_mid [expr {$lane2 + $half_cut}]
    set lane3_mid [expr {$lane3 + $half_cut}]

    frame::begin $name $sites
    set width $frame::width

    # select inverter and left select column
    set left [expr {$frame::site_width / 2.0 - 0.13}]
    set sb_x [expr {$left + $enclosure + $half_cut}]
    set edge_gate [expr {$frame::pgate_edge_clear + $frame::pgate_pad + $half_gate}]
    set c0 [expr {max($sb_x + $half_cut + $to_gate + $half_gate, $edge_gate)}]
    set supply0 [expr {$c0 + $half_gate + $supply_to_gate + $half_cut}]
    set c1 [expr {$supply0 + $half_cut + $supply_to_gate + $half_gate}]
    set sb_left [expr {$c1 + $left_offset}]

    # S pin between the inverter drain strap and the left select pad
    set pin_half [expr {$frame::via1 / 2.0 + $frame::via1_enclosure}]
    set s_track [mux2::track_from [expr {$sb_x + $half_cut + $m1space + $pin_half}]]
    if {$s_track + 2 * $pad_half + $frame::poly_space > $sb_left - $pad_half + 1e-9} {
        error "mux2: S pad of $name meets the select pad"
    }

    # A1 column on its pin track, clear of the Sb strap
    set a1_track [mux2::track_from [expr {$sb_left + $half_cut + $m1space + $pin_half}]]
    set a1_cut $a1_track
    set c2 $a1_track
    set n6_left [expr {max($c2 + $half_gate + $to_gate + $half_cut, $a1_track + $pin_half + $m1space + $half_cut)}]
    set left_end [expr {$n6_left + $half_cut + $enclosure}]

    # output inverter, placed so that its drain sits just right of the X track
    set drain_to_supply [expr {$half_cut + $supply_to_gate + $gate + $to_gate + $half_cut}]
    set x_least [expr {$left_end + $frame::active_space + $enclosure + $half_cut + $drain_to_supply}]
    set x_track [mux2::track_from [expr {$x_least - 0.04}]]
    set x_cut [expr {$x_track + 0.04}]
    set supply1 [expr {$x_cut - $drain_to_supply}]
    set out_start [expr {$supply1 - $half_cut - $enclosure}]
    set c5 [expr {$supply1 + $half_cut + $supply_to_gate + $half_gate}]
    if {$fingers == 2} {
        set c6 [expr {$x_cut + $half_cut + $to_gate + $half_gate}]
        set supply2 [expr {$c6 + $half_gate + $supply_to_gate + $half_cut}]
        set out_end [expr {$supply2 + $half_cut + $enclosure}]
        set right_start [expr {$out_end + $frame::active_space}]
    } else {
        set out_end [expr {$x_cut + $half_cut + $enclosure}]
        set return_x [expr {$out_end + $frame::poly_to_active + $half_gate}]
        set right_start [expr {$return_x + $half_gate + $frame::poly_to_active}]
    }

    # A0 column, pad and pin to its right
    set n6_right [expr {$right_start + $enclosure + $half_cut}]
    set c3 [expr {$n6_right + $half_cut + $to_gate + $half_gate}]
    set a0_track [mux2::track_from [expr {$n6_right + $half_cut + $m1space + $pin_half}]]
    set a0_pad_right [expr {$a0_track + $pad_half}]

    # right select column
    set c4 [expr {$a0_pad_right + $frame::poly_space + 0.025 + $pad_half + $right_offset}]
    set sb_right [expr {$c4 - $right_offset}]
    set s_right [expr {$c4 + $right_offset}]
    set supply3 [expr {$c4 + $half_gate + $supply_to_gate + $half_cut}]
    set right_end [expr {$width - ($frame::site_width / 2.0 - 0.13)}]
    if {$right_end < $supply3 + $half_cut + $enclosure - 1e-9 || $c4 > $width - $edge_gate + 1e-9} {
        error "mux2: $name does not fit in $sites sites"
    }

    # diffusion
    frame::rect ndiff [n $left] $nmos_bottom [n $left_end] $nmos_top
    frame::rect pdiff [n $left] $pmos_bottom [n $left_end] $pmos_top
    frame::rect ndiff [n $out_start] $nmos_bottom [n $out_end] $nmos_top
    frame::rect pdiff [n $out_start] $pmos_bottom [n $out_end] $pmos_top
    frame::rect ndiff [n $right_start] $nmos_bottom [n $right_end] $nmos_top
    frame::rect pdiff [n $right_start] $pmos_bottom [n $right_end] $pmos_top

    # select inverter gate and the S branch to the left NMOS select
    mux2::gate $c0 np
    mux2::gate $c1 n "" [expr {$low_jog_bottom + $jog}]
    frame::rect poly [n [expr {$c0 - $half_gate}]] $low_jog_bottom [n [expr {$c1 + $half_gate}]] [n [expr {$low_jog_bottom + $jog}]]

    # left PMOS select takes Sb through a jog to the right
    mux2::gate $c1 p $high_jog_bottom
    frame::rect poly [n [expr {$c1 - $half_gate}]] $high_jog_bottom [n $sb_left] [n [expr {$high_jog_bottom + $jog}]]
    mux2::poly_contact $sb_left $lane3_mid

    # data gates
    mux2::gate $c2 np
    mux2::poly_contact $a1_cut $lane2_mid
    mux2::gate $c3 np
    frame::rect poly [n [expr {$c3 - $half_gate}]] [n [expr {$lane2_mid - $half_gate}]] [n $a0_track] [n [expr {$lane2_mid + $half_gate}]]
    mux2::poly_contact $a0_track $lane2_mid

    # output inverter gates
    mux2::gate $c5 np
    mux2::poly_contact [expr {$supply1 + 0.04}] $lane2_mid "" [expr {$c5 + $half_gate}]
    if {$fingers == 2} {
        mux2::gate $c6 np
        frame::rect poly [n [expr {$c5 - $half_gate}]] $bridge_bottom [n [expr {$c6 + $half_gate}]] [n [expr {$bridge_bottom + $gate}]]
        set n6_pad [expr {$supply2 + 0.04}]
        mux2::poly_contact $n6_pad $lane2_mid [expr {$c6 - $half_gate}] ""
        set n6_lane $lane2
    } else {
        frame::rect poly [n [expr {$c5 - $half_gate}]] $bridge_bottom [n [expr {$return_x + $half_gate}]] [n [expr {$bridge_bottom + $gate}]]
        mux2::gate $return_x "" [expr {$lane3_mid - $pad_half}] [expr {$bridge_bottom + $gate}]
        set n6_pad [expr {$return_x - $half_gate + $pad_half}]
        mux2::poly_contact $n6_pad $lane3_mid
        set n6_lane $lane3
    }

    # right select column: NMOS takes Sb from the left, PMOS takes S from the right
    mux2::gate $c4 n "" [expr {$low_jog_bottom + $jog}]
    frame::rect poly [n $sb_right] $low_jog_bottom [n [expr {$c4 + $half_gate}]] [n [expr {$low_jog_bottom + $jog}]]
    mux2::poly_contact $sb_right $lane2_mid
    mux2::gate $c4 p $high_jog_bottom
    frame::rect poly [n [expr {$c4 - $half_gate}]] $high_jog_bottom [n $s_right] [n [expr {$high_jog_bottom + $jog}]]
    mux2::poly_contact $s_right $lane3_mid

    # S pad on the branch
    mux2::poly_contact $s_track $lane2_mid

    # drains
    mux2::drain $sb_x
    mux2::drain $n6_left
    mux2::drain $x_cut
    mux2::drain $n6_right

    # sources
    mux2::supply $supply0
    mux2::supply $supply1
    if {$fingers == 2} {mux2::supply $supply2}
    mux2::supply $supply3

    # S: pin, lane 0 and the right PMOS select
    mux2::metal [expr {$s_track - $half_cut}] $lane0 [expr {$s_track + $half_cut}] [expr {$lane2 + $cut + $endcap}]
    mux2::metal [expr {$s_track - $half_cut}] $lane0 [expr {$s_right + $half_cut}] [expr {$lane0 + $cut}]
    mux2::strap $s_right $lane0 [expr {$lane3 + $cut + $endcap}]
    frame::pin S input [list [list $s_track [frame::htrack 2]] [list $s_track [frame::htrack 3]]]

    # Sb: lane 5 from the inverter to both selects
    mux2::strap $sb_x [expr {$lane1 - $endcap}] [expr {$lane5 + $cut}]
    mux2::metal [expr {$sb_x - $half_cut}] $lane5 [expr {$sb_right + $half_cut}] [expr {$lane5 + $cut}]
    mux2::strap $sb_left [expr {$lane3 - $endcap}] [expr {$lane5 + $cut}]
    mux2::strap $sb_right [expr {$lane2 - $endcap}] [expr {$lane5 + $cut}]

    # n6 to the output inverter gates
    mux2::metal [expr {$n6_left - $half_cut}] $lane2 [expr {$supply1 + 0.04 + $half_cut + $endcap}] [expr {$lane2 + $cut}]
    if {$fingers == 2} {
        mux2::metal [expr {$n6_pad - $half_cut - $endcap}] $lane2 [expr {$n6_right + $half_cut}] [expr {$lane2 + $cut}]
    } else {
        mux2::metal [expr {$n6_pad - $half_cut}] [expr {$lane3 - $endcap}] [expr {$n6_right + $half_cut}] [expr {$lane3 + $cut + $endcap}]
    }

    # data and output pins
    frame::pin A1 input [list [list $a1_track [frame::htrack 3]] [list $a1_track [frame::htrack 4]]]
    frame::pin A0 input [list [list $a0_track [frame::htrack 3]] [list $a0_track [frame::htrack 4]]]
    frame::pin X output [list [list $x_track [frame::htrack 3]] [list $x_track [frame::htrack 4]]]
    mux2::metal [expr {$x_track - $pin_half}] [expr {$lane1 - $endcap}] [expr {$x_cut + $half_cut}] [expr {$lane4 + $cut + $endcap}]

    frame::finish {X A0 A1 S VDD VSS}
}
