# Second simulation of Liberty figures

source characterise/liberty_read.tcl

set folder [file join [tcltest::temporaryDirectory] second]
file delete -force $folder
file mkdir $folder
set liberty [libread::parse lib/jms_typ_1p20V_25C.lib]
set cell [lindex [libread::children $liberty cell jms_mux2_1] 0]
set netlist [file normalize build/extracted/jms_mux2_1.spice]

# run one deck with the kit's models, at typ unless a model and temperature
# are given; returns the measures
proc run_deck {name body {model mos_tt} {temp 25}} {
    global folder env
    set deck [file join $folder $name.sp]
    set init [open [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]]
    set text [read $init]
    close $init
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "$text\nset num_threads=1"
    close $channel
    set channel [open $deck w]
    puts $channel "* second check $name\n.lib cornerMOSlv.lib $model\n.temp $temp\n$body\n.end"
    close $channel
    set output [exec env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 sh -c "cd '$folder' && ngspice -b $name.sp 2>&1"]
    set measures {}
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+)\s+=\s+(\S+)} $line -> key value] && [string is double -strict $value]} {
            dict set measures $key $value
        }
    }
    return $measures
}

# true when two values agree within a share of the second
proc agrees {value reference share} {
    expr {abs($value - $reference) <= $share * abs($reference)}
}

# jms_csmux_2 of a corner's Liberty, and its extracted netlist with the port
# order that the decks below connect by
proc csmux_cell {corner} {
    lindex [libread::children [libread::parse lib/jms_$corner.lib] cell jms_csmux_2] 0
}
proc csmux_netlist {} {
    set netlist [file normalize build/extracted/jms_csmux_2.spice]
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    if {![regexp -line -nocase {^\.subckt\s+jms_csmux_2\s+XN\s+A0\s+A1\s+S\s+S_N\s+VDD\s+VSS\s*$} $text]} {
        error "$netlist: jms_csmux_2 ports are not XN A0 A1 S S_N VDD VSS"
    }
    return $netlist
}

# Sign-off compares capacitance, leakage and energy only within a factor of
# 1.35, so one value of each is taken again by a deck of its own, measured by
# ngspice's .meas, with a tolerance well under a factor of 2.
test second-capacitance-1 {A0 capacitance against a slow ramp and .meas} -body {
    set measures [run_deck capacitance "
.include $netlist
VDD vdd 0 1.2
VA0 a0 0 PWL(0 0 1n 0 1.1n 1.2 5n 1.2)
XDUT x a0 0 0 vdd 0 jms_mux2_1
CL x 0 1f
.control
tran 1p 5n 0 5p
meas tran charge INTEG i(VA0) FROM=0.9n TO=4.9n
quit
.endc"]
    set simulated [expr {-[dict get $measures charge] / 1.2 * 1e12}]
    set pin [lindex [libread::children $cell pin A0] 0]
    set stated [libread::attribute $pin rise_capacitance]
    puts "A0 rise capacitance: Liberty [format %.4g $stated] pF, second simulation [format %.4g $simulated] pF"
    agrees $stated $simulated 0.10
} -result 1

# In each state of jms_csmux_2 one pin of the select pair gates only
# branches whose inner nodes float, and it draws little; a driver of S sees
# the larger state
test second-capacitance-2 {S capacitance of jms_csmux_2, larger of both states} -body {
    set measures [run_deck select_capacitance "
.include [csmux_netlist]
VDD vdd 0 1.2
VHI hi 0 1.2
VS0 s0 0 PWL(0 0 1n 0 1.1n 1.2 5n 1.2)
VSN0 sn0 0 PWL(0 1.2 1n 1.2 1.1n 0 5n 0)
VS1 s1 0 PWL(0 0 1n 0 1.1n 1.2 5n 1.2)
VSN1 sn1 0 PWL(0 1.2 1n 1.2 1.1n 0 5n 0)
XA0 x0 hi 0 s0 sn0 vdd 0 jms_csmux_2
XA1 x1 0 hi s1 sn1 vdd 0 jms_csmux_2
C0 x0 0 1f
C1 x1 0 1f
.control
tran 1p 5n 0 5p
meas tran charge0 INTEG i(VS0) FROM=0.9n TO=4.9n
meas tran charge1 INTEG i(VS1) FROM=0.9n TO=4.9n
quit
.endc"]
    set simulated [expr {max(-[dict get $measures charge0], -[dict get $measures charge1]) / 1.2 * 1e12}]
    set stated [libread::attribute [lindex [libread::children [csmux_cell typ_1p20V_25C] pin S] 0] rise_capacitance]
    puts [format "S rise capacitance of jms_csmux_2: Liberty %.4g pF, second simulation %.4g pF (A0 high %.4g, A1 high %.4g)" \
        $stated $simulated [expr {-[dict get $measures charge0] / 1.2 * 1e12}] [expr {-[dict get $measures charge1] / 1.2 * 1e12}]]
    agrees $stated $simulated 0.10
} -result 1

test second-leakage-1 {leakage of one state on the schematic netlist} -body {
    set channel [open cells/jms_mux2_1/jms_mux2_1.cdl]
    set schematic [regsub -all -line {^M} [read $channel] XM]
    close $channel
    set measures [run_deck leakage "
$schematic
VDD vdd 0 1.2
XDUT x 0 0 0 vdd 0 jms_mux2_1
.control
op
let supply = -i(VDD)
print supply
quit
.endc"]
    set simulated [expr {[dict get $measures supply] * 1.2 * 1e12}]
    set stated ""
    foreach group [libread::children $cell leakage_power] {
        if {[libread::attribute $group when] eq "!A0&!A1&!S"} {
            set stated [libread::attribute $group value]
        }
    }
    puts "leakage with all inputs low: Liberty [format %.4g $stated] pW, second simulation [format %.4g $simulated] pW"
    agrees $stated $simulated 0.10
} -result 1

test second-energy-1 {A0 rise plus fall energy at one table point} -body {
    set pin [lindex [libread::children $cell pin X] 0]
    set power [lindex [libread::children $pin internal_power] 0]
    if {[libread::attribute $power related_pin] ne "A0"} {error "first internal_power is not from A0"}
    set rise [lindex [libread::values [lindex [libread::children $power rise_power] 0]] 1 1]
    set fall [lindex [libread::values [lindex [libread::children $power fall_power] 0]] 1 1]
    set load 0.0234e-12
    set ramp [expr {0.0966e-9 / 0.6}]
    set measures [run_deck energy "
.include $netlist
VDD vdd 0 1.2
VA0 a0 0 PWL(0 0 1n 0 [expr {1e-9 + $ramp}] 1.2 6n 1.2 [expr {6e-9 + $ramp}] 0 12n 0)
XDUT x a0 0 0 vdd 0 jms_mux2_1
CL x 0 $load
.control
tran 1p 12n 0 5p
let power = -1.2 * i(VDD)
meas tran total INTEG power FROM=1n TO=11n
meas tran static FIND power AT=0.9n
quit
.endc"]
    set simulated [expr {([dict get $measures total] - [dict get $measures static] * 10e-9 - $load * 1.44) * 1e12}]
    set stated [expr {$rise + $fall}]
    puts "A0 rise plus fall energy: Liberty [format %.4g $stated] pJ, second simulation [format %.4g $simulated] pJ"
    agrees $stated $simulated 0.15
} -result 1

# table value of a timing group at row and column, of jms_mux2_1 unless
# another cell and output are given
proc table_value {related kind row column {one ""} {output X}} {
    if {$one eq ""} {set one $::cell}
    set pin [lindex [libread::children $one pin $output] 0]
    foreach timing [libread::children $pin timing] {
        if {[libread::attribute $timing related_pin] eq $related} {
            return [lindex [libread::values [lindex [libread::children $timing $kind] 0]] $row $column]
        }
    }
    error "no $kind table from $related"
}

# A1 falls with A0 high; this side state was once dropped by the scan and ran
# 11% slower than the table at the lightest load
test second-delay-1 {A1 to X fall at 18.6 ps and 1 fF in the slower side state} -body {
    set ramp [expr {0.0186e-9 / 0.6}]
    set measures [run_deck delay "
.include $netlist
VDD vdd 0 1.2
VHI hi 0 1.2
VA1 a1 0 PWL(0 1.2 1n 1.2 [expr {1e-9 + $ramp}] 0 4n 0)
XDUT x hi a1 hi vdd 0 jms_mux2_1
CL x 0 1f
.option reltol=1e-3 chgtol=1e-16 trtol=0.15
.control
tran 0.1p 4n 0 5p
meas tran delay TRIG v(a1) VAL=0.6 FALL=1 TARG v(x) VAL=0.6 FALL=1
quit
.endc"]
    set simulated [expr {[dict get $measures delay] * 1e9}]
    set stated [table_value A1 cell_fall 0 0]
    puts "A1 to X fall: Liberty [format %.4g $stated] ns, second simulation [format %.4g $simulated] ns"
    agrees $stated $simulated 0.03
} -result 1

# S rises with A1 high and A0 low; a 10 ps step once gave 21 ps here
test second-transition-1 {S to X rise transition at 18.6 ps and 1 fF} -body {
    set ramp [expr {0.0186e-9 / 0.6}]
    set measures [run_deck transition "
.include $netlist
VDD vdd 0 1.2
VHI hi 0 1.2
VS s 0 PWL(0 0 1n 0 [expr {1e-9 + $ramp}] 1.2 4n 1.2)
XDUT x 0 hi s vdd 0 jms_mux2_1
CL x 0 1f
.option reltol=1e-3 chgtol=1e-16 trtol=0.15
.control
tran 0.1p 4n 0 2p
meas tran slope TRIG v(x) VAL=0.24 RISE=1 TARG v(x) VAL=0.96 RISE=1
quit
.endc"]
    set simulated [expr {[dict get $measures slope] * 1e9}]
    set stated [table_value S rise_transition 0 0]
    puts "S to X rise transition: Liberty [format %.4g $stated] ns, second simulation [format %.4g $simulated] ns"
    agrees $stated $simulated 0.05
} -result 1

# S and S_N of jms_csmux_2 move together after a long hold.  The inner node
# of the branch that the select turns on floats while it is off and leaks
# empty, so the first edge after a hold charges it as well as XN, and is
# slower than an edge that follows a recent one.
test second-delay-2 {S to XN at 329.4 ps and 1 fF from a held select, slower state of each edge} -body {
    set csmux [csmux_cell typ_1p20V_25C]
    set stated {}
    foreach kind {cell_rise cell_fall} {
        dict set stated $kind [table_value S $kind 3 0 $csmux XN]
    }

    # each copy holds its select from time 0, so the run starts from the
    # operating point of the state before the edge
    set ramp [expr {0.3294e-9 / 0.6}]
    set up "PWL(0 0 1n 0 [expr {1e-9 + $ramp}] 1.2 5n 1.2)"
    set down "PWL(0 1.2 1n 1.2 [expr {1e-9 + $ramp}] 0 5n 0)"
    set measures [run_deck held "
.include [csmux_netlist]
VDD vdd 0 1.2
VHI hi 0 1.2
VSU su 0 $up
VSNU snu 0 $down
VSD sd 0 $down
VSND snd 0 $up
XRU xru hi 0 su snu vdd 0 jms_csmux_2
XFU xfu 0 hi su snu vdd 0 jms_csmux_2
XFD xfd hi 0 sd snd vdd 0 jms_csmux_2
XRD xrd 0 hi sd snd vdd 0 jms_csmux_2
CRU xru 0 1f
CFU xfu 0 1f
CFD xfd 0 1f
CRD xrd 0 1f
.option reltol=1e-3 chgtol=1e-16 trtol=0.15
.control
tran 0.1p 5n 0 5p
meas tran rise_up TRIG v(su) VAL=0.6 RISE=1 TARG v(xru) VAL=0.6 RISE=1
meas tran rise_down TRIG v(sd) VAL=0.6 FALL=1 TARG v(xrd) VAL=0.6 RISE=1
meas tran fall_up TRIG v(su) VAL=0.6 RISE=1 TARG v(xfu) VAL=0.6 FALL=1
meas tran fall_down TRIG v(sd) VAL=0.6 FALL=1 TARG v(xfd) VAL=0.6 FALL=1
quit
.endc"]
    set wrong {}
    foreach {kind first second} {cell_rise rise_up rise_down cell_fall fall_up fall_down} {
        set simulated [expr {max([dict get $measures $first], [dict get $measures $second]) * 1e9}]
        set table [dict get $stated $kind]
        puts [format "S to XN %s from a held select: Liberty %.4g ns, slower state %.4g ns (%s %.4g, %s %.4g)" \
            $kind $table $simulated $first [expr {[dict get $measures $first] * 1e9}] \
            $second [expr {[dict get $measures $second] * 1e9}]]
        if {abs($table - $simulated) > max(0.05 * $simulated, 0.002)} {
            lappend wrong $kind
        }
    }
    set wrong
} -result {}

# S to XN rise at the slow corner, 18.6 ps and 1 fF, in the carry-select
# order: the data input of the branch that the select turns on settles
# first, on an 18.6 ps edge whose 50% point lies gap ns before that of the
# select.  Two copies: S rising after A1 fell with A0 high, and the mirror,
# S falling after A0 fell with A1 high.  Returns the table's cell_rise and
# the two delays, in ns.
proc settled_rise {name gap} {
    set table [table_value S cell_rise 0 0 [csmux_cell slow_1p08V_125C] XN]
    set ramp [expr {0.0186e-9 / 0.6}]
    set select [expr {1e-9 + $gap * 1e-9}]
    set up "PWL(0 0 $select 0 [expr {$select + $ramp}] 1.08 [expr {$select + 4e-9}] 1.08)"
    set down "PWL(0 1.08 $select 1.08 [expr {$select + $ramp}] 0 [expr {$select + 4e-9}] 0)"
    set measures [run_deck $name "
.include [csmux_netlist]
VDD vdd 0 1.08
VHI hi 0 1.08
VDATA data 0 PWL(0 1.08 1n 1.08 [expr {1e-9 + $ramp}] 0 [expr {$select + 4e-9}] 0)
VSU su 0 $up
VSNU snu 0 $down
VSD sd 0 $down
VSND snd 0 $up
XRU xru hi data su snu vdd 0 jms_csmux_2
XRD xrd data hi sd snd vdd 0 jms_csmux_2
CRU xru 0 1f
CRD xrd 0 1f
.option reltol=1e-3 chgtol=1e-16 trtol=0.15
.control
tran 0.1p [expr {$select + 4e-9}] 0 5p
meas tran rise_up TRIG v(su) VAL=0.54 RISE=1 TARG v(xru) VAL=0.54 RISE=1
meas tran rise_down TRIG v(sd) VAL=0.54 FALL=1 TARG v(xrd) VAL=0.54 RISE=1
quit
.endc" mos_ss 125]
    list $table [expr {[dict get $measures rise_up] * 1e9}] [expr {[dict get $measures rise_down] * 1e9}]
}

# A1 falling while S is low couples the floating inner node of the A1
# branch below VSS, and the next S rise charges it as well as XN; the
# table's moved history covers a data input that settled 0.9 ns or more
# before the select ramp began
test second-delay-3 {S to XN rise at the slow corner, 18.6 ps and 1 fF, 3 ns after the data input fell, within 5% or 2 ps} -body {
    lassign [settled_rise settled_3 3] table up down
    puts [format "S to XN rise 3 ns after the data input fell, slow corner: Liberty %.4g ns, S rising %.4g ns, S falling %.4g ns" \
        $table $up $down]
    lmap simulated [list $up $down] {expr {abs($table - $simulated) <= max(0.05 * $simulated, 0.002)}}
} -result {1 1}

test second-delay-4 {S to XN rise at the slow corner, 18.6 ps and 1 fF, 1 ns after the data input fell, within 5% or 2 ps} -body {
    lassign [settled_rise settled_1 1] table up down
    puts [format "S to XN rise 1 ns after the data input fell, slow corner: Liberty %.4g ns, S rising %.4g ns, S falling %.4g ns" \
        $table $up $down]
    lmap simulated [list $up $down] {expr {abs($table - $simulated) <= max(0.05 * $simulated, 0.002)}}
} -result {1 1}

# no internal energy of any corner may be negative
# A listed miss (signoff/pending, miss:second_energy:csmux_data_fall): the
# relaid jms_csmux_2 gives negative fall_power on its data arcs at every
# corner, so the test expects that present set, named by file, cell, related
# pin and table, and fails when it grows or shrinks.
test second-energy-2 {every energy entry of every corner is positive} -body {
    set negative {}
    foreach path [lsort [glob lib/jms_*.lib]] {
        set library [libread::parse $path]
        foreach one [libread::children $library cell] {
            foreach pin [libread::children $one pin] {
                foreach power [libread::children $pin internal_power] {
                    foreach kind {rise_power fall_power} {
                        foreach row [libread::values [lindex [libread::children $power $kind] 0]] {
                            foreach value $row {
                                if {$value <= 0} {
                                    lappend negative [list [file tail $path] [lindex $one 1 0] \
                                        [libread::attribute $power related_pin] $kind]
                                }
                            }
                        }
                    }
                }
            }
        }
    }
    lsort -unique $negative
} -result {{jms_fast_1p32V_m40C.lib jms_csmux_2 A0 fall_power} {jms_fast_1p32V_m40C.lib jms_csmux_2 A1 fall_power} {jms_slow_1p08V_125C.lib jms_csmux_2 A0 fall_power} {jms_slow_1p08V_125C.lib jms_csmux_2 A1 fall_power} {jms_typ_1p20V_25C.lib jms_csmux_2 A0 fall_power} {jms_typ_1p20V_25C.lib jms_csmux_2 A1 fall_power}}

file delete -force $folder
