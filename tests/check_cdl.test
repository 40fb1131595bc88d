# Schematic check

proc cdl_check {name {cell probe_1}} {
    set path tests/cases/cdl/$name.cdl
    set code [catch {exec tclsh frame/check_cdl.tcl $cell $path 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    list $code [string map [list $path FILE] $output]
}

test cdl-1 {good schematic with a continuation line} -body {
    cdl_check good
} -result {0 {schematic probe_1: 2 transistors}}

test cdl-2 {missing .ENDS} -body {
    cdl_check no_ends
} -result {1 {error: FILE: missing .ENDS}}

test cdl-3 {unknown device model} -body {
    cdl_check unknown_model
} -result {1 {error: FILE:3: unknown device model sg13_hv_nmos}}

test cdl-4 {width that is not a number} -body {
    cdl_check bad_width
} -result {1 {error: FILE:3: bad parameter w=abc}}

test cdl-5 {subcircuit of another name} -body {
    cdl_check wrong_name
} -result {1 {error: FILE:2: subcircuit probe_2, expected probe_1}}

test cdl-6 {ground port missing} -body {
    cdl_check no_vss
} -result {1 {error: FILE:2: port VSS missing}}

test cdl-7 {transistor with too few fields} -body {
    cdl_check short_device
} -result {1 {error: FILE:3: transistor with too few fields}}

test cdl-8 {line that is no CDL} -body {
    cdl_check garbled
} -result {1 {error: FILE:4: unrecognised line: this line was cut from a log}}

test cdl-9 {missing file} -body {
    cdl_check absent
} -result {1 {error: FILE: schematic not found or unreadable}}

test cdl-10 {every cell schematic of the library passes} -body {
    set failures {}
    foreach path [glob cells/*/*.cdl] {
        set cell [file rootname [file tail $path]]
        if {[catch {exec tclsh frame/check_cdl.tcl $cell $path 2>@1} output]} {
            lappend failures $output
        }
    }
    set failures
} -result {}

# garbled copies of jms_mux2_1, one or more for each kind of mutation
test cdl-11 {line deleted: without MP0, sb has no pull-up} -body {
    cdl_check device_deleted jms_mux2_1
} -result {1 {error: FILE:6: net sb drives a gate of MP1 but reaches no PMOS drain or source}}

test cdl-12 {truncated inside the line of MN5} -body {
    cdl_check truncated jms_mux2_1
} -result {1 {error: FILE:16: transistor MN5 has no l}}

test cdl-13 {line doubled: *.PININFO twice} -body {
    cdl_check pininfo_twice jms_mux2_1
} -result {1 {error: FILE:5: second *.PININFO line, first on line 4}}

test cdl-14 {line doubled: two devices named MN3} -body {
    cdl_check device_twice jms_mux2_1
} -result {1 {error: FILE:14: device MN3 already used on line 13}}

test cdl-15 {number replaced: port A1 made Ax} -body {
    cdl_check not_a_number jms_mux2_1
} -result {1 {error: FILE:4: port Ax missing from *.PININFO}}

test cdl-16 {tokens swapped: source and bulk of MP2} -body {
    cdl_check bulk_swapped jms_mux2_1
} -result {1 {error: FILE:8: bulk of MP2 is c, expected VDD}}

test cdl-17 {miss: A0 and A1 swapped in the port list pass, as no input gives the port order} -body {
    cdl_check ports_swapped jms_mux2_1
} -result {0 {schematic jms_mux2_1: 12 transistors}}

test cdl-18 {net renamed: c of MP2 made e} -body {
    cdl_check net_renamed jms_mux2_1
} -result {1 {error: FILE:7: net c is used by one device terminal only (MP1)}}

test cdl-19b {source of MP5 renamed to its drain X} -body {
    cdl_check channel_shorted jms_mux2_1
} -result {1 {error: FILE:15: drain and source of MP5 are both X}}

test cdl-19c {source of MP3 renamed to the NMOS stack net a} -body {
    cdl_check stack_joined jms_mux2_1
} -result {1 {error: FILE:12: net a joins NMOS and PMOS channels but drives no gate and is no port}}

test cdl-19d {miss: the source of MN3 renamed to the input A0 passes} -body {
    cdl_check input_on_source jms_mux2_1
} -result {0 {schematic jms_mux2_1: 12 transistors}}

test cdl-19 {miss: n6 of MP4 renamed to the existing net X passes} -body {
    cdl_check net_renamed_to_existing jms_mux2_1
} -result {0 {schematic jms_mux2_1: 12 transistors}}

test cdl-20 {miss: port A0 renamed B0 on every line passes} -body {
    cdl_check port_renamed jms_mux2_1
} -result {0 {schematic jms_mux2_1: 12 transistors}}

test cdl-21 {stray character: * before MN3 leaves b on one terminal} -body {
    cdl_check stray_character jms_mux2_1
} -result {1 {error: FILE:14: net b is used by one device terminal only (MN4)}}

test cdl-22 {miss: a stray 9 that makes m=91 passes} -body {
    cdl_check multiplier_changed jms_mux2_1
} -result {0 {schematic jms_mux2_1: 12 transistors}}

test cdl-23 {empty file} -body {
    cdl_check empty
} -result {1 {error: FILE: file is empty}}

# ports and *.PININFO
test cdl-24 {no *.PININFO line} -body {
    cdl_check pininfo_missing
} -result {1 {error: FILE:2: no *.PININFO line for probe_1}}

test cdl-25 {*.PININFO pin that is no port} -body {
    cdl_check pininfo_extra
} -result {1 {error: FILE:3: *.PININFO pin B is no port of probe_1}}

test cdl-26 {port missing from *.PININFO} -body {
    cdl_check pininfo_short
} -result {1 {error: FILE:3: port A missing from *.PININFO}}

test cdl-27 {pin twice in *.PININFO} -body {
    cdl_check pininfo_pin_twice
} -result {1 {error: FILE:3: pin A given twice in *.PININFO}}

test cdl-28 {direction other than I, O or B} -body {
    cdl_check pininfo_direction
} -result {1 {error: FILE:3: pin A has direction IN, expected I, O or B}}

test cdl-29 {port twice, differing in case only} -body {
    cdl_check port_twice
} -result {1 {error: FILE:2: port a given twice}}

test cdl-30 {device names differing in case only} -body {
    cdl_check device_case
} -result {1 {error: FILE:5: device mn0 already used on line 4}}

test cdl-31 {second subcircuit} -body {
    cdl_check second_subckt
} -result {1 {error: FILE:7: second subcircuit in the file}}

# nets
test cdl-32 {input on no device} -body {
    cdl_check port_unused
} -result {1 {error: FILE:2: port B is connected to no device}}

test cdl-33 {NMOS bulk on VDD} -body {
    cdl_check bulk_nmos
} -result {1 {error: FILE:5: bulk of MN0 is VDD, expected VSS}}

test cdl-34 {PMOS bulk on VSS} -body {
    cdl_check bulk_pmos
} -result {1 {error: FILE:4: bulk of MP0 is VSS, expected VDD}}

test cdl-35 {PMOS source on VSS} -body {
    cdl_check rail_channel
} -result {1 {error: FILE:4: PMOS MP0 has its drain or source on VSS}}

test cdl-36 {drain and gate of the NMOS swapped leave its gate net without a pull-down} -body {
    cdl_check input_channel
} -result {1 {error: FILE:5: net Y drives a gate of MN0 but reaches no NMOS drain or source}}

test cdl-37 {output with no pull-up} -body {
    cdl_check one_sided
} -result {1 {error: FILE:3: output Y reaches no PMOS drain or source}}

test cdl-38 {a cell without devices keeps its rails unconnected} -body {
    lindex [exec tclsh frame/check_cdl.tcl jms_tap_1 cells/jms_tap_1/jms_tap_1.cdl] end-1
} -result 0

# device parameters and the frame's limits
test cdl-39 {fingers exactly as wide as the diffusion bands pass} -body {
    cdl_check band_edge
} -result {0 {schematic probe_1: 2 transistors}}

test cdl-40 {NMOS finger 10 nm wider than its band} -body {
    cdl_check wide_nmos
} -result {1 {error: FILE:5: finger width 0.97 um of MN0 is wider than the NMOS diffusion band of 0.96 um}}

test cdl-41 {PMOS fingers 10 nm wider than their band} -body {
    cdl_check wide_pmos
} -result {1 {error: FILE:4: finger width 1.25 um of MP0 is wider than the PMOS diffusion band of 1.24 um}}

test cdl-42 {gate 10 nm longer than the frame draws passes} -body {
    cdl_check long_gate
} -result {0 {schematic probe_1: 2 transistors}}

test cdl-42b {gate 10 nm shorter than the frame draws} -body {
    cdl_check short_gate
} -result {1 {error: FILE:5: gate length 0.12 um of MN0 is shorter than the frame's 0.13 um}}

test cdl-43 {parameter missing} -body {
    cdl_check parameter_missing
} -result {1 {error: FILE:5: transistor MN0 has no ng}}

test cdl-44 {parameter twice} -body {
    cdl_check parameter_twice
} -result {1 {error: FILE:5: parameter w given twice}}

test cdl-45 {multiplier of zero} -body {
    cdl_check multiplier_zero
} -result {1 {error: FILE:5: m of MN0 is 0, a whole number from 1 needed}}

test cdl-46 {continuation of a comment} -body {
    cdl_check continued_comment
} -result {1 {error: FILE:7: continuation of a comment or blank line}}
