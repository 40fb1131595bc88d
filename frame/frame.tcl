# Slice frame

namespace eval frame {
    # site and row
    variable site_width 0.48
    variable height 3.78
    variable rail_width 0.44
    variable nwell_bottom 1.75
    variable nwell_top 4.17
    variable nwell_overhang 0.24
    variable tie_half 0.15

    # device diffusion limits
    variable ndiff_bottom 0.48
    variable ndiff_top 1.44
    variable pdiff_bottom 2.06
    variable pdiff_top 3.30

    # implant bands, drawn as the kit draws them so that neighbours merge
    variable psd_low_bottom -0.18
    variable psd_low_top 0.18
    variable psd_high_bottom 1.76
    variable psd_high_top 3.60
    variable psd_overhang 0.07

    # routing grid
    variable htrack_pitch 0.42
    variable htrack_first 0.21
    variable vtrack_pitch 0.48
    variable vtrack_first 0.24
    variable pin_bottom 1.05
    variable pin_top 2.73

    # kit rules used by the generators
    variable cut 0.16
    variable cut_to_gate 0.11
    variable cut_in_active 0.07
    variable cut_in_poly 0.07
    variable cut_to_active_on_poly 0.14
    variable gate_length 0.13
    variable poly_space 0.18
    variable poly_endcap 0.18
    variable poly_to_active 0.07
    variable active_space 0.21
    variable metal1_width 0.16
    variable metal1_space 0.18
    # beside a line over 0.3 um wide, such as a rail, for a run over 1 um
    variable metal1_wide_space 0.22
    variable metal1_endcap 0.05
    variable via1 0.19
    variable via1_enclosure 0.01
    variable via1_endcap 0.05

    # Magic's internal units per um, read from the loaded technology
    variable internal_per_um 0

    variable cell ""
    variable width 0
}

# paint one rectangle, coordinates in um
proc frame::rect {layer x0 y0 x1 y1} {
    # Magic reports a bad box value and paints the old box, so check first
    foreach value [list $x0 $y0 $x1 $y1] {
        if {![string is double -strict $value]} {
            error "frame: $layer rectangle has a coordinate that is no number: $value"
        }
    }
    if {$x1 <= $x0 || $y1 <= $y0} {
        error "frame: $layer rectangle $x0 $y0 $x1 $y1 is empty"
    }
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# open a new cell of a whole number of sites
proc frame::begin {name sites} {
    variable cell $name
    variable width [expr {$sites * $frame::site_width}]
    variable height

    if {[cellname list exists $name] ne "0"} {
        error "frame: cell $name is already loaded"
    }
    load $name
    frame::read_grid
    units internal
    box values 0 0 [frame::internal $width] [frame::internal $height]
    property FIXED_BBOX [box values]
    units microns

    frame::rails
    frame::nwell
    frame::implant
    property LEFsite CoreSite
    property LEFsymmetry "X Y"
    property LEFclass CORE
}

# draw both rails as abutting ports
proc frame::rails {} {
    variable width
    variable height
    variable rail_width
    set half [expr {$rail_width / 2.0}]

    frame::rect metal1 0 -$half $width $half
    frame::label VSS 0 -$half $width $half inout ground
    port shape abutment

    frame::rect metal1 0 [expr {$height - $half}] $width [expr {$height + $half}]
    frame::label VDD 0 [expr {$height - $half}] $width [expr {$height + $half}] inout power
    port shape abutment
}

# draw the n-well band across the whole cell
proc frame::nwell {} {
    variable width
    variable nwell_overhang
    frame::rect nwell -$nwell_overhang $frame::nwell_bottom \
        [expr {$width + $nwell_overhang}] $frame::nwell_top
}

# pSD bands as mask hints; Magic has no drawn pSD type and ORs these into the
# pSD it grows around p diffusion when it writes GDS
proc frame::implant {} {
    variable width
    variable psd_overhang
    set x0 [frame::internal -$psd_overhang]
    set x1 [frame::internal [expr {$width + $psd_overhang}]]
    set bands {}
    foreach {bottom top} [list $frame::psd_low_bottom $frame::psd_low_top \
                              $frame::psd_high_bottom $frame::psd_high_top] {
        lappend bands $x0 [frame::internal $bottom] $x1 [frame::internal $top]
    }
    # Magic reads the hint in the units in force, so give it internal ones
    units internal
    property MASKHINTS_PSD [join $bands]
    units microns
}

# internal units per um of the loaded technology
proc frame::read_grid {} {
    variable internal_per_um
    units microns
    box values 0um 0um 1um 1um
    units internal
    set internal_per_um [lindex [box values] 2]
    units microns
    if {![string is integer -strict $internal_per_um] || $internal_per_um <= 0} {
        error "frame: Magic gave no internal grid ($internal_per_um units per um)"
    }
}

# um to Magic internal units
proc frame::internal {value} {
    expr {round($value * $frame::internal_per_um)}
}

# label a port on metal1
proc frame::label {name x0 y0 x1 y1 class use} {
    variable port_index
    if {![info exists port_index]} {set port_index 0}
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    magic::label $name c metal1
    port make [incr port_index]
    port class $class
    port use $use
}

# signal pin: metal1 shape that holds the given Via1 access points
proc frame::pin {name direction points} {
    variable via1
    variable via1_enclosure
    variable via1_endcap
    set half_width [expr {$via1 / 2.0 + $via1_enclosure}]
    set half_length [expr {$via1 / 2.0 + $via1_endcap}]

    frame::check_access $name $points
    set x0 1e9; set y0 1e9; set x1 -1e9; set y1 -1e9
    foreach point $points {
        lassign $point x y
        frame::rect metal1 [expr {$x - $half_width}] [expr {$y - $half_length}] \
            [expr {$x + $half_width}] [expr {$y + $half_length}]
        set x0 [expr {min($x0, $x - $half_width)}]
        set y0 [expr {min($y0, $y - $half_length)}]
        set x1 [expr {max($x1, $x + $half_width)}]
        set y1 [expr {max($y1, $y + $half_length)}]
    }
    frame::rect metal1 $x0 $y0 $x1 $y1
    frame::label $name $x0 $y0 $x1 $y1 $direction signal
}

# refuse access points off the track crossings or outside the pin band
proc frame::check_access {name points} {
    variable htrack_pitch
    variable htrack_first
    variable vtrack_pitch
    variable vtrack_first
    if {[llength $points] < 2} {
        error "frame: pin $name needs two Via1 access points"
    }
    foreach point $points {
        lassign $point x y
        set column [expr {($x - $vtrack_first) / $vtrack_pitch}]
        set row [expr {($y - $htrack_first) / $htrack_pitch}]
        if {abs($column - round($column)) > 1e-6 || abs($row - round($row)) > 1e-6} {
            error "frame: pin $name access point $x $y is off the track grid"
        }
        if {$y < $frame::pin_bottom - 1e-6 || $y > $frame::pin_top + 1e-6} {
            error "frame: pin $name access point $x $y is outside the pin band"
        }
    }
}

# x of vertical track n
proc frame::vtrack {n} {
    expr {$frame::vtrack_first + $n * $frame::vtrack_pitch}
}

# y of horizontal track n
proc frame::htrack {n} {
    expr {$frame::htrack_first + $n * $frame::htrack_pitch}
}

# contact cut of the given Magic contact type centred on x y
proc frame::contact {type x y} {
    set half [expr {$frame::cut / 2.0}]
    frame::rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# write layout and abstract under build/, from the project root
proc frame::finish {{order {}}} {
    variable cell
    select top cell

    # number the ports in schematic order
    set index 0
    foreach name $order {
        port $name index [incr index]
    }

    drc check
    drc catchup
    set count [drc list count total]
    puts "frame: $cell has $count Magic DRC tiles"

    foreach folder {gds lef mag} {file mkdir build/$folder}
    gds write build/gds/$cell.gds
    lef write build/lef/$cell.lef -pinonly
    save build/mag/$cell.mag
}
