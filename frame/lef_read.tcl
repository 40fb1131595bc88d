# LEF reader

namespace eval lef {
    # statements every MACRO must carry, as Magic writes them
    variable macro_required {CLASS FOREIGN ORIGIN SIZE SYMMETRY SITE}
    variable pin_required {DIRECTION USE}
    variable site CoreSite

    # layers of the kit's technology LEF
    variable layers {GatPoly Cont Metal1 Via1 Metal2 Via2 Metal3 Via3 Metal4 Via4 Metal5
        TopVia1 TopMetal1 TopVia2 TopMetal2 OVERLAP}
}

# stop at the first line that can't be accounted for
proc lef::fail {path line message} {
    if {$line > 0} {
        return -code error -level 2 -errorcode {JMS READ} "$path:$line: $message"
    }
    return -code error -level 2 -errorcode {JMS READ} "$path: $message"
}

# finite decimal number; Tcl alone would take inf and nan
proc lef::number {value} {
    regexp {^[-+]?([0-9]+(\.[0-9]*)?|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value
}

# true when WORDS match PATTERN word by word, where NUMBER, NAME and QUOTED
# stand for any word of that kind and a|b for either word
proc lef::form {words pattern} {
    if {[llength $words] != [llength $pattern]} {return 0}
    foreach word $words expected $pattern {
        switch -- $expected {
            NUMBER {if {![number $word]} {return 0}}
            NAME {if {![regexp {^[A-Za-z_][A-Za-z0-9_.\[\]<>/$-]*$} $word]} {return 0}}
            QUOTED {if {![regexp {^"[^"]{1,2}"$} $word]} {return 0}}
            default {if {$word ni [split $expected |]} {return 0}}
        }
    }
    return 1
}

# read a LEF library; returns header, macros in file order and the lines
proc lef::read {path} {
    variable macro_required
    variable pin_required
    variable site
    variable layers

    if {![file isfile $path] || [catch {open $path} channel]} {
        fail $path 0 "not found or unreadable"
    }
    set content [::read $channel]
    close $channel
    if {[string trim $content] eq ""} {
        fail $path 0 "file is empty"
    }
    set lines [split $content "\n"]

    set header [dict create]
    set macros [dict create]
    set state library
    set number 0
    foreach line $lines {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "#"} {continue}
        set keyword [lindex $words 0]
        set text [string trim $line]
        if {$state eq "done"} {fail $path $number "line after END LIBRARY: $text"}
        if {$state in {macro pin} && [lindex $words end] eq ";" && [dict exists $statements $keyword]} {
            fail $path $number "second $keyword in $where, first on line [dict get $statements $keyword]"
        }

        switch -- $state {
            library {
                switch -- $keyword {
                    VERSION - NOWIREEXTENSIONATPIN - DIVIDERCHAR - BUSBITCHARS {
                        set forms {
                            VERSION {VERSION NUMBER ;}
                            NOWIREEXTENSIONATPIN {NOWIREEXTENSIONATPIN ON|OFF ;}
                            DIVIDERCHAR {DIVIDERCHAR QUOTED ;}
                            BUSBITCHARS {BUSBITCHARS QUOTED ;}
                        }
                        if {![form $words [dict get $forms $keyword]]} {fail $path $number "bad $keyword line: $text"}
                        if {[dict size $macros] > 0} {fail $path $number "$keyword after a MACRO"}
                        if {[dict exists $header $keyword]} {
                            fail $path $number "second $keyword, first on line [lindex [dict get $header $keyword] 1]"
                        }
                        dict set header $keyword [list [lindex $words 1] $number]
                    }
                    MACRO {
                        if {![form $words {MACRO NAME}]} {fail $path $number "bad MACRO line: $text"}
                        set macro [lindex $words 1]
                        if {[dict exists $macros $macro]} {
                            fail $path $number "MACRO $macro given twice, first on line [dict get $macros $macro line]"
                        }
                        dict set macros $macro [dict create line $number end 0 pins [dict create] obs {}]
                        set statements [dict create]
                        set where "MACRO $macro"
                        set state macro
                    }
                    END {
                        if {$words eq {END LIBRARY}} {
                            set state done
                        } else {
                            fail $path $number "$text outside a MACRO"
                        }
                    }
                    default {
                        fail $path $number "unexpected line outside a MACRO: $text"
                    }
                }
            }

            macro {
                switch -- $keyword {
                    CLASS {
                        if {!([form $words {CLASS CORE|BLOCK|PAD|COVER|RING|ENDCAP ;}]
                              || [form $words {CLASS CORE|BLOCK|PAD|COVER|RING|ENDCAP NAME ;}])} {
                            fail $path $number "bad CLASS line: $text"
                        }
                        dict set macros $macro class [lrange $words 1 end-1]
                    }
                    FOREIGN {
                        if {!([form $words {FOREIGN NAME ;}] || [form $words {FOREIGN NAME NUMBER NUMBER ;}])} {
                            fail $path $number "bad FOREIGN line: $text"
                        }
                        if {[lindex $words 1] ne $macro} {
                            fail $path $number "FOREIGN [lindex $words 1] in MACRO $macro"
                        }
                    }
                    ORIGIN {
                        if {![form $words {ORIGIN NUMBER NUMBER ;}]} {fail $path $number "bad ORIGIN line: $text"}
                        dict set macros $macro origin [lrange $words 1 2]
                    }
                    SIZE {
                        if {![form $words {SIZE NUMBER BY NUMBER ;}]
                            || [lindex $words 1] <= 0 || [lindex $words 3] <= 0} {
                            fail $path $number "bad SIZE line: $text"
                        }
                        dict set macros $macro size [list [lindex $words 1] [lindex $words 3]]
                    }
                    SYMMETRY {
                        set symmetry [lrange $words 1 end-1]
                        if {[lindex $words end] ne ";" || [llength $symmetry] == 0
                            || [llength [lsearch -all -inline -not -regexp $symmetry {^(X|Y|R90)$}]] > 0} {
                            fail $path $number "bad SYMMETRY line: $text"
                        }
                    }
                    SITE {
                        if {![form $words {SITE NAME ;}]} {fail $path $number "bad SITE line: $text"}
                        if {[lindex $words 1] ne $site} {
                            fail $path $number "SITE [lindex $words 1] in MACRO $macro, the library's cells sit on $site"
                        }
                        dict set macros $macro site [lindex $words 1]
                    }
                    PIN {
                        if {![form $words {PIN NAME}]} {fail $path $number "bad PIN line: $text"}
                        set pin [lindex $words 1]
                        if {[dict exists $macros $macro pins $pin]} {
                            fail $path $number "PIN $pin given twice in MACRO $macro, first on line [dict get $macros $macro pins $pin line]"
                        }
                        dict set macros $macro pins $pin [dict create line $number ports {}]
                        set macro_statements $statements
                        set statements [dict create]
                        set where "PIN $pin"
                        set state pin
                        continue
                    }
                    OBS {
                        if {$words ne "OBS"} {fail $path $number "bad OBS line: $text"}
                        if {[dict exists $statements OBS]} {
                            fail $path $number "second OBS in MACRO $macro, first on line [dict get $statements OBS]"
                        }
                        dict set statements OBS $number
                        set shapes {}
                        set block_line $number
                        set where "OBS of MACRO $macro"
                        set state obs
                        continue
                    }
                    END {
                        if {$words ne [list END $macro]} {fail $path $number "$text does not close MACRO $macro"}
                        foreach required $macro_required {
                            if {![dict exists $statements $required]} {fail $path $number "MACRO $macro has no $required"}
                        }
                        dict set macros $macro end $number
                        set state library
                        continue
                    }
                    default {
                        fail $path $number "unexpected line in MACRO $macro: $text"
                    }
                }
                dict set statements $keyword $number
            }

            pin {
                switch -- $keyword {
                    DIRECTION {
                        if {!([form $words {DIRECTION INPUT|OUTPUT|INOUT|FEEDTHRU ;}]
                              || [form $words {DIRECTION OUTPUT TRISTATE ;}])} {
                            fail $path $number "bad DIRECTION line: $text"
                        }
                        dict set macros $macro pins $pin direction [lindex $words 1]
                    }
                    USE {
                        if {![form $words {USE SIGNAL|POWER|GROUND|CLOCK|ANALOG ;}]} {
                            fail $path $number "bad USE line: $text"
                        }
                        dict set macros $macro pins $pin use [lindex $words 1]
                    }
                    SHAPE {
                        if {![form $words {SHAPE ABUTMENT|RING|FEEDTHRU ;}]} {fail $path $number "bad SHAPE line: $text"}
                        dict set macros $macro pins $pin shape [lindex $words 1]
                    }
                    ANTENNAGATEAREA - ANTENNADIFFAREA {
                        if {!([form $words "$keyword NUMBER ;"] || [form $words "$keyword NUMBER LAYER NAME ;"])} {
                            fail $path $number "bad $keyword line: $text"
                        }
                        dict set macros $macro pins $pin [string tolower $keyword] [lindex $words 1]
                    }
                    PORT {
                        if {$words ne "PORT"} {fail $path $number "bad PORT line: $text"}
                        set shapes {}
                        set block_line $number
                        set where "PORT of PIN $pin"
                        set state port
                        continue
                    }
                    END {
                        if {$words ne [list END $pin]} {fail $path $number "$text does not close PIN $pin"}
                        foreach required $pin_required {
                            if {![dict exists $statements $required]} {fail $path $number "PIN $pin has no $required"}
                        }
                        if {[llength [dict get $macros $macro pins $pin ports]] == 0} {
                            fail $path $number "PIN $pin has no PORT"
                        }
                        set statements $macro_statements
                        set where "MACRO $macro"
                        set state macro
                        continue
                    }
                    default {
                        fail $path $number "unexpected line in PIN $pin: $text"
                    }
                }
                dict set statements $keyword $number
            }

            port - obs {
                switch -- $keyword {
                    LAYER {
                        if {![form $words {LAYER NAME ;}]} {fail $path $number "bad LAYER line: $text"}
                        if {[lindex $words 1] ni $layers} {
                            fail $path $number "LAYER [lindex $words 1] is no layer of the kit's technology LEF"
                        }
                        if {[llength $shapes] > 0 && [llength [lindex $shapes end 1]] == 0} {
                            fail $path $number "LAYER [lindex $shapes end 0] with no RECT"
                        }
                        lappend shapes [list [lindex $words 1] {}]
                    }
                    RECT {
                        if {![form $words {RECT NUMBER NUMBER NUMBER NUMBER ;}]} {
                            fail $path $number "bad RECT line: $text"
                        }
                        if {[llength $shapes] == 0} {fail $path $number "RECT before any LAYER"}
                        lassign [lrange $words 1 4] x0 y0 x1 y1
                        if {$x0 >= $x1 || $y0 >= $y1} {
                            fail $path $number "RECT corners out of order, x0 < x1 and y0 < y1 needed: $text"
                        }
                        set rects [lindex $shapes end 1]
                        foreach rect $rects {
                            if {[lrange $rect 0 3] eq [list $x0 $y0 $x1 $y1]} {
                                fail $path $number "RECT given twice in LAYER [lindex $shapes end 0], first on line [lindex $rect 4]"
                            }
                        }
                        lappend rects [list $x0 $y0 $x1 $y1 $number]
                        lset shapes end 1 $rects
                    }
                    END {
                        if {$words ne "END"} {fail $path $number "$text inside the $where"}
                        if {[llength $shapes] == 0} {fail $path $number "$where has no LAYER"}
                        if {[llength [lindex $shapes end 1]] == 0} {
                            fail $path $number "LAYER [lindex $shapes end 0] with no RECT"
                        }
                        if {$state eq "port"} {
                            set ports [dict get $macros $macro pins $pin ports]
                            lappend ports $shapes
                            dict set macros $macro pins $pin ports $ports
                            set where "PIN $pin"
                            set state pin
                        } else {
                            dict set macros $macro obs $shapes
                            set where "MACRO $macro"
                            set state macro
                        }
                    }
                    default {
                        fail $path $number "unexpected line in the $where: $text"
                    }
                }
            }
        }
    }

    # blocks left open at the end of the file
    switch -- $state {
        library {fail $path 0 "no END LIBRARY"}
        macro {fail $path 0 "MACRO $macro not closed by END $macro"}
        pin {fail $path 0 "PIN $pin of MACRO $macro not closed by END $pin"}
        port {fail $path 0 "PORT of PIN $pin (line $block_line) not closed by END"}
        obs {fail $path 0 "OBS of MACRO $macro (line $block_line) not closed by END"}
    }
    dict create header $header macros $macros lines $lines
}
