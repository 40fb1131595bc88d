# CDL schematic check

# stop the build at the first line that can't be accounted for
proc fail {path line message} {
    if {$line > 0} {
        puts stderr "error: $path:$line: $message"
    } else {
        puts stderr "error: $path: $message"
    }
    exit 1
}

proc number_ok {value} {
    regexp {^[0-9]*\.?[0-9]+(e[-+]?[0-9]+)?(u|n|p|f|m|k)?$} $value
}

lassign $argv cell path
if {$cell eq "" || $path eq ""} {
    puts stderr "usage: check_cdl.tcl CELL FILE"
    exit 2
}
if {![file readable $path]} {
    fail $path 0 "schematic not found or unreadable"
}
set channel [open $path]
set lines [split [read $channel] "\n"]
close $channel

# join continuation lines
set records {}
set number 0
foreach text $lines {
    incr number
    set text [string trim $text]
    if {[string match "+*" $text]} {
        if {[llength $records] == 0} {fail $path $number "continuation with no line before it"}
        lset records end 1 "[lindex $records end 1] [string range $text 1 end]"
        continue
    }
    lappend records [list $number $text]
}

set models {sg13_lv_nmos sg13_lv_pmos}
set keys {w l m ng}
set inside 0
set found 0
set devices 0
foreach record $records {
    lassign $record number text
    if {$text eq "" || [string match "\\**" $text]} {continue}
    set words [regexp -all -inline {\S+} $text]
    set head [string toupper [lindex $words 0]]

    # subcircuit frame
    if {$head eq ".SUBCKT"} {
        if {$inside} {fail $path $number "nested .SUBCKT"}
        set name [lindex $words 1]
        set ports [lrange $words 2 end]
        if {$name ne $cell} {fail $path $number "subcircuit $name, expected $cell"}
        foreach rail {VDD VSS} {
            if {$rail ni $ports} {fail $path $number "port $rail missing"}
        }
        set inside 1
        set found 1
        continue
    }
    if {$head eq ".ENDS"} {
        if {!$inside} {fail $path $number ".ENDS with no .SUBCKT"}
        set inside 0
        continue
    }
    if {!$inside} {fail $path $number "line outside the subcircuit: $text"}

    # transistor: name drain gate source bulk model parameters
    if {[string index $head 0] eq "M"} {
        if {[llength $words] < 6} {fail $path $number "transistor with too few fields"}
        set model [lindex $words 5]
        if {$model ni $models} {fail $path $number "unknown device model $model"}
        foreach parameter [lrange $words 6 end] {
            if {![regexp {^([a-z]+)=(.+)$} $parameter -> key value] || $key ni $keys || ![number_ok $value]} {
                fail $path $number "bad parameter $parameter"
            }
        }
        incr devices
        continue
    }

    # instance of another cell
    if {[string index $head 0] eq "X"} {
        if {[llength $words] < 3} {fail $path $number "instance with too few fields"}
        continue
    }
    fail $path $number "unrecognised line: $text"
}
if {$inside} {fail $path 0 "missing .ENDS"}
if {!$found} {fail $path 0 "no subcircuit $cell"}
puts "schematic $cell: $devices transistors"
