# Probe decks for the ngspice reader tests

set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. .. ..]]
foreach part {measure decks run analyse} {
    source [file join $root characterise $part.tcl]
}

namespace eval probe {
    variable netlist [file join $::here probe_inv.spice]
    variable vdd 1.2
}

# one transient deck and one leakage deck of the probe inverter, as the
# characteriser writes them, run in folder; returns the transient job
proc probe::run {folder} {
    variable netlist
    variable vdd
    set ports [decks::ports $netlist probe_inv probe]
    set job [dict create title "probe_inv A to Y, probe" model mos_tt temp 25 vdd $vdd \
        netlist $netlist cell probe_inv ports $ports pin A output Y groups [list {}] \
        slews {60e-12} settles {0.4e-9} loads {0.005} steps {100e-12}]
    lassign [decks::transient $job] deck edges vectors
    dict set job deck $deck
    dict set job edges $edges
    dict set job vectors $vectors
    dict set job folder [file join $folder transient]
    dict set job label "probe transient"

    set leakage [dict create title "probe_inv leakage, probe" model mos_tt temp 25 vdd $vdd \
        netlist $netlist cell probe_inv ports $ports states {{A 0} {A 1}}]
    dict set leakage deck [decks::leakage $leakage]
    dict set leakage folder [file join $folder leakage]
    dict set leakage label "probe leakage"
    run::all [list $job $leakage]
    return $job
}

# write the good cases beside this script
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set folder [file join $root build probe]
    probe::run $folder
    file copy -force [file join $folder transient data_0.txt] [file join $here data_good.txt]
    file copy -force [file join $folder leakage out.txt] [file join $here leakage_good.txt]
    puts "probe: wrote data_good.txt and leakage_good.txt"
}
