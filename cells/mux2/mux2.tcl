# Mux2 body

# One diffusion strip a row.  A0 is a straight column, while A1 steps one
# contacted pitch: its NMOS gate stands left of the A0 column and its PMOS gate
# right of it, so n6 takes a different contact in each row.  n6 wraps round
# the left A1 pad under the NMOS lane of A1, and sb reaches the right select
# over the PMOS row.
namespace eval mux2 {
    # columns from left to right: contacts and gates, centres in um
    variable sb_drain 0.26
    variable select_inverter 0.515
    variable inverter_supply 0.77
    variable select 1.235
    variable a1_low 1.545
    variable n6_low 1.80
    variable a0 2.055
    variable n6_high 2.31
    variable a1_high 2.565
    variable select_bar 3.035
    variable output_supply 3.46
    variable output 3.715
    variable out_drain 3.97

    # metal1 risers and poly contacts in the gap, centres in um
    variable sb_riser 0.95
    variable n6_riser 1.29
    variable a1_low_contact 1.63
    variable n6_bend 3.005
    variable select_bar_contact 3.12
    variable output_contact 3.60

    # pin tracks
    variable s_track 1
    variable a0_track 4
    variable a1_track 5
    variable x_track 8

    # metal1 lanes, bottom edges in um; the lowest takes the supply cuts
    variable low_lane [expr {$frame::ndiff_bottom + $frame::cut_in_active}]
    variable mid_lane 0.89
    variable a1_lane 0.985
    variable p_lane 2.22
    variable top_lane 2.56

    # contact rows, bottom edges of the cuts in um
    variable sb_ncut 1.21
    variable sb_pcut 2.17
    variable vdd_cut [expr {$frame::pdiff_top - $frame::cut_in_active - $frame::cut}]
    variable x_ncuts {0.55 1.21}
    variable x_pcuts {2.22 2.56 2.90}

    # poly pads in the middle of the gap between the rows
    variable pad_y [expr {($frame::ndiff_top + $frame::pdiff_bottom) / 2.0}]
    variable strip_left 0.11
}

proc mux2::n {value} {
    format %.3f $value
}

# metal1 rectangle
proc mux2::metal {x0 y0 x1 y1} {
    frame::rect metal1 [n $x0] [n $y0] [n $x1] [n $y1]
}

# vertical metal1 of cut width centred on x
proc mux2::riser {x y0 y1} {
    set half [expr {$frame::metal1_width / 2.0}]
    mux2::metal [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

# horizontal metal1 lane of cut height from x0 to x1
proc mux2::lane {x0 x1 y} {
    mux2::metal $x0 $y $x1 [expr {$y + $frame::metal1_width}]
}

# diffusion contact, cut bottom edge at y
proc mux2::cut {type x y} {
    frame::contact $type [n $x] [n [expr {$y + $frame::cut / 2.0}]]
}

# gate column; rows is n, p or np
proc mux2::gate {x rows {bottom ""} {top ""}} {
    set half [expr {$frame::gate_length / 2.0}]
    if {$bottom eq ""} {set bottom [expr {$frame::ndiff_bottom - $frame::poly_endcap}]}
    if {$top eq ""} {set top [expr {$frame::pdiff_top + $frame::poly_endcap}]}
    if {$rows eq "n"} {set top $mux2::pad_y}
    if {$rows eq "p"} {set bottom $mux2::pad_y}
    frame::rect poly [n [expr {$x - $half}]] [n $bottom] [n [expr {$x + $half}]] [n $top]
}

# poly pad from x0 to x1 across the pad row, with a contact at x
proc mux2::pad {x x0 x1} {
    set half [expr {$frame::cut / 2.0 + $frame::cut_in_poly}]
    frame::rect poly [n $x0] [n [expr {$mux2::pad_y - $half}]] [n $x1] [n [expr {$mux2::pad_y + $half}]]
    frame::contact pc [n $x] [n $mux2::pad_y]
}

# supply contacts of a column: VSS strap with side end caps, VDD strap
proc mux2::supply {x {narrow 0}} {
    variable low_lane
    variable vdd_cut
    set half [expr {$frame::cut / 2.0}]
    set cap [expr {$narrow ? 0 : $frame::metal1_endcap}]
    set top_cap [expr {$narrow ? $frame::metal1_endcap : 0}]

    mux2::cut ndc $x $low_lane
    mux2::metal [expr {$x - $half - $cap}] 0 [expr {$x + $half + $cap}] \
        [expr {$low_lane + $frame::cut + $top_cap}]
    mux2::cut pdc $x $vdd_cut
    mux2::riser $x [expr {$vdd_cut - $frame::metal1_endcap}] $frame::height
}

# the whole cell; fingers is the number of output inverter fingers
proc mux2::draw {name sites fingers} {
    foreach var [info vars ::mux2::*] {
        variable [namespace tail $var]
    }
    set cut $frame::cut
    set endcap $frame::metal1_endcap
    set half_gate [expr {$frame::gate_length / 2.0}]
    set pad_half [expr {$cut / 2.0 + $frame::cut_in_poly}]
    set pitch [expr {2 * ($cut / 2.0 + $frame::cut_to_gate + $half_gate)}]

    frame::begin $name $sites

    # second output finger and its supply, one contacted pitch each
    set last_drain $out_drain
    if {$fingers == 2} {
        set output2 [expr {$out_drain + $pitch / 2.0}]
        set supply2 [expr {$output2 + $pitch / 2.0}]
        set last_drain $supply2
    }
    set strip_right [expr {$last_drain + $cut / 2.0 + $frame::cut_in_active}]
    if {$strip_right > $frame::width - $frame::active_space / 2.0 + 1e-9} {
        error "mux2: $name does not fit in $sites sites"
    }

    # diffusion strips
    frame::rect ndiff $strip_left $frame::ndiff_bottom [n $strip_right] $frame::ndiff_top
    frame::rect pdiff $strip_left $frame::pdiff_bottom [n $strip_right] $frame::pdiff_top

    # gates
    foreach x [list $select_inverter $select $a0 $select_bar $output] {
        mux2::gate $x np
    }
    mux2::gate $a1_low n
    mux2::gate $a1_high p
    if {$fingers == 2} {mux2::gate $output2 np}

    # poly pads: S bar across both select columns, then one pad each
    set s_x [frame::vtrack $s_track]
    set a0_x [frame::vtrack $a0_track]
    set a1_x [frame::vtrack $a1_track]
    mux2::pad $s_x [expr {$select_inverter - $half_gate}] [expr {$select + $half_gate}]
    mux2::pad $a1_low_contact [expr {$a1_low - $half_gate}] [expr {$a1_low_contact + $pad_half}]
    mux2::pad $a0_x [expr {$a0 - $half_gate}] [expr {$a0_x + $pad_half}]
    mux2::pad $a1_x [expr {$a1_x - $pad_half}] [expr {$a1_x + $pad_half}]
    mux2::pad $select_bar_contact [expr {$select_bar - $half_gate}] [expr {$select_bar_contact + $pad_half}]
    mux2::pad $output_contact [expr {$output_contact - $pad_half}] [expr {$output + $half_gate}]
    if {$fingers == 2} {
        frame::rect poly [n [expr {$output - $half_gate}]] [n [expr {$pad_y - $pad_half}]] \
            [n [expr {$output2 + $half_gate}]] [n [expr {$pad_y + $pad_half}]]
    }

    # supplies
    mux2::supply $inverter_supply
    mux2::supply $output_supply
    if {$fingers == 2} {mux2::supply $supply2 1}

    # sb: drain strap, under the inverter's VDD contact, over the PMOS row
    set half [expr {$cut / 2.0}]
    set width1 $frame::metal1_width
    mux2::cut ndc $sb_drain $sb_ncut
    mux2::cut pdc $sb_drain $sb_pcut
    mux2::riser $sb_drain [expr {$sb_ncut - $endcap}] [expr {$p_lane + $width1}]
    mux2::lane [expr {$sb_drain - $half}] [expr {$sb_riser + $half}] $p_lane
    mux2::riser $sb_riser $p_lane [expr {$top_lane + $width1}]
    mux2::lane [expr {$sb_riser - $half}] [expr {$select_bar_contact + $half}] $top_lane
    mux2::riser $select_bar_contact [expr {$pad_y - $half - $endcap}] [expr {$top_lane + $width1}]

    # n6: round the left A1 pad, under the A1 lane to the output gate
    mux2::cut ndc $n6_low $low_lane
    mux2::cut pdc $n6_high $p_lane
    mux2::riser $n6_riser $low_lane [expr {$p_lane + $width1}]
    mux2::lane [expr {$n6_riser - $half}] [expr {$n6_high + $half + $endcap}] $p_lane
    mux2::lane [expr {$n6_riser - $half}] [expr {$n6_bend + $half}] $low_lane
    mux2::riser $n6_bend $low_lane [expr {$mid_lane + $width1}]
    mux2::lane [expr {$n6_bend - $half}] [expr {$output_contact + $half}] $mid_lane
    mux2::riser $output_contact $mid_lane [expr {$pad_y + $half + $endcap}]

    # A1: left pad down to its NMOS lane, across to the pin and the right pad
    # The lane stands as high as the A0 pin allows, to keep it off n6 below.
    mux2::riser $a1_low_contact $a1_lane [expr {$pad_y + $half + $endcap}]
    mux2::lane [expr {$a1_low_contact - $half}] [expr {$a1_x + $frame::via1 / 2.0 + $frame::via1_enclosure}] $a1_lane
    mux2::riser $a1_x $a1_lane [expr {$pad_y + $half + $endcap}]

    # output drain strap
    foreach y $x_ncuts {mux2::cut ndc $out_drain $y}
    foreach y $x_pcuts {mux2::cut pdc $out_drain $y}
    mux2::riser $out_drain [expr {[lindex $x_ncuts 0] - $endcap}] \
        [expr {[lindex $x_pcuts end] + $cut + $endcap}]

    # pins
    frame::pin S input [list [list $s_x [frame::htrack 3]] [list $s_x [frame::htrack 4]]]
    frame::pin A0 input [list [list $a0_x [frame::htrack 3]] [list $a0_x [frame::htrack 4]]]
    frame::pin A1 input [list [list $a1_x [frame::htrack 2]] [list $a1_x [frame::htrack 3]]]
    set x_x [frame::vtrack $x_track]
    frame::pin X output [list [list $x_x [frame::htrack 3]] [list $x_x [frame::htrack 4]] \
                             [list $x_x [frame::htrack 5]]]
    mux2::metal [expr {$out_drain - $half}] [frame::htrack 3] $x_x [frame::htrack 5]

    frame::finish {X A0 A1 S VDD VSS}
}
