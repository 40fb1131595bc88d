Characterisation
================

The library's Liberty files, lib/jms_CORNER.lib, are written by the project's
own characteriser, characterise/characterise.tcl. It reads the netlists that
``signoff extract`` writes to build/extracted/CELL.spice, the same netlists
that sign-off simulates, writes ngspice decks from the templates in
characterise/templates, runs them in batch mode and writes one Liberty file per
corner. ``make`` builds them under build/lib, and ``make lib`` copies them to
lib/, where they are committed. Sign-off holds the committed files equal to
the rebuilt ones within 1% or 0.5 ps.

Corners
-------

======================  ======  ==========  ===========
Corner                  Models  Supply (V)  Temperature
======================  ======  ==========  ===========
typ_1p20V_25C           mos_tt  1.20        25 C
slow_1p08V_125C         mos_ss  1.08        125 C
fast_1p32V_m40C         mos_ff  1.32        -40 C
======================  ======  ==========  ===========

Tables
------

Every table has seven input transitions, the kit's own index from 18.6 ps to
2.507 ns, and seven loads, the kit's shape from 1 fF up to the cell's
max_capacitance. Each cell takes the max_capacitance of the kit cell that it
is compared with: 0.3 pF for jms_mux2_1 and jms_csmux_2 (sg13g2_mux2_1), and
0.6 pF for jms_mux2_2 (sg13g2_mux2_2). Each output branch of jms_csmux_2 is
two fingers of a two-high stack, which drives about as strongly as the single
output inverter of jms_mux2_1. At 0.3 pF its slowest output transition is
1.87 ns (slow corner), within the input transition index, while the slope of
its table would take it well past 2.507 ns at 0.6 pF. The input is a straight
ramp. Delays are taken at 50% and transitions between 20% and 80%
of the supply, as in the kit's Liberty.

The arcs of a cell follow from its function. For each input pin every state
of the other inputs that makes the output follow the pin is a side state. A
scan deck runs every side state of the arc at the first, middle and last input
transition, each at the lightest, the middle and the heaviest load, and each
scanned edge takes the slowest of its histories (see below). The state
that is slowest at the middle point is kept, and so is any other state that is
more than 1% slower than every kept state at another scanned point. Each table
point then takes the slowest kept state. Liberty carries one timing group per
related pin with no ``when``, so its delay must be that of the slowest state.
On the mux2 pair both data arcs keep both states, because the other data input
slows the fall at light loads, and the select arc keeps both because its
states trade places at slow input transitions. On jms_csmux_2 every arc keeps
one state at every corner. The select arc keeps A0 high and A1 low, and the
other state comes within 1% of it in each history.

The table deck holds one copy of the cell for each kept state. Its seven input
transitions run as successive edges, a rise and then a fall for each, and the
deck runs this transient once for each load (the load and the settling time
are deck parameters, changed between runs). Each run waits after every edge
for its own load's settling time, which is interpolated from the scan, so a
light load does not wait as long as the heaviest one. An output that is not
within 2% of its rail at the end of a window stops the analysis, and the deck
runs again with twice the settling time.

Every edge of the table deck but the first follows a recent edge of the
opposite sense. A stacked branch that is off leaves the node between its two
devices floating, and after a recent edge that node still holds the charge
the edge left there. After a long hold, leakage has emptied it, so the output
has to charge it as well as the load, and the edge is slower. The select
arc of jms_csmux_2 shows this most, because each of its edges turns on a
branch whose inner node floated. Each table and scan deck therefore has a held
deck beside it. The held deck holds, for each kept state, one copy whose input
rises from a held low and one whose input falls from a held high. Each run
starts from the DC operating point of the state before the edge, which is
where leakage leaves the floating nodes, and applies one edge. The deck runs
once for each load and input transition and changes its sources and loads with
``alter`` between runs, because a ``reset`` costs more than a short run.

A select edge has a third history. In the carry-select path the two candidate
bytes settle first and the carry arrives after them, so the data input of the
branch that a select edge turns on often moves shortly before that edge. When
A1 falls while S is low, its gate couples the floating node of its branch
below VSS, and the next S rise of jms_csmux_2 must charge it back as well as
XN; A0 does the same for a falling S. characterise/cells.tcl names the select
pins of each cell with the key ``selects``. For an arc of a select pin the
held deck holds a second, moved copy beside each held copy, in which each data
input that the edge turns on (the output follows it after the edge and not
before) starts at the opposite level. It moves into its level on the fastest
input transition of the table, and its edge ends 0.9 ns before the select ramp
begins. The moved copies run in the same runs as the held ones, and the select
ramp of every copy of that deck begins at the same time. The characteriser
stops, with the state named, if an edge of a named select pin turns on no data
input.

At each point each kept state takes the slowest of its histories, and the
state that is then slowest gives the delay, the transition and the energy.
The tables therefore cover an edge that follows a recent edge of the same
pin, an edge after a long hold, and, for a select pin, an edge after the data
input that it turns on settled 0.9 ns or more before the select ramp began,
on an edge no faster than the table's fastest input transition. They do not
cover a data edge that ends less than 0.9 ns before the select ramp begins or
overlaps it, nor a select edge that shortly precedes a data edge. In the
scan of the characterisation run at commit 0a39c05, the moved history of the
jms_csmux_2 select arc was up to 9.4% slower than the held one (slow corner,
18.6 ps and 1 fF: 43.46 against 39.71 ps), and was slower than or equal to it
at every scanned point. Where the recent edge was the slowest, at the slowest
input transition, it led by 0.33 ps at most. Against the Liberty of commit
c43627c, which had no moved history, the select tables of the mux2 cells moved
by 1% at most in delay and transition and by 1.7% in energy.

The decks use a tight truncation error (``trtol=0.5``, ``chgtol=1e-16``) with a
maximum step of 100 ps. The step stays short wherever a node moves and grows
where nothing does. On a deck of seven jms_mux2_1 copies, delays and
transitions taken this way lay within 0.2 ps of a run with a 1 ps step, while
a plain 10 ps step had put a 21 ps transition 0.6 ps high.

Simulation output
-----------------

Each transient run writes its waveforms with ``wrdata`` and then appends a
trailer to the same file: the row count (``length(time)``) and the mean of
every vector, as ngspice computes them, and the line ``jms-data-end``. The
reader takes a file only when its vector names are exactly those the deck
wrote, every number is finite, time increases from row to row, the rows match
the count, and each column's mean matches the trailer within 1e-6 of the
column's mean magnitude. A file cut short, a row lost or doubled, or two
values moved between columns stops the run with the file named. The leakage
deck prints the supply current of every state, their sum and the line
``jms-leakage-end``. Each state must be printed once with a finite current
that flows from the supply, and the currents must add up to the printed sum
within 2e-5 of their magnitudes, because each carries six digits.

Power and capacitance
---------------------

======================  ====================================================
Figure                  How it is taken
======================  ====================================================
Pin capacitance         charge drawn from the pin's source over an edge,
                        divided by the supply, at the fastest transition and
                        the lightest load (rise and fall apart), in the first
                        kept state, or the largest over every scanned state
                        for a pin of a legal pair
Leakage                 supply current of a DC operating point in every
                        input state, times the supply
Internal energy         supply energy over each edge's window, less the DC
                        leakage of the state after the edge over that window
                        and, for a rising output, the supply voltage times
                        the charge that the load took within the window
======================  ====================================================

The fall_power of the data arcs of jms_csmux_2 is negative at every corner,
down to -4.0 fJ at the fast corner. A rising A0 or A1 pushes charge into VDD
through the gates of its PMOS data devices and through its own wiring to the
VDD rail, while the falling XN draws little from VDD, because the layout
keeps the P junctions of XN and of the PMOS inner nodes, and the coupling
from XN to VDD, as small as it can. The select arcs stay positive.

tests/second_check.test takes one value of each again with a deck of its own,
measured by ngspice's ``.meas``, and compares it with the typical Liberty. It
does the same for one delay and one transition at the lightest load, where
the table's side state and time step matter most, for the select capacitance
of jms_csmux_2 in the state that draws more, and for S to XN of jms_csmux_2
from a held select, where the slower of the two states must match each
table. The last two cases run S to XN rise at the slow corner, 18.6 ps and
1 fF, 3 ns and 1 ns after the data input of the branch that S turns on fell
on an 18.6 ps edge (50% to 50%), in both states: S rising after A1 fell, and
S falling after A0 fell. Each must match the table within 5% or 2 ps.
Run at commit 0a39c05, the file printed the following.

===========================================================================  ========  =================
Figure (typical unless named)                                                Liberty   Second simulation
===========================================================================  ========  =================
jms_mux2_1 A0 rise capacitance                                               3.713 fF  3.720 fF
jms_mux2_1 leakage, all inputs low                                           266.7 pW  282.6 pW
jms_mux2_1 A0 rise plus fall energy, 96.6 ps, 23.4 fF                        18.12 fJ  18.09 fJ
jms_mux2_1 A1 to X fall, A0 high, 18.6 ps, 1 fF                              95.46 ps  95.48 ps
jms_mux2_1 S to X rise transition, 18.6 ps, 1 fF                             18.46 ps  18.28 ps
jms_csmux_2 S rise capacitance, larger state                                 7.046 fF  7.057 fF
jms_csmux_2 S to XN rise, held, 329.4 ps, 1 fF                               89.52 ps  87.00 ps
jms_csmux_2 S to XN fall, held, 329.4 ps, 1 fF                               71.61 ps  69.97 ps
jms_csmux_2 S to XN rise, slow, 18.6 ps, 1 fF, S rising 3 ns after A1 fell   43.46 ps  42.83 ps
jms_csmux_2 S to XN rise, slow, 18.6 ps, 1 fF, S falling 3 ns after A0 fell  43.46 ps  42.59 ps
jms_csmux_2 S to XN rise, slow, 18.6 ps, 1 fF, S rising 1 ns after A1 fell   43.46 ps  43.43 ps
jms_csmux_2 S to XN rise, slow, 18.6 ps, 1 fF, S falling 1 ns after A0 fell  43.46 ps  43.18 ps
===========================================================================  ========  =================

The leakage check uses the schematic netlist, so it differs from the extracted
one by the parasitics' share only. The tolerances are 10% for capacitance and
leakage, 15% for energy, 3% for the delay, 5% for the transition, and 5% or
2 ps for the S to XN delays of jms_csmux_2.

Legal pairs
-----------

jms_csmux_2 takes its select in both senses, S and S_N, and is used only
while they differ. You declare such a pair in characterise/cells.tcl with the
key ``pairs``, which lists a lead pin and then its partner, for example
``pairs {S S_N}``. Both pins must be inputs, and a pin may be in one pair
only. The characteriser stops with the cell named if a pair breaks either
rule, before it writes a deck.

The partner always holds the opposite level of its lead, so no side state,
leakage state or ``when`` has the two equal, and jms_csmux_2 has eight
leakage states instead of sixteen. The partner has no arc of its own. In the
scan and table decks of the lead's arc, a source of its own drives the
partner with the lead's ramp inverted, so both pins cross half the supply at
the same time.

Liberty carries the lead's arc twice, related once to each pin of the pair,
with the same delay, transition and energy tables. The partner's arc has the
opposite timing_sense, which leaves non_unate as it is. Sign-off moves the
pins of a ``legal`` pair together and accepts either arc for such a move, so
arcs from S alone would pass its liberty and arcs checks too. The partner
still needs its arc, because a timing tool would leave paths through S_N
untimed, and a Verilog simulator passes a change of an input that has no
specify path to the output at once. characterise/specify.tcl therefore reads
the pairs of characterise/cells.tcl and stops where Liberty gives one pin of a
pair an arc and the other none. The arcs must be non_unate. A unate sense
leaves half of the select's moves without an arc, and sign-off's liberty
check then fails with those moves as missing arcs.

Each of the two arcs carries the whole energy of a move of the pair, because
OpenSTA weights the internal power groups of an output by the activity of
their related pins and so counts equal groups once.

Each pin of the pair takes its capacitance from its own source, as the
largest over every state of the scan (rise and fall apart), because the table
may keep only the state in which the pin draws least. In each state one pin of
the pair gates a branch whose inner node floats, and it then draws about a
quarter of the charge. The largest is what a driver of the pair sees.

signoff/jms.toml gives the cell ``legal = "S ^ S_N"``, so that sign-off
simulates legal states only and moves the pair together. Without it,
sign-off also drives S and S_N equal, where the output floats or follows the
wrong data input, and its logic and arcs checks fail.

Running
-------

Each ngspice runs in a folder of its own under build/characterise, with the
kit's .spiceinit and two more lines: ``set num_threads=1`` and
``set rndseed=1``. OMP_NUM_THREADS=1 alone is not enough, because ngspice sets
its own OpenMP thread count, two by default. A deck of seven copies of the
extracted jms_mux2_1, 100 ns at a 2 ps step, run once with each setting on
the 8-core development machine, took 113 s of CPU in 58 s with
OMP_NUM_THREADS=1, and 80 s of CPU in 81 s with ``num_threads=1`` as well. The characteriser starts as many
ngspice processes as there are cores, or as many as JMS_JOBS gives.

The characteriser prints the ngspice time of each cell and corner and the
whole time. A failed measure, a missing data file, an unparsed line or an
output that never switches stops it with a message that names the cell, the
arc and the corner.

Run at commit 0a39c05 on two cores (``taskset -c 0,1`` and JMS_JOBS=2), the
three cells took 517 s at three corners, with 950 s of ngspice in all and 59
to 162 s for each cell and corner. The same run took 388 s at commit d0dae51,
before the moved copies, and 190 s at commit 47ceb5d, without held decks.
