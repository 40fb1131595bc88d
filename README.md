# Junction mux slices

Full-custom select and bus-drive cells on IHP SG13G2 for the output side of
an 8051-compatible ALU: the carry-select upper byte of the 16+8 address add,
the decimal-adjust correction select, and the three-state drivers that put
resultL and resultH on a shared result bus. The cells are static 1.2 V CMOS on
the kit's CoreSite (0.48 x 3.78 um), tapless, and abut the kit's own cells, so
the router places them like any standard cell.

## Cells

| Cell | Function | Pins | Sites | State |
|---|---|---|---|---|
| jms_mux2_1 | X = S ? A1 : A0 | A0 A1 S X | 9 | drawn |
| jms_mux2_2 | as jms_mux2_1, two output fingers | A0 A1 S X | 10 | drawn |
| jms_tap_1 | well and substrate tie | none | 1 | drawn |
| jms_csmux_2 | XN = !(S ? A1 : A0), S_N the inverse of S | A0 A1 S S_N XN | 13 | drawn |

The cells still to come, and every other open item, are listed in
signoff/pending.

Every cell draws the kit's implant bands (pSD from y = -0.18 to 0.18 um and
from 1.76 to 3.60 um, 0.07 um past each side edge), so its pSD merges with
that of any neighbour, the kit's fillers included. The logic cells keep their
transistors within the frame's diffusion limits (NMOS y = 0.48 to 1.44 um,
PMOS 2.06 to 3.30 um) and draws Metal1 only. Each signal pin offers at least
two Via1 access points on the routing grid (vertical tracks every 0.48 um
from x = 0.24 um, horizontal tracks every 0.42 um from y = 0.21 um, between
y = 1.05 and 2.73 um). Logic cells carry no ties, so you must place
jms_tap_1 within 20 um of every device (LU.a, LU.b).

## Building

You need the tools of the machine image on PATH (Magic 8.3, netgen, ngspice,
KLayout, Icarus Verilog, Tcl 8.6, Yosys, OpenROAD and Python 3.11), OpenROAD-flow-scripts
under `FLOW_HOME` (default /opt/orfs/flow) and the IHP SG13G2 kit under
`PDK_ROOT` (default /opt/pdk). Sign-off needs `signoff`, the sign-off command installed on the
machine. The model tests install cocotb and pytest, at the versions of
tests/model/requirements.txt, from PyPI into build/venv the first time they
run (`make venv`). Only a run whose last line reads `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed stands in signoff/pending.

| Command | What it does |
|---|---|
| `make` | builds every view of every cell under build/: GDS and Magic views, the cell and library LEF, the extracted netlists (with those of the kit cells that the kitcmp and csel benches and the sizing study place), Liberty at the three corners and the Verilog models, after checking each schematic |
| `make block` | places and routes the block block/alu_out with the library's cells, in build/block |
| `make test` | builds, runs the block flow and `signoff run signoff/jms.toml` whole, runs the project's tests, which print a line `N passed, N failed`, and then the model tests |
| `make model-test` | runs the reference model's tests and the block against it (see The block's function) |

The committed views are lef/jms.lef, lib/jms_CORNER.lib and verilog/jms.v.
After a change, refresh them with `make lef`, `make lib` and `make verilog`
and commit them, because sign-off holds each one equal to the rebuilt one.
Characterisation takes a few minutes; it runs as many ngspice processes as
there are cores, or as many as the environment variable JMS_JOBS gives. The
block flow takes as many cores (NUM_CORES).

## Layout

Each cell is drawn by its own Magic Tcl script, cells/NAME/NAME.tcl, run from
the project root through frame/run.tcl. The scripts use the procedures and the
numbers of frame/frame.tcl (rails, NWell, implant bands, tracks, pins and
contacts), which hold every number of the slice frame once. The mux2 pair
shares cells/mux2/mux2.tcl, which names its columns from left to right.

jms_csmux_2 comes from cells/csmux/csmux.tcl, which draws two fingers a
branch in 13 sites and refuses other counts. Each half of the row mirrors its
two fingers about one shared XN contact, the S half on the left and the S_N
half on the right, so both XN contact columns of a row are shared. The select
gates run straight through both rows, one poly pitch from their data gates,
which leaves every inner node at the least diffusion. Each data column
therefore carries A0 in one row and A1 in the other. A data piece that can't
reach a contact in the gap runs in poly under the NMOS row or over the PMOS
row to a contact beside its strip, at a row end or in the break at the
centre, where one poly line joins the A0 pieces of both halves. The select
contact of each half sits in the gap beside XN, and the S and S_N pins are
short stubs along the track through it. XN rises once a half on a strap next
to that contact, and its halves meet at the foot of the PMOS row. A1 runs
under the XN contacts of the NMOS row and A0 along the VDD rail, as far from
XN as the rail straps allow, because the toggle rate of the carry-select
column follows the capacitance on XN closely.

The schematics, cells/NAME/NAME.cdl, are source netlists, never derived from
the layout. `make` reads each one with frame/check_cdl.tcl and
stops, naming the file and line, on anything it can't account for. The ports
must equal the `*.PININFO` line, every device name is used once, and every
finger fits the frame's diffusion band with a gate no shorter than 0.13 um.
The nets must hang together as static CMOS: each signal port reaches a
device, each internal net at least two device terminals, bulks sit on their
own rail, and a net that drives a gate or leaves as an output reaches both an
NMOS and a PMOS channel.

Magic writes the abstract of each cell to build/lef/NAME.lef, and
frame/merge_lef.tcl merges these into build/lef/jms.lef. It takes exactly one
complete MACRO from each file, named as the file. `make layout` then holds
the merged library against the schematics with frame/check_pins.tcl, which
you can also run by hand (`tclsh frame/check_pins.tcl LEF CDL...`). Every
schematic must have its MACRO, on CoreSite, one row high and a whole number
of sites wide, with a PIN of the schematic's direction for each port. VDD is
USE POWER, VSS is USE GROUND, and each other pin is USE SIGNAL with two Via1
access points or more.

## Sign-off

signoff/jms.toml is the library's sign-off configuration. It includes the
locked specification signoff/jms.limits.toml, a copy of the file in the
shared lock, which you change only by asking for it. Open items stand in
signoff/pending, one row each with its reason. Rows keyed `jms:` are checks
of the run, and rows keyed `plan:` are cells, rows and faults of the plan that
are not built yet. Rows keyed `miss:` are garbled inputs that a reader still
lets through. Each has its case under tests/cases, and a test that expects the
present result.

Every reader of the project stops on input that it can't account for and names
the file: the schematic and pin checks, the LEF merge, the Liberty reader
behind characterise/specify.tcl and the tests, and the characteriser's readers
of ngspice output (doc/characterisation.rst). `tclsh tests/garble_score.tcl`
scores them after `make layout`. From a fixed seed (20261219) it draws 40
mutants of each of eight kinds: a deleted line, a cut at a random byte, a
doubled line, a number made a word, two tokens of a line swapped, a pin or net
renamed, a stray character and an empty file. It is a score and gates nothing.
A mutant that a reader lets through with a changed result becomes a case, and
a `miss:` row while it still gets through. The run of 2026-12-20 on this
commit's readers printed the following.

| Reader | Tried | Stopped, file named | Stopped, file not named | Passed, same result | Passed, changed result |
|---|---|---|---|---|---|
| frame/check_cdl.tcl | 320 | 227 | 0 | 93 | 0 |
| frame/check_pins.tcl | 320 | 291 | 0 | 29 | 0 |
| frame/merge_lef.tcl | 320 | 290 | 0 | 5 | 25 |
| libread::parse | 320 | 300 | 0 | 7 | 13 |
| characterise/specify.tcl | 320 | 303 | 0 | 17 | 0 |
| measure::read_data | 320 | 314 | 0 | 1 | 5 |
| analyse::copy | 320 | 317 | 0 | 3 | 0 |
| analyse::leakage | 320 | 171 | 0 | 149 | 0 |

For a check, a pass with the same result says nothing about the change, so a
mutant that passes check_cdl may still be wrong (a net renamed to another net
of the cell). In the 25 merges an OBS rectangle or layer line is deleted or a
value of a rectangle is swapped or changed, or a rail rectangle is moved past
the cell edge, which check_pins refuses later in `make layout`. Of the 13
Liberty files, four have numbers swapped in a power row, two lose an
attribute that the reader does not require (a pin capacitance, voltage_unit),
two have an input of a function renamed to another input, four have a stray
digit in a value that leaves its table in order, and one has a misspelt
attribute name.
The five waveform files have two currents below 30 pA swapped or a stray digit
among the last places of a value, which leaves every figure of analyse::copy
unchanged to six digits. `miss:` rows name every one of these kinds.

The specification's ratios against the kit's cells come from the kit
comparison bench, benches/kitcmp. It places jms_mux2_1 and jms_mux2_2 beside
sg13g2_mux2_1 and sg13g2_mux2_2, all four as extracted netlists, and its
README gives the arcs, the definitions of delay and energy, and the figures of
a named sign-off run.

The carry-select column bench, benches/csel, measures the toggle rate of
eight jms_csmux_2 on their select straps against sg13g2_buf_8 driving eight
sg13g2_mux2_1, both columns in one deck, by the search of the architecture,
and prints `csel.toggle_ghz` and `csel.kit_ratio` at every corner. Until
jms_enbuf_8, jms_tinv_4 and jms_slice8 exist, its library column is driven by
a candidate driver held in the deck, so the specification's rows, which are
held on the slice, stay in signoff/pending. Its README describes the columns,
and doc/studies/csel_sizing.rst gives the sizing study. The toggle-rate
search is one part, benches/search/search.tcl, that every toggle-rate bench
takes into its deck. Each bench starts the search from the brackets of its
last run, committed beside it, and `make brackets` refreshes them after a
change that moves a rate.

## The routed block

block/alu_out is the output side of the ALU, placed and routed with
OpenROAD-flow-scripts on the ihp-sg13g2 platform. Its control logic
(block/alu_out/alu_ctrl.v) holds the input registers, the add with carry
(CY, AC and OV), the upper byte of the 16+8 add and its increment, and the
four decimal-adjust candidates inverted, with S0 and S1. The structural top,
written by block/alu_out/top.tcl into build/block/alu_out.v, places the
library's cells bit by bit as the slice will: jms_csmux_2 picks the upper
byte by the carry out of the low byte, jms_mux2_1 picks resultL between the
sum and the decimal-adjust correction, and two inverting three-state drivers
a bit put either byte on the 8-bit bus. jms_mux2_2 gives the CY output.
The cells not drawn yet stand in as the kit's nearest.

| Library cell | Stand-in in the block |
|---|---|
| jms_tinv_4 | sg13g2_einvn_4, enabled by its active-low TE_B alone |
| jms_mux4_1 | sg13g2_mux4_1 |
| jms_buf_8 | sg13g2_buf_8 |
| jms_enbuf_8 | sg13g2_inv_8 (and sg13g2_inv_2 ahead of S) |
| jms_slice8 | the same cells placed loose |

Yosys refuses a net with two drivers, so `make block` synthesises the
control logic alone (block/alu_out/ctrl.mk) and gives the flow the
synthesised logic and the structural top through SYNTH_NETLIST_FILES. If
you place the cells in a block of your own, these settings of
block/alu_out/config.mk are the ones that matter.

| Setting | Value and reason |
|---|---|
| ADDITIONAL_LEFS, ADDITIONAL_GDS | build/lef/jms.lef and build/gds/jms_*.gds |
| ADDITIONAL_TYP_LIBS, ADDITIONAL_SLOW_LIBS, ADDITIONAL_FAST_LIBS | lib/jms_CORNER.lib, one for each corner, because the platform ignores ADDITIONAL_LIBS alone |
| CORNERS | `typ slow fast`, because the platform leaves it unset and times the typical corner only |
| PDK | unset for the flow, because the machine sets it to another kit |
| MAKE_TRACKS | block/alu_out/tracks.tcl, the frame's grid |
| TAPCELL_TCL | block/alu_out/tapcell.tcl: `cut_rows`, then `tapcell -distance 18 -tapcell_master jms_tap_1` |
| PRE_FLOORPLAN_TCL | block/alu_out/keep.tcl, which connects the rails and sets dont_touch on the bit cells, the column drivers and their nets |
| CORE_UTILIZATION | 35 |
| PLACE_PINS_ARGS | pins on the top and bottom edges only |
| FILL_CELLS | sg13g2_fill_1 and sg13g2_fill_2, because the kit's decap cells break M1.b beside some neighbours |

The cells' pins lie on the frame's tracks, horizontal (Metal1, Metal3,
Metal5) every 0.42 um from 0.21 um and vertical (Metal2, Metal4) every
0.48 um from 0.24 um, counted from the origin of the rows. The platform's
own tracks miss them, so tracks.tcl reads the first row's origin and the
frame's numbers and lays every routing layer on that grid. tests/block.test
holds the routed block's tracks to it.

`tapcell -distance` is not the pitch of the taps within a row, so check the
value against LU.a and LU.b in the kit's DRC of the routed block. A distance
of 20 um left a device 20.04 um from a tie in a probe outside the project,
and 18 um leaves no LU.a or LU.b marker here.

Two steps of the flow need the dont_touch of keep.tcl. The floorplan's
dead-logic pass follows only one driver of a net, and without keep.tcl it
removed the resultH driver of every bus bit, and with it the whole
carry-select column.
The resizer also stops (RSZ-3006) when it must buffer in front of a kept
pin, so the kept cells' nets are kept too. Global connection skips a kept
instance (ODB-0383), so keep.tcl connects the rails before it sets
dont_touch.

The block flow step of .ci/run on commit 3fdd505, on two cores
(`taskset -c 0,1`), gave these figures in 250 s.

| Figure | Value |
|---|---|
| Die | 139.24 x 139.24 um, 27 rows of 216 sites |
| Worst setup slack, 5 ns clock | 0.90 ns, slow corner |
| Worst hold slack | 0.75 ns, slow corner |
| Shortest clock period | 4.10 ns |
| Router violations | 0, after four iterations |
| Instances, fillers and taps included | 2,078 (72 jms_tap_1) |

`make block` ends with block/alu_out/report.tcl, which prints the worst
setup and hold slack over the three corners, the shortest clock period, the
router's violations and the slew, capacitance and fanout violations, and
fails the build on a negative slack or any violation. The sign-off configuration names the final database
and GDS under [routed], and `routed` checks that the block holds every row
cell as now drawn and that its GDS passes the kit's DRC and LVS. It leaves
the density rules out, so the block draws no Activ or Metal1 fill of its
own, and a block of yours that must meet the kit's whole-die density
minimums needs the kit's fill scripts.
tests/block.test also runs a short list of cases of ADD, ADDC, DA A and the
16+8 add on the structural top and on the routed netlist, from the Tcl test
harness.

## The block's function

The block registers its inputs on the rising edge of clk, and the bus and
the flags follow from the registers within the cycle. op selects the
operation.

| op | Operation | bus | cy | ac, ov |
|---|---|---|---|---|
| 0 | ADD | a + b | carry out of bit 7 | carry out of bit 3, overflow |
| 1 | ADDC | a + b + cy_in | carry out of bit 7 | carry out of bit 3, overflow |
| 2 | DA A | a, decimal-adjusted by ac_in and cy_in | CY of DA A | not defined |
| 3 | 16+8 add | the low byte of {h, b} + a while hi is 0, the high byte while hi is 1 | not defined | not defined |

model/alu_out.py is the reference model, written from the 8051 instruction
set's ADD, ADDC and DA A and from section IV of "Predictable, Low-power
Arithmetic Logic Unit for the 8051 Microcontroller using Asynchronous Logic"
(the upper byte incremented by the carry out of the low byte).

| Function | Returns |
|---|---|
| `add(a, b, carry)` | the sum, CY, AC and OV |
| `add16(word, byte)` | the 16-bit sum |
| `decimal_adjust(a, ac, cy)` | the adjusted byte and CY |
| `alu_out(op, a, b, h, cy_in, ac_in, hi)` | bus, cy, ac and ov as the block gives them, with None for a flag that is not defined |

DA A corrects the high digit as it stands after the low correction, and a
carry out of either correction sets CY but never clears it. These are the
points where a model copied from a summary of the instruction set goes
wrong, so tests/cases/model/named_cases.txt names a case for each of them,
with the flag cases of ADD and ADDC and the carry boundaries of the 16+8 add.

`make model-test` runs the model's own tests under pytest, and then the
cocotb testbench tests/model/alu_out_tb.py under Icarus on three netlists at
once, comparing every output with the model in every clock cycle. An
unknown or floating bus bit counts as wrong.

| Netlist | Sources | Target |
|---|---|---|
| RTL | block/alu_out/alu_out.v and alu_ctrl.v | `make model-rtl` |
| Structural top | alu_ctrl.v and build/block/alu_out.v, with verilog/jms.v and the kit's models | `make model-top` |
| Routed | build/block/6_final.v, with the same models | `make model-routed` |

| Test | Cases |
|---|---|
| named_cases | the 30 named cases, checked against the case file and the model |
| addc_exhaustive | ADDC for every a, b and cy_in (131,072) |
| add_seeded | 4,096 ADDs from seed 8051, each with a cy_in that ADD must ignore |
| da_exhaustive | DA A for every a, ac_in and cy_in (1,024) |
| add16_seeded | 20,000 16+8 adds from seed 8051, each read on both bytes; the first 514 carry or just miss carrying out of the low byte for every high byte |

Every input that an operation does not use is drawn from the seed as well,
so a netlist that reads one fails. The model's own tests check it against
an independent sum: the add with its flags against the signed and unsigned
sums for every input, the add followed by DA A against the decimal sum of
every pair of two-digit numbers, and the 16+8 add against a 16-bit sum.

Two wiring faults are planted by sign-off in a copy of the project, each a
patch of top.tcl under tests/faults/, and `make model-top` must fail on each
with cases wrong.

| Fault | Planted bug | Caught by |
|---|---|---|
| block_swapped_data | A0 and A1 of bit 5's jms_mux2_1 swapped | every test |
| csmux_same_sense | S_N of bit 2's jms_csmux_2 tied to the net of S | named_cases and add16_seeded, through the x that the cell's model gives for an equal pair |

The model tests step of .ci/run on commit ad365b8, on two cores
(`taskset -c 0,1`), took 118 s, running two at a time the model's pytest
tests (3 s) and the testbench on the RTL (63 s), the structural top (75 s)
and the routed netlist (54 s). Sign-off's faults group took 141 s of the
same run, for one clean and two planted runs of `make model-top` and the
layout fault of jms_mux2_1. Times on this machine vary from run to run: the
same steps of an earlier run, with the testbench runs one after another,
took 33, 30 and 38 s.

## Liberty and Verilog

lib/jms_CORNER.lib comes from the project's characteriser, described in
doc/characterisation.rst. The corners are those of the kit's Liberty:
typ_1p20V_25C, slow_1p08V_125C and fast_1p32V_m40C. verilog/jms.v holds the
functional models of verilog/jms_functions.v with specify delays taken from
the typical Liberty at its second input transition and second load. The
model of jms_csmux_2 gives XN as x while S and S_N are equal or unknown, and
its Liberty times both pins of the pair (Characterisation, section Legal
pairs).

The plan's review and what covers each finding are kept in
doc/design_review.rst.
