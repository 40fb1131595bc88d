# Kit comparison bench

source benches/kitcmp/kitcmp.tcl

set cases tests/cases/kitcmp
set folder [file join [tcltest::temporaryDirectory] kitcmp]
file delete -force $folder
file mkdir $folder

# run the figures script on one log; returns exit code and output, the log named FILE
proc figures_of {path} {
    set code [catch {exec tclsh benches/kitcmp/kitcmp.tcl $path 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    list $code [string map [list $path FILE] $output]
}

# write the good log with some values replaced; returns its path
proc edited_log {name changes} {
    global cases folder
    set channel [open $cases/good.out]
    set text [read $channel]
    close $channel
    foreach {measure value} $changes {
        if {[regsub -line "^($measure\\s*=\\s*)\\S+" $text "\\1$value" text] != 1} {
            error "good.out has no line for $measure"
        }
    }
    set path [file join $folder $name.out]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# read one printed figure
proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        error "no figure $name in: $output"
    }
    return $value
}

# Figures of a whole log
test kitcmp-1 {good log gives every figure} -body {
    lassign [figures_of $cases/good.out] code output
    puts "good log: [regexp -all -line {^\w+ = } $output] figures"
    list $code [regexp -all -inline -line {^\w+ = \S+$} $output]
} -result {0 {{jms_mux2_1_delay_ps = 170.146} {sg13g2_mux2_1_delay_ps = 188.555} {mux2_1_delay_ratio = 0.90237} {jms_mux2_1_energy_fj = 10.7084} {sg13g2_mux2_1_energy_fj = 9.779} {mux2_1_energy_ratio = 1.09504} {jms_mux2_2_delay_ps = 189.502} {sg13g2_mux2_2_delay_ps = 209.885} {mux2_2_delay_ratio = 0.902886} {jms_mux2_2_energy_fj = 13.8106} {sg13g2_mux2_2_energy_fj = 12.8834} {mux2_2_energy_ratio = 1.07197}}}

test kitcmp-2 {slowest edge listed first} -body {
    lassign [figures_of [edited_log first_slowest {delay_rise_jms1_1 2.5e-10}]] code output
    list $code [figure $output jms_mux2_1_delay_ps] [regexp {jms_mux2_1 is slowest at A0 rise with A1 low, S low,} $output]
} -result {0 250 1}

test kitcmp-3 {slowest edge listed last} -body {
    lassign [figures_of [edited_log last_slowest {delay_fall_kit1_6 2.5e-10}]] code output
    list $code [figure $output sg13g2_mux2_1_delay_ps] [regexp {sg13g2_mux2_1 at S fall with A0 low, A1 high} $output]
} -result {0 250 1}

# Worst and mean
test kitcmp-4 {worst of two unequal delays in both orders} -body {
    set slow [dict create arc slow delay 2e-10]
    set fast [dict create arc fast delay 1e-10]
    list [dict get [kitcmp::worst [list $slow $fast]] arc] [dict get [kitcmp::worst [list $fast $slow]] arc]
} -result {slow slow}

test kitcmp-5 {mean energy} -body {
    kitcmp::mean_energy [list {energy 1e-15} {energy 2e-15} {energy 3e-15} {energy 6e-15}]
} -result 3e-15

# Settling band of 2% of the supply
test kitcmp-6 {X 1.9% under the high rail passes} -body {
    lindex [figures_of [edited_log high_inside {end_rise_jms1_1 1.1772}]] 0
} -result 0

test kitcmp-7 {X 2.1% under the high rail fails} -body {
    figures_of [edited_log high_outside {end_rise_jms1_1 1.1748}]
} -result {1 {kitcmp: reading FILE
kitcmp: FILE: jms_mux2_1, A0 rise with A1 low, S low: X at 1.175 V is not within 2.0% of a rail}}

test kitcmp-8 {X 1.9% over the low rail passes} -body {
    lindex [figures_of [edited_log low_inside {end_fall_kit2_3 0.0228}]] 0
} -result 0

test kitcmp-9 {X 2.1% over the low rail fails} -body {
    figures_of [edited_log low_outside {end_fall_kit2_3 0.0252}]
} -result {1 {kitcmp: reading FILE
kitcmp: FILE: sg13g2_mux2_2, A1 fall with A0 low, S high: X at 0.0252 V is not within 2.0% of a rail}}

test kitcmp-10 {X that stays low fails} -body {
    figures_of [edited_log no_switch {end_rise_kit1_2 1.5e-08}]
} -result {1 {kitcmp: reading FILE
kitcmp: FILE: sg13g2_mux2_1, A0 rise with A1 high, S low: X does not rise}}

test kitcmp-11 {S rise that raises X fails where X must fall} -body {
    figures_of [edited_log inverted {start_jms2_5 0 end_rise_jms2_5 1.2 end_fall_jms2_5 0}]
} -result {1 {kitcmp: reading FILE
kitcmp: FILE: jms_mux2_2, S rise with A0 high, A1 low: X does not fall}}

# Delay above zero
test kitcmp-12 {delay just above zero passes} -body {
    lindex [figures_of [edited_log delay_positive {delay_rise_jms1_2 1e-13}]] 0
} -result 0

test kitcmp-13 {delay just below zero fails} -body {
    figures_of [edited_log delay_negative {delay_rise_jms1_2 -1e-13}]
} -result {1 {kitcmp: reading FILE
kitcmp: FILE: jms_mux2_1, A0 rise with A1 high, S low: delay -1e-13 s is not positive}}

# Kit energy above zero
# Each window of the kit cell is given the load charge alone, and then 1 aC more.
proc kit_supply {extra} {
    global cases
    set values [kitcmp::read_log $cases/good.out]
    set changes {}
    foreach arc {1 2 3 4 5 6} {
        foreach edge {rise fall} {
            set load [dict get $values load_${edge}_kit1_$arc]
            set supply [expr {$load > 0 ? -$load : 0.0}]
            lappend changes supply_${edge}_kit1_$arc [expr {$supply - $extra}]
        }
    }
    return $changes
}

test kitcmp-14 {kit energy just above zero passes} -body {
    lassign [figures_of [edited_log kit_positive [kit_supply 1e-18]]] code output
    list $code [expr {[figure $output sg13g2_mux2_1_energy_fj] > 0}]
} -result {0 1}

test kitcmp-15 {kit energy just below zero fails} -body {
    lassign [figures_of [edited_log kit_negative [kit_supply 0.0]]] code output
    list $code [regexp {^kitcmp: FILE: sg13g2_mux2_1 has a mean energy of -[0-9.e-]+ J$} [lindex [split $output \n] end]]
} -result {1 1}

# Missing and garbled input
test kitcmp-16 {missing log} -body {
    figures_of $cases/absent.out
} -result {1 {kitcmp: reading FILE
kitcmp: FILE: cannot read the ngspice log}}

test kitcmp-17 {log without its end line} -body {
    figures_of $cases/no_marker.out
} -result {1 {kitcmp: reading FILE
kitcmp: FILE: the ngspice log ends without the line 'kitcmp measures complete'}}

test kitcmp-18 {failed measure} -body {
    figures_of $cases/missing_value.out
} -result {1 {kitcmp: reading FILE
kitcmp: FILE: no value for delay_fall_jms1_1}}

test kitcmp-19 {value that is no number} -body {
    figures_of $cases/not_a_number.out
} -result {1 {kitcmp: reading FILE
kitcmp: FILE: value for supply_rise_kit1_3 is not a number: -nan}}

test kitcmp-20 {no log named and no SIGNOFF_DIR} -body {
    set code [catch {exec env -u SIGNOFF_DIR tclsh benches/kitcmp/kitcmp.tcl 2>@1} output]
    list $code [lindex [split $output \n] 0]
} -result {1 {kitcmp: usage: tclsh kitcmp.tcl [ngspice log], or SIGNOFF_DIR set}}

test kitcmp-21 {log read from SIGNOFF_DIR} -body {
    file mkdir $folder/run
    file copy -force $cases/good.out $folder/run/run.log
    set code [catch {exec env SIGNOFF_DIR=$folder/run tclsh benches/kitcmp/kitcmp.tcl 2>@1} output]
    list $code [figure $output mux2_1_delay_ratio]
} -result {0 0.90237}

# Bench at the typical corner
# signoff sim exits 1 while any row of the specification is unmet or unmeasured,
# so the run is judged by the logs it leaves.
puts "running signoff sim signoff/jms.toml kitcmp at typ_1p20V_25C"
set started [clock seconds]
catch {exec signoff sim signoff/jms.toml kitcmp --corner typ_1p20V_25C 2>@1} simulation
set run build/signoff/jms.sim.kitcmp/spec/kitcmp/typ_1p20V_25C

# read a file of the bench's run, refusing one from an earlier run
proc run_file {name} {
    global run started simulation
    set path [file join $run $name]
    if {![file exists $path] || [file mtime $path] < $started} {
        error "signoff sim left no fresh $path:\n$simulation"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# cut one subcircuit out of a netlist
proc subcircuit {text cell} {
    if {![regexp -nocase "\\n(\\.subckt $cell .*?\\n\\.ends\[^\\n\]*)" "\n$text" -> body]} {
        error "no subcircuit $cell"
    }
    return $body
}

test kitcmp-22 {bench simulates the netlists of build/extracted} -body {
    set cells [run_file cells.spice]
    set differ {}
    foreach name {jms_mux2_1 sg13g2_mux2_1 jms_mux2_2 sg13g2_mux2_2} {
        set channel [open build/extracted/$name.spice]
        set extracted [read $channel]
        close $channel
        if {[subcircuit $cells $name] ne [subcircuit $extracted $name]} {
            lappend differ $name
        }
    }
    set differ
} -result {}

# Hand check of the energy
# A second deck simulates jms_mux2_1 alone at typ with no load. Its windows
# start 0.4 ns before the input rises and as it falls, and its supply charge is
# the internal charge Q of each edge. At 10 fF the supply must then give C*V^2
# on each rising edge and V*Q on every edge. Leakage, some 0.2 nA, adds under
# 1 aJ to a window and is left in.
proc second_simulation {} {
    global folder env
    set deck [file join $folder hand]
    file mkdir $deck
    set init [open [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]]
    set text [read $init]
    close $init
    set channel [open [file join $deck .spiceinit] w]
    puts $channel "$text\nset num_threads=1"
    close $channel
    set netlist [file normalize build/extracted/jms_mux2_1.spice]
    if {![file readable $netlist]} {
        error "$netlist is missing; run make first"
    }
    set channel [open [file join $deck hand.sp] w]
    puts $channel "* jms_mux2_1 unloaded, typ
.lib cornerMOSlv.lib mos_tt
.temp 25
.include $netlist
.option reltol=1e-4 chgtol=1e-17
VHI hi 0 1.2
VRAMP ramp 0 PWL(0 0 500p 0 600p 1.2 3.5n 1.2 3.6n 0)
VDD1 vdd1 0 1.2
X1 x1 ramp 0 0 vdd1 0 jms_mux2_1
VDD2 vdd2 0 1.2
X2 x2 ramp hi 0 vdd2 0 jms_mux2_1
VDD3 vdd3 0 1.2
X3 x3 0 ramp hi vdd3 0 jms_mux2_1
VDD4 vdd4 0 1.2
X4 x4 hi ramp hi vdd4 0 jms_mux2_1
VDD5 vdd5 0 1.2
X5 x5 hi 0 ramp vdd5 0 jms_mux2_1
VDD6 vdd6 0 1.2
X6 x6 0 hi ramp vdd6 0 jms_mux2_1
.control
tran 0.5p 6.5n 0 2p
foreach copy 1 2 3 4 5 6
  meas tran charge_rise_\$copy integ i(vdd\$copy) from=0.1n to=3.5n
  meas tran charge_fall_\$copy integ i(vdd\$copy) from=3.5n to=6.5n
end
quit
.endc
.end"
    close $channel
    set output [exec env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 sh -c "cd '$deck' && ngspice -b hand.sp 2>&1"]
    set charges {}
    foreach copy {1 2 3 4 5 6} {
        foreach edge {rise fall} {
            if {![regexp -line "^charge_${edge}_$copy\\s*=\\s*(\\S+)" $output -> value]
                    || ![string is double -strict $value]} {
                error "[file join $deck hand.sp]: no charge_${edge}_$copy in:\n$output"
            }
            # X falls as S rises in copy 5, and follows its input elsewhere
            set output_edge [expr {($edge eq "rise") == ($copy != 5) ? "rise" : "fall"}]
            dict lappend charges $output_edge [expr {-$value}]
        }
    }
    return $charges
}

set vdd 1.2
set load 10e-15
set hand [second_simulation]

# average a list
proc mean {values} {
    expr {[tcl::mathop::+ {*}$values] / [llength $values]}
}

test kitcmp-23 {jms_mux2_1 energy figure against C*V^2 and the unloaded charge} -body {
    set bench [expr {[figure [run_file post.log] jms_mux2_1_energy_fj] * 1e-15}]
    set internal [expr {$vdd * [mean [concat [dict get $hand rise] [dict get $hand fall]]]}]
    set load_energy [expr {$load * $vdd * $vdd / 2}]
    puts [format "supply energy per output edge at 10 fF: hand %.3f + %.3f = %.3f fJ, bench %.3f + %.3f = %.3f fJ" \
        [expr {$load_energy * 1e15}] [expr {$internal * 1e15}] [expr {($load_energy + $internal) * 1e15}] \
        [expr {$load_energy * 1e15}] [expr {$bench * 1e15}] [expr {($load_energy + $bench) * 1e15}]]
    expr {abs($bench - $internal) <= 0.1 * $internal}
} -result 1

test kitcmp-24 {jms_mux2_1 energy of rising and of falling X apart} -body {
    set path [file join $run run.log]
    run_file run.log
    set edges [kitcmp::edges [kitcmp::read_log $path] jms1 jms_mux2_1 $path]
    set result {}
    foreach output {rise fall} {
        set bench [mean [lmap edge $edges {
            if {[dict get $edge output] ne $output} continue
            dict get $edge energy
        }]]
        set internal [expr {$vdd * [mean [dict get $hand $output]]}]
        puts [format "X %s: bench %.3f fJ, unloaded second simulation %.3f fJ" $output [expr {$bench * 1e15}] [expr {$internal * 1e15}]]
        lappend result [expr {abs($bench - $internal) <= 0.1 * $internal}]
    }
    set result
} -result {1 1}

file delete -force $folder
