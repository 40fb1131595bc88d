# Liberty writer

namespace eval liberty {}

# number in the library's units, six significant digits
proc liberty::number {value} {
    set text [format %.6g $value]
    if {![string is double -strict $text] || [string match *n* $text]} {
        error "liberty: value '$value' is no finite number"
    }
    return $text
}

# quoted, comma separated index
proc liberty::index {values} {
    return "\"[join [lmap value $values {liberty::number $value}] {, }]\""
}

# one table group; rows run over the input transition, columns over the load
proc liberty::table {kind template rows columns values indent} {
    if {[llength $values] != [llength $rows]} {
        error "liberty: $kind table has [llength $values] rows, expected [llength $rows]"
    }
    set pad [string repeat " " $indent]
    set lines [list "$pad$kind ($template) \{" \
        "$pad  index_1 ([liberty::index $rows]);" \
        "$pad  index_2 ([liberty::index $columns]);" \
        "$pad  values ( \\"]
    set count [llength $values]
    set number 0
    foreach row $values {
        incr number
        if {[llength $row] != [llength $columns]} {
            error "liberty: $kind table row $number has [llength $row] values, expected [llength $columns]"
        }
        set text "$pad    [liberty::index $row]"
        append text [expr {$number < $count ? ", \\" : " \\"}]
        lappend lines $text
    }
    lappend lines "$pad  );" "$pad\}"
    return $lines
}

# library header after the kit's own
proc liberty::header {name corner slews} {
    dict with corner {}
    set lines [list \
        "library ($name) \{" \
        "  delay_model : table_lookup;" \
        "  capacitive_load_unit (1,pf);" \
        "  current_unit : \"1uA\";" \
        "  leakage_power_unit : \"1pW\";" \
        "  pulling_resistance_unit : \"1kohm\";" \
        "  time_unit : \"1ns\";" \
        "  voltage_unit : \"1V\";" \
        "  default_cell_leakage_power : 0;" \
        "  default_fanout_load : 1;" \
        "  default_inout_pin_cap : 0.006;" \
        "  default_input_pin_cap : 0.006;" \
        "  default_leakage_power_density : 0;" \
        "  default_max_transition : [liberty::number [lindex $slews end]];" \
        "  default_output_pin_cap : 0;" \
        "  input_threshold_pct_fall : 50;" \
        "  input_threshold_pct_rise : 50;" \
        "  output_threshold_pct_fall : 50;" \
        "  output_threshold_pct_rise : 50;" \
        "  slew_derate_from_library : 1;" \
        "  slew_lower_threshold_pct_fall : 20;" \
        "  slew_lower_threshold_pct_rise : 20;" \
        "  slew_upper_threshold_pct_fall : 80;" \
        "  slew_upper_threshold_pct_rise : 80;" \
        "  nom_process : 1;" \
        "  nom_temperature : [liberty::number $temp];" \
        "  nom_voltage : [liberty::number $vdd];" \
        "  operating_conditions ($name) \{" \
        "    process : 1;" \
        "    temperature : [liberty::number $temp];" \
        "    voltage : [liberty::number $vdd];" \
        "  \}" \
        "  default_operating_conditions : $name;"]
    return $lines
}

# templates of one load index
proc liberty::templates {name slews loads} {
    set lines {}
    foreach {kind variable} {lu_table_template input_net_transition power_lut_template input_transition_time} {
        set template [expr {$kind eq "lu_table_template" ? "delay_$name" : "power_$name"}]
        lappend lines "  $kind ($template) \{" \
            "    variable_1 : $variable;" \
            "    variable_2 : total_output_net_capacitance;" \
            "    index_1 ([liberty::index $slews]);" \
            "    index_2 ([liberty::index $loads]);" \
            "  \}"
    }
    return $lines
}

# one cell; result holds area, leakage, pins, arcs as the characteriser made them
proc liberty::cell {name result slews} {
    dict with result {}
    set lines [list "  cell ($name) \{" "    area : [liberty::number $area];"]
    set total 0.0
    foreach {when power} $leakage {set total [expr {$total + $power}]}
    lappend lines "    cell_leakage_power : [liberty::number [expr {$total / ([llength $leakage] / 2) * 1e12}]];"
    foreach {when power} $leakage {
        lappend lines "    leakage_power () \{" \
            "      value : [liberty::number [expr {$power * 1e12}]];" \
            "      when : \"$when\";" \
            "    \}"
    }

    # output pins with their arcs
    foreach output $outputs {
        lappend lines "    pin ($output) \{" \
            "      direction : output;" \
            "      function : \"[dict get $functions $output]\";" \
            "      max_capacitance : [liberty::number $max_capacitance];" \
            "      min_capacitance : [liberty::number [lindex $loads 0]];"
        foreach arc $arcs {
            if {[dict get $arc output] ne $output} {continue}
            lappend lines "      timing () \{" \
                "        related_pin : \"[dict get $arc pin]\";" \
                "        timing_sense : [dict get $arc sense];" \
                "        timing_type : combinational;"
            foreach {kind key} {cell_rise rise_delay rise_transition rise_transition cell_fall fall_delay fall_transition fall_transition} {
                lappend lines {*}[liberty::table $kind delay_$name $slews $loads [dict get $arc $key] 8]
            }
            lappend lines "      \}"
        }
        foreach arc $arcs {
            if {[dict get $arc output] ne $output} {continue}
            lappend lines "      internal_power () \{" \
                "        related_pin : \"[dict get $arc pin]\";"
            foreach {kind key} {rise_power rise_energy fall_power fall_energy} {
                lappend lines {*}[liberty::table $kind power_$name $slews $loads [dict get $arc $key] 8]
            }
            lappend lines "      \}"
        }
        lappend lines "    \}"
    }

    # input pins
    foreach input $inputs {
        lassign [dict get $capacitance $input] rise fall
        lappend lines "    pin ($input) \{" \
            "      direction : input;" \
            "      capacitance : [liberty::number [expr {0.5 * ($rise + $fall)}]];" \
            "      rise_capacitance : [liberty::number $rise];" \
            "      fall_capacitance : [liberty::number $fall];" \
            "    \}"
    }
    lappend lines "  \}"
    return $lines
}
