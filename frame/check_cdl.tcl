# CDL schematic check

source [file join [file dirname [info script]] frame.tcl]

namespace eval cdl {
    variable models {sg13_lv_nmos sg13_lv_pmos}
    variable parameters {w l m ng}
    variable directions {I O B}
    variable rails {VDD VSS}
}

# stop at the first line that can't be accounted for
proc cdl::fail {path line message} {
    if {$line > 0} {
        return -code error -level 2 -errorcode {JMS READ} "$path:$line: $message"
    }
    return -code error -level 2 -errorcode {JMS READ} "$path: $message"
}

proc cdl::number_ok {value} {
    regexp {^[0-9]*\.?[0-9]+(e[-+]?[0-9]+)?(u|n|p|f|m|k)?$} $value
}

# value of a checked number in um
proc cdl::microns {value} {
    regexp {^([0-9.e+-]+?)(u|n|p|f|m|k)?$} $value -> mantissa suffix
    set scale [dict get {"" 1e6 u 1 n 1e-3 p 1e-6 f 1e-9 m 1e3 k 1e9} $suffix]
    expr {$mantissa * $scale}
}

# net as written on the device line
proc cdl::spelling {device net} {
    set terminals [dict get $device terminals]
    lindex $terminals [lsearch [string tolower $terminals] $net]
}

# read one subcircuit; CELL empty takes the subcircuit of the file
proc cdl::read {path {cell ""}} {
    variable models
    variable parameters
    variable directions
    variable rails

    if {![file isfile $path] || [catch {open $path} channel]} {
        fail $path 0 "schematic not found or unreadable"
    }
    set text [::read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        fail $path 0 "file is empty"
    }

    # join continuation lines
    set records {}
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set line [string trim $line]
        if {[string match "+*" $line]} {
            if {[llength $records] == 0} {fail $path $number "continuation with no line before it"}
            set previous [lindex $records end 1]
            # A continuation of a comment or a blank line would hide its text, so it fails.
            if {$previous eq "" || [string match "\\**" $previous]} {
                fail $path $number "continuation of a comment or blank line"
            }
            lset records end 1 "$previous [string range $line 1 end]"
            continue
        }
        lappend records [list $number $line]
    }

    set inside 0
    set name ""
    set ports {}
    set pininfo_line 0
    set pininfo {}
    set devices {}
    set names [dict create]
    foreach record $records {
        lassign $record number line
        if {$line eq ""} {continue}
        set words [regexp -all -inline {\S+} $line]
        set head [string toupper [lindex $words 0]]

        # pin directions
        if {$head eq "*.PININFO"} {
            if {!$inside} {fail $path $number "*.PININFO outside the subcircuit"}
            if {$pininfo_line > 0} {fail $path $number "second *.PININFO line, first on line $pininfo_line"}
            set pininfo_line $number
            foreach entry [lrange $words 1 end] {
                if {![regexp {^([^:]+):([^:]*)$} $entry -> pin direction]} {
                    fail $path $number "bad *.PININFO entry $entry"
                }
                if {[dict exists $pininfo $pin]} {fail $path $number "pin $pin given twice in *.PININFO"}
                if {$direction ni $directions} {
                    fail $path $number "pin $pin has direction $direction, expected I, O or B"
                }
                dict set pininfo $pin $direction
            }
            continue
        }
        if {[string index $head 0] eq "*"} {continue}

        # subcircuit frame
        if {$head eq ".SUBCKT"} {
            if {$inside} {fail $path $number "nested .SUBCKT"}
            if {$name ne ""} {fail $path $number "second subcircuit in the file"}
            set name [lindex $words 1]
            set subckt_line $number
            if {$cell ne "" && $name ne $cell} {fail $path $number "subcircuit $name, expected $cell"}
            set ports [lrange $words 2 end]
            set seen {}
            foreach port $ports {
                if {[string tolower $port] in $seen} {fail $path $number "port $port given twice"}
                lappend seen [string tolower $port]
            }
            foreach rail $rails {
                if {$rail ni $ports} {fail $path $number "port $rail missing"}
            }
            set inside 1
            continue
        }
        if {$head eq ".ENDS"} {
            if {!$inside} {fail $path $number ".ENDS with no .SUBCKT"}
            set inside 0
            continue
        }
        if {!$inside} {fail $path $number "line outside the subcircuit: $line"}

        # device names, which SPICE compares without case
        set kind [string index $head 0]
        if {$kind in {M X}} {
            if {[dict exists $names $head]} {
                fail $path $number "device [lindex $words 0] already used on line [dict get $names $head]"
            }
            dict set names $head $number
        }

        # transistor: name drain gate source bulk model parameters
        if {$kind eq "M"} {
            if {[llength $words] < 6} {fail $path $number "transistor with too few fields"}
            set model [lindex $words 5]
            if {$model ni $models} {fail $path $number "unknown device model $model"}
            set values [dict create]
            foreach parameter [lrange $words 6 end] {
                if {![regexp {^([a-z]+)=(.+)$} $parameter -> key value] || $key ni $parameters || ![number_ok $value]} {
                    fail $path $number "bad parameter $parameter"
                }
                if {[dict exists $values $key]} {fail $path $number "parameter $key given twice"}
                dict set values $key $value
            }
            foreach key $parameters {
                if {![dict exists $values $key]} {fail $path $number "transistor [lindex $words 0] has no $key"}
            }
            set device [lindex $words 0]
            foreach key {m ng} {
                if {![regexp {^[1-9][0-9]*$} [dict get $values $key]]} {
                    fail $path $number "$key of $device is [dict get $values $key], a whole number from 1 needed"
                }
            }

            # finger inside the frame's diffusion band, no shorter than its gate
            if {$model eq "sg13_lv_nmos"} {
                set type NMOS
                set band [expr {$frame::ndiff_top - $frame::ndiff_bottom}]
                set rail VSS
                set other VDD
            } else {
                set type PMOS
                set band [expr {$frame::pdiff_top - $frame::pdiff_bottom}]
                set rail VDD
                set other VSS
            }
            set finger [expr {[microns [dict get $values w]] / [dict get $values ng]}]
            if {$finger > $band + 1e-9} {
                fail $path $number "finger width [format %.4g $finger] um of $device is wider than the $type diffusion band of [format %.4g $band] um"
            }
            set length [microns [dict get $values l]]
            if {$length < $frame::gate_length - 1e-9} {
                fail $path $number "gate length [format %.4g $length] um of $device is shorter than the frame's [format %.4g $frame::gate_length] um"
            }

            # rails
            set bulk [lindex $words 4]
            if {[string toupper $bulk] ne $rail} {
                fail $path $number "bulk of $device is $bulk, expected $rail"
            }
            foreach net [list [lindex $words 1] [lindex $words 3]] {
                if {[string toupper $net] eq $other} {
                    fail $path $number "$type $device has its drain or source on $other"
                }
            }
            lappend devices [dict create name [lindex $words 0] line $number model $model \
                terminals [lrange $words 1 4] parameters $values]
            continue
        }

        # instance of another cell: name nets subcircuit parameters
        if {$kind eq "X"} {
            set fields [lsearch -all -inline -not $words *=*]
            if {[llength $fields] < 3} {fail $path $number "instance with too few fields"}
            lappend devices [dict create name [lindex $words 0] line $number model [lindex $fields end] \
                terminals [lrange $fields 1 end-1] parameters {}]
            continue
        }
        fail $path $number "unrecognised line: $line"
    }
    if {$inside} {fail $path 0 "missing .ENDS"}
    if {$name eq ""} {fail $path 0 [string trim "no subcircuit $cell"]}

    # ports against *.PININFO
    if {$pininfo_line == 0} {fail $path $subckt_line "no *.PININFO line for $name"}
    foreach port $ports {
        if {![dict exists $pininfo $port]} {fail $path $pininfo_line "port $port missing from *.PININFO"}
    }
    foreach pin [dict keys $pininfo] {
        if {$pin ni $ports} {fail $path $pininfo_line "*.PININFO pin $pin is no port of $name"}
    }

    nets $path $ports $pininfo $devices $subckt_line $pininfo_line
    dict create cell $name ports $ports directions $pininfo devices $devices \
        line $subckt_line pininfo_line $pininfo_line
}

# net rules that catch a renamed, swapped or lost connection
proc cdl::nets {path ports pininfo devices subckt_line pininfo_line} {
    variable rails

    # count device terminals on each net
    set uses [dict create]
    foreach device $devices {
        foreach net [dict get $device terminals] {
            dict lappend uses [string tolower $net] $device
        }
    }
    foreach port $ports {
        if {$port in $rails} {continue}
        if {![dict exists $uses [string tolower $port]]} {
            fail $path $subckt_line "port $port is connected to no device"
        }
    }
    set lowered [lmap port $ports {string tolower $port}]

    dict for {net users} $uses {
        if {$net ni $lowered && [llength $users] == 1} {
            set device [lindex $users 0]
            fail $path [dict get $device line] "net [cdl::spelling $device $net] is used by one device terminal only ([dict get $device name])"
        }
    }

    # static CMOS: a net that drives a gate or the output is pulled both ways
    set channels [dict create]
    set gates [dict create]
    set joined [dict create]
    foreach device $devices {
        if {![string match -nocase M* [dict get $device name]]} {
            foreach net [dict get $device terminals] {dict set channels [string tolower $net] X 1}
            continue
        }
        lassign [string tolower [dict get $device terminals]] drain gate source
        set type [expr {[dict get $device model] eq "sg13_lv_nmos" ? "NMOS" : "PMOS"}]
        if {$drain eq $source} {
            fail $path [dict get $device line] "drain and source of [dict get $device name] are both [cdl::spelling $device $drain]"
        }
        dict set channels $drain $type 1
        dict set channels $source $type 1
        dict lappend joined $drain $device
        dict lappend joined $source $device
        if {![dict exists $gates $gate]} {dict set gates $gate $device}
    }
    set outputs [lmap port $ports {
        if {[dict get $pininfo $port] ne "O"} {continue}
        string tolower $port
    }]
    foreach net [lsort -unique [concat [dict keys $gates] $outputs]] {
        if {$net in [string tolower $rails] || [dict exists $channels $net X]} {continue}
        if {$net in $lowered && $net ni $outputs} {continue}
        foreach type {PMOS NMOS} {
            if {![dict exists $channels $net $type]} {
                if {[dict exists $gates $net]} {
                    set device [dict get $gates $net]
                    fail $path [dict get $device line] "net [cdl::spelling $device $net] drives a gate of [dict get $device name] but reaches no $type drain or source"
                }
                fail $path $pininfo_line "output [lindex $ports [lsearch $lowered $net]] reaches no $type drain or source"
            }
        }
    }

    # a net between NMOS and PMOS channels is a stage output, so it drives a
    # gate or leaves the cell
    dict for {net users} $joined {
        if {$net in [string tolower $rails] || $net in $lowered || [dict exists $gates $net]} {continue}
        if {[dict exists $channels $net NMOS] && [dict exists $channels $net PMOS]} {
            set device [lindex $users end]
            fail $path [dict get $device line] "net [cdl::spelling $device $net] joins NMOS and PMOS channels but drives no gate and is no port"
        }
    }

}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv cell path
    if {$cell eq "" || $path eq ""} {
        puts stderr "usage: check_cdl.tcl CELL FILE"
        exit 2
    }
    if {[catch {cdl::read $path $cell} schematic options]} {
        if {[dict get $options -errorcode] ne {JMS READ}} {
            set schematic "$path: check_cdl stopped: $schematic"
        }
        puts stderr "error: $schematic"
        exit 1
    }
    set transistors 0
    foreach device [dict get $schematic devices] {
        if {[string match -nocase M* [dict get $device name]]} {incr transistors}
    }
    puts "schematic $cell: $transistors transistors"
}
