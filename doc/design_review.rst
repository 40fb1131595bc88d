Design review
=============

The plan of the library was given, with the requirements and nothing else,
to three reviewers who had no part in writing it. One looked at ordinary
operation, one at limits, errors and mode changes, and one at the budgets.
Concrete cases were worked, and only faults that could be shown with a
circuit or a number were reported. The plan was then fixed, and findings 12
and 13 came up while that was done. No fault was found in the polarity of the
carry-select path, the frame's site, rails and NWell against the kit, the
slice's track budget, the tie distance of a 35 um bit row or the case counts
of the model tests.

A second review read the plan and the specification and worked five more
cases by hand, without simulation. Every one of them concerns a part that is
not built yet, so each stays open with the rule that the part must meet and a
row in signoff/pending. Cases 1, 3, 4 and 5 are now rows of the locked
limits, so their pending rows are the rows' own. The second review gave no
severities, and none is assigned before the cases are simulated.

The tables give, for each finding, the failing case, its severity, the fix in
the architecture, the test or run that covers it and whether that test or run
exists in this repository. At present ``signoff run signoff/jms.toml``
exists for jms_mux2_1, jms_mux2_2, jms_csmux_2 and jms_tap_1, with drc,
abutment (against the kit's neighbours in every flip and across shared
rails), lvs, pex, lef, original, logic, liberty, arcs, rebuilt and routed,
and so do the characterisation step of .ci/run with its printed times, the
kit comparison bench (kitcmp) and the carry-select column bench (csel).
``make block`` places and routes block/alu_out with those four cells loose
and the kit's nearest cells in place of the cells not drawn yet, and
``routed`` passes on it. jms_slice8 is not built yet, so the block holds no
macro. Every test or run marked "not built yet" stands in signoff/pending,
where you will also find the rows named for the open cases.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 18 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - Magic grows pSD around p diffusion, and a PMOS set back from the side
       edge left its pSD 0.155 um inside it. Beside a kit cell, whose pSD
       reaches 0.07 um past its edge, the gap is 0.09 um against pSD.b.
     - high
     - Every cell draws the kit's pSD bands across its full width and
       0.07 um past each side edge, so the pSD of any neighbour merges with
       its own. This replaces the earlier rule on where PMOS diffusion may
       stand near a side edge (architecture, Slice frame).
     - Abutment with the kit's neighbours, and DRC of the routed block
     - Both exist and pass. The routed block holds the cells loose, because
       jms_slice8 is not built yet.
   * - 2
     - Each bus bit has two three-state drivers, and Yosys stops on
       conflicting drivers at ``check -assert``, so the block flow makes no
       routed block.
     - high
     - The control logic is synthesised alone and the flow reads a
       structural top netlist through SYNTH_NETLIST_FILES.
     - Block flow reaching its final database in CI, and ``routed``
     - exists, passes. ``make block`` reaches the final database.
   * - 3
     - The block placed loose cells, so no tool read the slice's straps, bus
       or LEF. The platform's tracks miss the frame's grid, and the slice
       height ignored the driver row.
     - high
     - jms_slice8 is a macro with its own power grid and the block's own
       track script. The driver row is row 8 at the top, and the slice is
       34.02 um high. Since finding 22 it has eleven rows and is 41.58 um
       high.
     - ``routed`` with the macro, and DRC and LVS of the slice as a
       ``row = false`` cell
     - ``routed`` exists and passes on the block with loose cells. The
       slice macro and its own DRC and LVS are not built yet.
   * - 4
     - A complementary pair wired to one sense would pass the model test,
       OpenSTA and routed LVS, while only half the mux switches on silicon.
     - medium
     - The Verilog models drive X when S equals S_N or EN equals EN_N.
     - A fault tying S_N of one jms_csmux_2 to the wrong sense, which must
       fail the reference-model test
     - not built yet
   * - 5
     - Datasheets need bench figures from a finished sign-off run, so under
       ``[[rebuilt]]`` they fail on a clean clone.
     - medium
     - Datasheets are made after sign-off from a named run and compared by a
       project test.
     - Project test that regenerates the datasheets
     - not built yet
   * - 6
     - One deck for every slew, side state and corner gives 2,079 decks for
       99 arcs, about 54 minutes on two cores against a 15-minute slot.
       ngspice also used about 1.7 cores with one OpenMP thread.
     - high
     - Side states are scanned once per arc and corner, and tables are made
       for the slowest only, with all slews in one deck. Thread use is
       measured (architecture, Characterisation).
     - Characterisation time printed by .ci/run
     - exists for the mux2 pair
   * - 7
     - The CI slots used the whole 60 minutes with nothing for installs, and
       a 1% bisection of toggle rate on the extracted slice needs about 108
       transients of 19 s.
     - high
     - The budget keeps 10 minutes of margin. A toggle-rate bench runs at
       most four transients a corner.
     - Step times printed by .ci/run, and the benches' run counts
     - not built yet
   * - 8
     - A kit ratio of 1.25 on the carry-select column was out of reach. The
       best library column came to 1.23, select skew cut it further, and a
       drive-4 enable buffer could not carry the column.
     - high
     - jms_enbuf_8 with X to X_N skew within 5 ps. The kit column is
       sg13g2_buf_8 with eight sg13g2_mux2_1, the binding ratio is 1.1 and
       1.4 a stretch. The column is benched at schematic level first.
     - Rows csel_toggle, csel_kit_ratio and enbuf_skew, and the
       schematic-level column bench
     - The csel bench (benches/csel) runs the column with a candidate
       driver in the deck, at every corner under ``signoff run``, and
       doc/studies/csel_sizing.rst gives its sizing study. The rows stay
       pending on jms_enbuf_8 and jms_slice8.
   * - 9
     - The 0.4 GHz bus anchor came from a Metal3 line. On the Metal5 line of
       the bench sg13g2_ebufn_2 already reaches about 0.75 GHz, so the
       0.8 GHz row asked little more than the kit.
     - medium
     - The kit reference is sg13g2_ebufn_4. bus_toggle is 1.4 GHz, with a
       binding ratio of 1.1 and a stretch of 1.4.
     - Rows bus_toggle and bus_kit_ratio
     - not built yet
   * - 10
     - A disable edge leaves the output at its rail, so a 50% measure never
       triggers and stops the run. An enable arc needs the output at the
       opposite rail, which the operating point does not give.
     - high
     - Enable arcs start with the output held at the opposite rail. Disable
       arcs are timed to a 10% departure against a stated pull resistor, and
       one is checked by a second simulation.
     - Arcs and Liberty of jms_tinv_2, jms_tinv_4 and jms_tbuf_2 in
       ``signoff run``, and the disable-arc cross-check
     - not built yet
   * - 11
     - The keeper's worst case is a fast keeper beside a slow driver, which
       one deck cannot simulate because a corner applies to every device.
       It was estimated at 450 ps against the 400 ps row.
     - medium
     - The mixed-corner claim is dropped. keeper_flip must hold at every
       corner and in 30 mismatch samples at the typical corner.
     - Row keeper_flip with its samples
     - not built yet
   * - 12
     - The kit's cells carry tie diffusion 0.15 um either side of each rail's
       centre line. A tapless NMOS at 0.105 um from the bottom edge would
       overlap the tie of a kit cell in the row below.
     - high
     - Device diffusion stays within y = 0.36 to 1.44 um (NMOS) and 2.06 to
       3.42 um (PMOS), narrowed to 0.48 to 1.44 um and 2.06 to 3.30 um by
       finding 14.
     - Abutment across shared rails with the kit's neighbours, and DRC of the
       routed block
     - Both exist and pass. The routed block holds the cells loose, because
       jms_slice8 is not built yet.
   * - 13
     - The 1.1 GHz bus floor lay below what the kit's own sg13g2_ebufn_4
       reaches on the same line.
     - medium
     - bus_toggle raised as in finding 9.
     - Rows bus_toggle and bus_kit_ratio
     - not built yet
   * - 14
     - With pSD bands ending at y = 0.18 and 3.60 um, an NMOS gate at
       y = 0.36 um lies 0.18 um from pSD against pSD.j (0.30 um), and a PMOS
       reaching 3.42 um lies 0.18 um inside the band against pSD.i (0.30 um).
     - high
     - Device diffusion is NMOS 0.48 to 1.44 um and PMOS 2.06 to 3.30 um,
       the kit's lowest NFET and highest PFET gate.
     - ``signoff run`` drc and abutment of every cell with the bands
     - exists, passes
   * - 15
     - Row 8 had to hold three jms_enbuf_8 and three jms_buf_8, about 103
       sites with taps against 83, and its lone NWell put the middle device
       23.8 um from a tie.
     - high
     - Two driver rows. Row 8 holds the enable buffers and row 9 the select
       buffers, so the slice is ten rows and 37.80 um high. Finding 22
       makes it eleven rows, 41.58 um.
     - DRC of jms_slice8 as a ``row = false`` cell (LU.a, LU.b)
     - not built yet
   * - 16
     - A search of six transients narrows a doubling bracket only to about
       4.5% (true rate 1.6 GHz), so it ends undecided or reads up to 4.5% low
       against ratio margins of 4 to 32%.
     - high
     - Regula falsi on the measured swing shortfall, at most nine transients
       a corner, and an undecided search fails. The kit's columns are
       measured again by search before their floors are relied on.
     - The printed run counts and bracket widths of the csel, da and bus
       benches, and the step times of .ci/run
     - The csel bench prints both brackets and run counts at every corner,
       and its figures script fails an undecided search or a bracket wider
       than 1%. The da and bus benches are not built yet.
   * - 17
     - The bit row budget of 83 sites left one site spare, not eight, and its
       bound follows from the tie geometry, which gives 87 sites.
     - medium
     - The bound is 87 sites. The budget is jms_csmux_2 14, jms_mux4_1 21,
       jms_mux2_1 12, jms_tinv_4 14 twice, jms_keeper_1 5, taps 4 and 3
       spare. With the one-site tap of the third revision the bound is
       85 sites and the taps take 2.
     - DRC of jms_slice8 (LU.a, LU.b)
     - not built yet. jms_mux2_1 is drawn in 9 of its 12 sites and
       jms_csmux_2 in 13 of its 14, which leaves 4 more spare.
   * - 18
     - The area rows might take the site area from the LEF outline while the
       limits are the kit's bounding boxes, which would pass a 12-site
       jms_mux2_1.
     - low
     - The limits stay the kit cells' GDS bounding boxes, which is what the
       rows measure. If the rows ever take the site area, a 'tool:' row
       records it.
     - The printed values of the area stretch rows at each run
     - exists for mux2_1_area and mux2_2_area
   * - 19
     - EN of jms_tinv_4 drives only NMOS gates and EN_N only PMOS gates,
       about 17 fF more on X_N over eight bits, or 8 to 9 ps of skew from one
       drive-8 buffer.
     - medium
     - enbuf_skew takes the worst of both columns. jms_tinv_4 balances the
       gate load of its pair, or the buffer centres its skew between the
       two loads.
     - Row enbuf_skew
     - not built yet
   * - 20
     - S1 taken from A's own high digit fails 12 of the 1,024 decimal-adjust
       cases (9Ah gives A0h without carry in place of 00h with carry).
     - low
     - S1 = CY or (A[7:4] > 9) or (A[7:4] = 9 and A[3:0] > 9), and the carry
       out is CY or S1.
     - The exhaustive decimal-adjust test of the reference model against the
       block
     - not built yet

Findings 14 to 20 come from the review of the plan's second revision, which
added the implant bands, the decimal-adjust path through the mux2 column,
jms_buf_8, the bit row's site budget, the toggle-rate search and the new
rows. After that review the plan measured the kit's columns by search on
plain netlists at the slow corner: carry-select 2.52 GHz, decimal-adjust
2.11 GHz through S0 (2.85 GHz through S1) and bus 1.30 GHz. The floors were
raised to about 1.1 times these (csel_toggle 2.75 GHz, da_toggle 2.3 GHz,
bus_toggle stays at 1.4 GHz), and they now stand in the locked limits. A
schematic study of the bus driver in the plan put an inverting driver of five
fingers at a ratio of 1.26 over sg13g2_ebufn_4, which is why jms_tinv_4 has
14 sites in the budget. These figures are the plan's. No bench of this
repository has measured them yet, and the rows that hold them stand in
signoff/pending until the csel, da and bus benches exist.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 18 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - The ratio rows take one over twice the settling time, so delay ahead
       of the output stage counts as lost rate. sg13g2_ebufn_4 has an
       inverter that jms_tinv_4 lacks, and an equal output stage can show
       1.11 where the true ratio is about 1.0.
     - not rated
     - Ratio rows come from a search for the highest frequency at which every
       output half period reaches within 10% of each rail, for the library
       and the kit circuit in the same deck.
     - Rows csel_kit_ratio, da_kit_ratio and bus_kit_ratio, whose locked
       text now asks for a search for each rate in the same deck
     - The csel bench searches both columns in one deck on extracted
       netlists. The da and bus benches are not built yet.
   * - 2
     - jms_mux4_1 selects the decimal-adjust correction, but the slice has no
       pin to carry it to the adder in the control logic, and the left
       edge's Metal3 tracks are all taken by data inputs.
     - not rated
     - Each jms_mux4_1 X leaves the slice on a Metal3 pin at the right edge,
       in LEF, CDL and Verilog. The control logic adds the correction to A.
     - plan:review:case2_mux4_output
     - open, not built yet
   * - 3
     - Only a flip time judges the keeper, and a weaker keeper helps
       bus_toggle. A keeper with broken feedback passes LVS and every row,
       while the floating bus can drift to half supply within microseconds
       at 125 C.
     - not rated
     - A hold bench at every corner with both drivers off, the bus started at
       each rail and a stated disturbing current. The level must stay within
       10% of the rail.
     - Row keeper_hold, now in the locked limits (max 10% with 100 nA drawn
       for 2 us)
     - open, the keeper is not built yet
   * - 4
     - The decimal-adjust path has only a single-cell delay row. A weak S0 or
       S1 driver on a strap loaded by eight jms_mux4_1 would leave that path
       slow while every row passes.
     - not rated
     - A bench from the S0 and S1 driver inputs through the straps to all
       eight jms_mux4_1 outputs, with a ratio against sg13g2_buf_8 driving
       eight sg13g2_mux4_1.
     - Rows da_toggle (min 2.3 GHz) and da_kit_ratio (min 1.1), now in the
       locked limits
     - open, the slice is not built yet
   * - 5
     - enbuf_skew is taken at one column's load. S and S_N see equal gates in
       jms_csmux_2, but EN_N of the jms_tinv_4 column carries about 12 um
       more gate than EN, an estimated 4 to 5 ps more skew at the slow
       corner.
     - not rated
     - enbuf_skew is measured at the extracted loads of both the jms_csmux_2
       and the jms_tinv_4 column, and the worst is reported.
     - Row enbuf_skew, whose locked text now names the worst of both columns
     - open, jms_enbuf_8 is not built yet

Found while building the frame
------------------------------

Finding 1 is derived from the rule text of the kit's DRC deck, and no failing
layout has shown it. Findings 2 to 4 were shown by failing ``drc`` and
``abutment`` items of ``signoff run signoff/jms.toml`` while the first cells
were drawn. The kit's implant bands, drawn in every cell since, settle
findings 2 to 4.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 18 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - A kit cell in the next row has tie diffusion 0.15 um past the shared
       rail line with pSD to 0.18 um. With pSD.i (0.30 um around a PFET
       gate), pSD.d1 (0.03 um from N+ Activ in NWell) and pSD.j (0.30 um
       from an NFET gate), a channel can reach only y = 0.48 um at the
       bottom and 3.30 um at the top, inside the diffusion limits.
     - medium
     - The frame's diffusion limits are now 0.48 to 1.44 um (NMOS) and 2.06
       to 3.30 um (PMOS), as finding 14 of the plan's review sets them, and
       the separate channel limits are gone.
     - Abutment across shared rails with the kit's neighbours
     - exists, passes
   * - 2
     - pSD bulges 0.30 um around a PFET gate but 0.18 um around plain
       diffusion. With the first PFET gate 0.15 um inside the side edge, a
       mirrored neighbour or a kit cell's flat pSD left notches under
       pSD.b (30 markers in the first abutment run).
     - high
     - Superseded. Every cell now draws the kit's pSD bands across its full
       width and 0.07 um past each side edge, and the bands of neighbours
       merge, so no bulge meets an edge. The rule that kept the outer PFET
       gates 0.38 um inside the edges was removed from the frame. The
       redrawn mux2 pair has its first PFET gate 0.45 um from the left
       edge, set by its drain contact and not by pSD.
     - Abutment in every pair and flip, with the kit's neighbours
     - exists, passes
   * - 3
     - A one-site jms_tap_1 between tapless cells keeps only its own tie
       pSD, 0.19 um2 against the 0.25 um2 of pSD.k, in the cell's own DRC.
     - high
     - Superseded. With the bands the tie pSD merges with that of every
       neighbour, and jms_tap_1 is one site wide again.
     - DRC of jms_tap_1 between row cells, and abutment
     - exists, passes
   * - 4
     - sg13g2_fill_1 between two tapless cells keeps only its own tie pSD,
       0.22 um2 against pSD.k. A block whose filler step puts that cell
       between two library cells fails DRC.
     - high
     - Every cell draws the kit's pSD bands, so the filler's tie pSD merges
       with the band of each library neighbour (architecture, Slice frame).
     - Abutment with the kit's neighbours
     - exists, passes, and its pending row is removed

Found while characterising
--------------------------

Findings 1 to 3 were shown by ``signoff run signoff/jms.toml`` and by timed
runs of the characteriser while the mux2 pair was characterised. They change
the method of the architecture's Characterisation section, so the change was
given, with the architecture, to a reviewer with no part in it, whose
findings follow as 4 to 9. doc/characterisation.rst describes the method as
it now stands.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 18 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - The side state chosen at one middle slew and load is not the slowest
       everywhere. S to X fall of jms_mux2_1 at the fast corner, 1263 ps and
       108 fF, read 327.9 ps in the table against 372 ps from the other
       state in the ``arcs`` re-simulation (-11.9%).
     - high
     - The scan deck runs every state at three slews and two loads. A state
       more than 1% slower than every kept state at a scanned point is kept
       too, and each table point takes the slowest kept state.
     - ``arcs`` at the three corners
     - exists, passes
   * - 2
     - With one copy per load in a deck, every copy waits for the heaviest
       load's settling after each edge. The characteriser reported 1085 s
       of ngspice for the mux2 pair on 8 processes (a figure that finding 9
       shows to be inflated), well past what the 15-minute slot allows.
     - high
     - One copy per kept state. The deck reruns its transient for each load,
       with that load's settling time. With the fixes of findings 4 to 6 the
       pair takes 127 s on two processes (233 s of ngspice) in the .ci/run
       at commit 02a88f9.
     - Characterisation time printed per cell and corner by ``make test``
     - exists
   * - 3
     - OMP_NUM_THREADS=1 left ngspice on two threads: 113 s of CPU in 58 s on
       a deck of seven jms_mux2_1 copies.
     - medium
     - Each run folder's .spiceinit sets ``num_threads=1``: 80 s of CPU in
       81 s on the same deck. Finding 6 of the plan's review is covered by
       this measurement.
     - The characteriser's .spiceinit, and the step time of .ci/run
     - exists
   * - 4
     - The scan looked only at the middle and heaviest loads. At 1 fF the
       dropped state is the slower one on every data arc's fall: A1 to X
       fall of jms_mux2_1 at typical, 18.6 ps, read 87.0 ps against 98.2 ps
       (80 of 1,764 table points more than 5% and 2 ps low).
     - high
     - The scan adds the lightest load. That case now reads 98.2 ps.
     - tests/second_check.test (second-delay-1), and ``arcs``
     - exists, passes
   * - 5
     - Leakage was taken from the supply current at the window ends, which
       on a heavy load is still the output's tail. 181 energy entries were
       negative, for example -10.1 fJ against 7.6 fJ at the fast corner,
       18.6 ps and 300 fF.
     - high
     - The DC leakage of the state after the edge is subtracted, and for a
       rising output the supply voltage times the charge the load took
       within the window.
     - tests/second_check.test (second-energy-1, second-energy-2)
     - exists, passes
   * - 6
     - A 10 ps maximum step put the lightest load's transitions high: S to X
       rise of jms_mux2_1 at typical, 18.6 ps and 1 fF, read 21.02 ps
       against 18.94 ps.
     - medium
     - A tight truncation error with a 100 ps maximum step. That case now
       reads 19.09 ps against 18.93 ps in a second simulation.
     - tests/second_check.test (second-transition-1), and ``arcs``
     - exists, passes
   * - 7
     - Scaled from the pair's measured deck times, the planned cells came to
       about 16.5 minutes on two processes against the 15-minute slot.
     - medium
     - With the changes above the pair takes 127 s on two processes (233 s
       of ngspice). Scaled by arcs, states and cell size to the eleven
       cells, that is about 13 minutes, which leaves little room for the
       three-state decks still to come.
     - The characterisation step time of .ci/run
     - exists
   * - 8
     - The characteriser cannot yet serve three planned cells. jms_csmux_2's
       S and S_N are scanned as free inputs, including states where they are
       equal. jms_tinv_2 and jms_tinv_4 get no enable arcs, and a disable
       edge cannot be measured. jms_enbuf_8's supply energy would stand under
       both outputs.
     - medium
     - Legal pairs are built with jms_csmux_2: S and S_N switch together
       and no state holds them equal (doc/characterisation.rst). The other
       two stay open, to be built with their cells.
     - ``signoff run`` logic, liberty and arcs of jms_csmux_2;
       plan:characterise:three_state and two_outputs
     - pairs exist and pass; the others listed in signoff/pending
   * - 9
     - Per-deck times were credited late, when another ngspice ended,
       because child processes held copies of each other's pipes.
     - low
     - The shell prints ngspice's exit on a line of its own, and the time is
       taken when that line arrives.
     - The times printed per cell and corner
     - exists

Found while building the carry-select bench
-------------------------------------------

These came up while the csel bench and its sizing study were built, and each
was shown by runs of the bench (doc/studies/csel_sizing.rst names the runs).
None changes the architecture, so no review was held. The first two are fixed
in the bench and the cell, and the third stays open for jms_enbuf_8.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 18 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - With one rate a transient, three of the six searches (library and
       kit at three corners) were still undecided after nine transients.
       The first guess lies 1.7 to 2.4 times below the rate, and the kit's
       shortfall stays near its floor until a few percent below its rate,
       so regula falsi creeps from the passing end.
     - high
     - Each transient runs the square wave at two rates, three periods
       each, and the bracket shrinks to 1% within five transients after it
       is found (benches/csel/README.rst).
     - The printed run counts of the csel bench, and its figures script,
       which fails an undecided search
     - exists, every search of the study decided within seven transients
   * - 2
     - The first layout of jms_csmux_2 left the column at 2.46 GHz and 1.07
       times the kit at the slow corner, and at 1.00 at the fast corner,
       against 2.62 GHz with the schematic. XN had 3.24 fF of wiring and two
       unshared contact columns a row, and each inner node twice the minimum
       diffusion.
     - high
     - The cell is relaid in the same 13 sites: each half mirrored about a
       shared XN contact, inner nodes at the minimum poly spacing, 0.95 fF
       of wiring on XN. The column reaches 2.88 GHz and 1.16 to 1.25 times
       the kit with the same driver.
     - The csel bench under ``signoff run``
     - exists
   * - 3
     - The candidate driver with which the library column meets
       csel_toggle at the slow corner needs 32 fingers or more (the deck
       holds 34), about 40 sites by the density of sg13g2_buf_8, against
       about 20 sites a jms_enbuf_8 in the plan's row 8, which holds three.
       Drivers of 22 to 30 fingers miss csel_toggle.
     - high
     - The plan's third revision allows jms_enbuf_8 50 sites and puts one
       enable buffer in each of rows 8 to 10 (findings 21 and 22).
       jms_enbuf_8 must still be drawn near the candidate's size.
     - plan:review:enbuf_size, and the csel bench once jms_enbuf_8 replaces
       the candidate
     - open, listed in signoff/pending

Review of the third revision
----------------------------

The carry-select column study showed that the column meets its floor only
with an enable buffer of 32 fingers or more, and that every such buffer
skews S against S_N by 15 ps or more on a rising S. The tap cell became one
site wide, and the characteriser found negative energy on single edges. The
plan's third revision therefore changed the driver rows, the row bound, the
means of meeting the skew, the energy check and the CI budget. The review of
that revision read the requirements, the whole plan and the change, and ran
the carry-select study deck at the slow corner for findings 21 and 22.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 18 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 21
     - A cross-coupled pair on X and X_N buys skew with rate. At the slow
       corner it went from 2.961 GHz and 15.0 ps without a pair to
       2.757 GHz and 1.6 ps with three fingers a side, against the
       2.75 GHz floor.
     - high
     - The NMOS and PMOS of the transmission gate and middle inverter are
       sized apart, one for each edge, and a pair has one finger a side at
       most. At schematic level, with jms_tinv_4 on each bit, the buffer
       must reach the floor with 3% to spare and 5 ps on both edges.
     - The enable-buffer sizing study, then rows enbuf_skew, csel_toggle
       and csel_kit_ratio
     - not built yet. The study is open as plan:review:enbuf_size, and the
       rows are pending on jms_enbuf_8 and jms_slice8.
   * - 22
     - With a pair the buffer is 36 to 40 fingers, 42.5 to 47.3 sites at
       the density of sg13g2_buf_8, so two enable buffers in row 8 need
       about 94 sites against 83.
     - high
     - Eleven rows, 41.58 um. Row 8 holds the carry-select enable buffer
       and jms_buf_8 for S0 and S1, row 9 the resultL enable buffer and
       jms_buf_8 for the mux2 select, and row 10 the resultH enable
       buffer. jms_enbuf_8 has at most 50 sites.
     - DRC of jms_slice8 as a ``row = false`` cell (LU.a, LU.b)
     - not built yet
   * - 23
     - The CI budget did not close. The decimal-adjust deck, with about 1.8
       times the devices of the carry-select deck and both selects
       searched, came to about 33 minutes on two cores against 8, and the
       whole run to about 75 minutes against 60.
     - high
     - Each bench commits its last brackets as a fixture and starts its
       search there, and must still confirm a pass and a miss within 1%.
       Sign-off has 28 minutes, and the decimal-adjust deck is timed at
       schematic level before its bench is built.
     - Step times of .ci/run, scaled to two cores, in each issue that adds
       a bench
     - The step times exist and .ci/run prints them. The start from
       committed brackets is not built yet.
   * - 24
     - A check of rise plus fall energy, and a second simulation of that
       sum, both pass a cell whose rise_power and fall_power tables are
       swapped, and so does ``signoff``. jms_csmux_2 already has negative
       data fall energy, so such a swap would go unseen.
     - medium
     - The second simulation compares rise and fall energy apart at one
       point, with an absolute floor of 0.5 fJ near zero. The sum check
       stays as a bound.
     - The second energy check, with a swapped-table case that must fail
     - tests/second_check.test exists. second-energy-1 compares only the
       sum for A0 of jms_mux2_1 at one point, within 15%, and
       second-energy-2 expects the negative fall_power of jms_csmux_2's
       data arcs (miss:second_energy:csmux_data_fall). The split check and
       the swapped-table case are not built yet.

No fault was found in the bit row of 85 sites with one-site taps
(2 + 14 + 21 + 12 + 28 + 5 + 3) or in the 85-site bound. jms_tap_1 draws
its tie over the full site, so the farthest device lies 19.92 um from a
tie. A cross-coupled pair of one to three fingers cannot latch against
output stages of eight fingers.

A route probe outside the project placed and routed 16 each of jms_mux2_1,
jms_mux2_2 and jms_csmux_2 with kit flops and 102 jms_tap_1 in an
OpenROAD-flow-scripts block on ihp-sg13g2. It ended with no router
violation and all 857 pins reached. The kit's DRC deck reported only the
whole-die density minimums, which the platform's own gcd design shows too.

After the review the order of work changed, and no circuit did. The routed
block now comes before the tri-state pair, with the kit's nearest cells
standing in for the cells not drawn yet, because ``routed`` judges the whole
library and no cell is signed off while it is open. block/alu_out is now
placed and routed by ``make block`` with jms_mux2_1, jms_mux2_2,
jms_csmux_2 and jms_tap_1 and the kit's stand-ins. ``signoff run
signoff/jms.toml`` passes its ``routed`` check on it. In the run of
``--only routed`` on commit ff7ef01, LVS matched 2,522 devices and the
kit's KLayout DRC found no violation.

The kit's columns were then measured again at the slow corner. The
carry-select column toggles at 2.52 GHz only with each sg13g2_einvn_4 load
disabled. With the loads enabled and driving 43 fF, as the csel bench has
them, it reads 2.22 to 2.31 GHz, so the 2.75 GHz floor is 1.19 times the
kit's column on the bench. The decimal-adjust column, extracted with each X
loading A1 of an extracted jms_mux2_1, toggles at 1.85 GHz through S0 and
2.54 GHz through S1, against 2.11 and 2.85 GHz on plain netlists. Its
2.3 GHz floor stands at 1.25 to 1.30 times the kit's S0 path. That deck took
218 s a corner on two cores from the settling run and 58 s from an earlier
run's brackets, which brings the 33 minutes of finding 23 down to about 8.
The decimal-adjust figures are the plan's, because the da bench is not built
yet.
