Design review
=============

``signoff run signoff/jms.toml`` exists for jms_mux2_1, jms_mux2_2,
jms_csmux_2 and jms_tap_1 with drc, abutment (with the kit's neighbours in
every flip and across shared rails), lvs, pex, lef, original, logic, liberty,
arcs, rebuilt and routed. The .ci/run characterisation step and the kit
comparison (kitcmp) and carry-select column (csel) benches exist.
``make block`` places and routes block/alu_out with those four cells loose and
kit stand-ins for the rest, as jms_slice8 is not built yet. You will find
every test or run marked "not built yet", and each open case's row, in
signoff/pending.

Review of the plan
------------------

Three reviewers with no part in the plan read it with the requirements alone
(ordinary operation, limits and mode changes, budgets), reporting only faults
shown with a circuit or a number. Findings 12 and 13 came up while the plan
was fixed. No fault was found in the polarity of the carry-select path, the
frame's site, rails and NWell against the kit, the slice's track budget, the
tie distance of a 35 um bit row or the case counts of the model tests.

===  ===================================================  =========  ==========================================  ===========================================
No.  Failing case                                         Severity   Fix                                         Covered by (status)
===  ===================================================  =========  ==========================================  ===========================================
1    Magic grew a set-back PMOS's pSD 0.155 um inside     high       Every cell draws the kit's pSD bands full   Abutment with the kit's neighbours, and DRC
     the side edge, 0.09 um from a kit neighbour's pSD               width and 0.07 um past each side edge, and  of the routed block with loose cells (both
     against pSD.b.                                                  they merge (architecture, Slice frame).     pass)
2    Each bus bit has two three-state drivers, so Yosys   high       The control logic is synthesised alone,     Block flow to its final database in CI, and
     stops at ``check -assert`` and no routed block is               and the flow reads a structural top         ``routed`` (passes, LVS of 2,522 devices
     made.                                                           netlist (SYNTH_NETLIST_FILES).              and clean KLayout DRC in ``--only routed``
                                                                                                                 at ff7ef01)
3    With loose cells no tool read the slice's straps,    high       jms_slice8 is a macro with its own power    ``routed`` with the macro (passes with
     bus or LEF, the tracks missed the frame's grid, and             grid and track script, driver row 8 at the  loose cells), and slice DRC and LVS as a
     the slice height left out the driver row.                       top, 34.02 um (41.58 um since finding 22).  ``row = false`` cell (not built yet)
4    A complementary pair wired to one sense passes the   medium     The Verilog models drive X when S equals    A fault tying S_N of one jms_csmux_2 to the
     model test, OpenSTA and routed LVS, while only half             S_N or EN equals EN_N.                      wrong sense must fail the reference-model
     the mux switches on silicon.                                                                                test (not built yet)
5    Datasheets need a finished sign-off run's figures,   medium     Datasheets are made after sign-off from a   Project test that regenerates the
     so ``[[rebuilt]]`` fails them on a clean clone.                 named run and compared by a project test.   datasheets (not built yet)
6    One deck per slew, side state and corner meant       high       Side states are scanned once per arc and    Characterisation time printed by .ci/run
     2,079 decks for 99 arcs, about 54 minutes on two                corner, only the slowest gets tables (all   (exists for the mux2 pair)
     cores against 15, and ngspice took about 1.7 cores              slews in one deck), and thread use is
     at one OpenMP thread.                                           measured.
7    The CI slots used all 60 minutes with nothing for    high       The budget keeps 10 minutes of margin, and  Step times printed by .ci/run, and the
     installs, and a 1% bisection on the extracted slice             a toggle-rate bench runs at most four       benches' run counts (not built yet)
     needs about 108 transients of 19 s.                             transients a corner.
8    A carry-select kit ratio of 1.25 was out of reach    high       jms_enbuf_8, X to X_N skew within 5 ps.     The csel bench with a candidate driver at
     (best library column 1.23, less with select skew),              Kit column sg13g2_buf_8 and eight           every corner (exists), and rows
     and a drive-4 enable buffer could not carry it.                 sg13g2_mux2_1, ratio 1.1 binding, 1.4       csel_toggle, csel_kit_ratio and enbuf_skew
                                                                     stretch, schematic bench first.             (pending on jms_enbuf_8, jms_slice8)
9    The 0.4 GHz bus anchor came from a Metal3 line. On   medium     The kit reference is sg13g2_ebufn_4, and    Rows bus_toggle and bus_kit_ratio (not
     the bench's Metal5 line sg13g2_ebufn_2 reaches                  bus_toggle is 1.4 GHz with ratio 1.1        built yet)
     about 0.75 GHz, near the 0.8 GHz row.                           binding and 1.4 stretch.
10   A disable edge leaves the output at its rail, so a   high       Enable arcs start held at the opposite      Arcs and Liberty of jms_tinv_2, jms_tinv_4
     50% measure never triggers and stops the run, and               rail, and disable arcs end at a 10%         and jms_tbuf_2, and the disable-arc
     an enable arc needs a start at the opposite rail                departure against a stated pull resistor,   cross-check (not built yet)
     that no operating point gives.                                  one cross-checked.
11   A fast keeper beside a slow driver, its worst case,  medium     The mixed-corner claim is dropped.          Row keeper_flip with its samples (not built
     cannot be simulated as a corner applies to every                keeper_flip holds at every corner and in    yet)
     device. Estimated at 450 ps against the 400 ps row.             30 mismatch samples at typical.
12   Kit cells carry tie diffusion 0.15 um either side    high       Device diffusion stays within y = 0.36 to   Abutment across shared rails with the kit's
     of each rail's centre line, which a tapless NMOS                1.44 um (NMOS) and 2.06 to 3.42 um (PMOS),  neighbours, and DRC of the routed block
     0.105 um from the bottom edge would overlap.                    narrowed by finding 14.                     (both pass)
13   The 1.1 GHz bus floor lay below what the kit's own   medium     bus_toggle is raised as in finding 9.       Rows bus_toggle and bus_kit_ratio (not
     sg13g2_ebufn_4 reaches on the same line.                                                                    built yet)
===  ===================================================  =========  ==========================================  ===========================================

Review of the second revision
-----------------------------

The second revision added implant bands, the decimal-adjust path through the
mux2 column, jms_buf_8, the bit row budget, the toggle-rate search and new
rows. An uninvolved reviewer read the revised plan with the requirements.

===  ===========================================================  =========  ============================================  =================================
No.  Failing case                                                 Severity   Fix                                           Covered by (status)
===  ===========================================================  =========  ============================================  =================================
14   With bands ending at y = 0.18 and 3.60 um, an NMOS gate at   high       Device diffusion is NMOS 0.48 to 1.44 um and  ``signoff run`` drc and abutment
     0.36 um lies 0.18 um from pSD and a PMOS reaching 3.42 um               PMOS 2.06 to 3.30 um, the kit's lowest NFET   of every cell with the bands
     0.18 um inside the band, against pSD.j and pSD.i (0.30 um).             and highest PFET gate.                        (passes)
15   Row 8 had to hold three jms_enbuf_8 and three jms_buf_8,     high       Enable buffers in row 8 and select buffers    DRC of jms_slice8 as a
     about 103 sites with taps against 83, and its lone NWell                in row 9, ten rows and 37.80 um (eleven       ``row = false`` cell (LU.a, LU.b)
     put the middle device 23.8 um from a tie.                               rows, 41.58 um since finding 22).             (not built yet)
16   A search of six transients narrows a doubling bracket only   high       Regula falsi on the swing shortfall, at most  Run counts, bracket widths and
     to about 4.5% (true rate 1.6 GHz), so it ends undecided or              nine transients a corner, and an undecided    .ci/run step times. The csel
     reads up to 4.5% low against ratio margins of 4 to 32%.                 search fails. The kit's columns are searched  bench fails an undecided search
                                                                             again before their floors are relied on.      or a bracket over 1% (exists), da
                                                                                                                           and bus are not built yet.
17   The bit row budget of 83 sites left one site spare, not      medium     Bound 87 sites. jms_csmux_2 14, jms_mux4_1    jms_slice8 DRC, LU.a and LU.b
     eight, and the tie geometry gives a bound of 87 sites.                  21, jms_mux2_1 12, jms_tinv_4 14 twice,       (not built yet). jms_mux2_1 uses
                                                                             jms_keeper_1 5, taps 4, spare 3 (bound 85,    9 of 12 sites and jms_csmux_2 13
                                                                             taps 2 with one-site taps).                   of 14, 4 more spare.
18   If the area rows took the site area from the LEF outline     low        The limits stay the kit cells' GDS bounding   Area stretch rows printed at each
     against the kit's bounding boxes, a 12-site jms_mux2_1                  boxes, which the rows measure. A move to      run (exists for mux2_1_area and
     would pass.                                                             site area would be a 'tool:' row.             mux2_2_area)
19   EN of jms_tinv_4 drives only NMOS gates and EN_N only PMOS,  medium     enbuf_skew takes the worst of both columns.   Row enbuf_skew (not built yet)
     about 17 fF more on X_N over eight bits, or 8 to 9 ps of                jms_tinv_4 balances its pair's gate load, or
     skew from one drive-8 buffer.                                           the buffer centres its skew between them.
20   S1 from A's own high digit fails 12 of 1,024 decimal-adjust  low        S1 = CY or (A[7:4] > 9) or (A[7:4] = 9 and    Exhaustive decimal-adjust test,
     cases (9Ah gives A0h without carry, not 00h with carry).                A[3:0] > 9), and the carry out is CY or S1.   reference model against the block
                                                                                                                           (not built yet)
===  ===========================================================  =========  ============================================  =================================

The plan then searched the kit's columns on plain netlists at the slow corner
(carry-select 2.52 GHz, decimal-adjust 2.11 GHz through S0 and 2.85 GHz
through S1, bus 1.30 GHz) and set the locked floors near 1.1 times these
(csel_toggle 2.75 GHz, da_toggle 2.3 GHz, bus_toggle 1.4 GHz). Its schematic
study gave a five-finger inverting bus driver 1.26 times sg13g2_ebufn_4, hence
14 sites for jms_tinv_4. No bench here has measured these figures yet.

Second review
-------------

A second review gave five cases from the plan and specification, worked out
without simulation and unrated until simulated. Each stays open with the rule
its unbuilt part must meet and a pending row, the locked limits' own for cases
1, 3, 4 and 5.

===  ======================================================  =========  =============================================  =====================================
No.  Failing case                                            Severity   Fix                                            Covered by (status)
===  ======================================================  =========  =============================================  =====================================
1    Ratio rows from one over twice the settling time count  not rated  Ratio rows come from a search, library and     Rows csel_kit_ratio, da_kit_ratio and
     the extra inverter of sg13g2_ebufn_4 as lost rate, so              kit in one deck, for the highest rate at       bus_kit_ratio. The csel bench
     an equal output stage can show 1.11 for a true ratio               which every half period comes within 10% of    searches both in one deck (exists),
     of about 1.0.                                                      each rail.                                     da and bus are not built yet.
2    No slice pin carries the decimal-adjust correction      not rated  Each jms_mux4_1 X leaves on a Metal3 pin at    plan:review:case2_mux4_output (open,
     from jms_mux4_1 to the adder in the control logic, and             the right edge (LEF, CDL, Verilog), and the    not built yet)
     the left edge's Metal3 tracks are all data inputs.                 control logic adds it to A.
3    Only a flip time judges the keeper, and a weak one      not rated  A hold bench at every corner, drivers off,     Row keeper_hold, max 10% with 100 nA
     helps bus_toggle. Broken feedback passes LVS and every             the bus started at each rail and a stated      drawn for 2 us (open, the keeper is
     row, while the floating bus can drift to half supply               current drawn, must keep the level within 10%  not built yet)
     within microseconds at 125 C.                                      of the rail.
4    The decimal-adjust path has only a single-cell delay    not rated  A bench from the S0 and S1 drivers through     Rows da_toggle (min 2.3 GHz) and
     row, so a weak S0 or S1 driver on a strap loaded by                the straps to the eight jms_mux4_1 outputs,    da_kit_ratio (min 1.1) (open, the
     eight jms_mux4_1 passes every row.                                 against sg13g2_buf_8 and eight sg13g2_mux4_1.  slice is not built yet)
5    enbuf_skew was taken at one column's load. S and S_N    not rated  enbuf_skew is measured at the extracted loads  Row enbuf_skew (open, jms_enbuf_8 is
     see equal gates in jms_csmux_2, but EN_N of jms_tinv_4             of both columns, and the worst is reported.    not built yet)
     has about 12 um more gate than EN, an estimated 4 to
     5 ps more skew at the slow corner.
===  ======================================================  =========  =============================================  =====================================

Found while building the frame
------------------------------

Finding 1 follows from the rule text of the kit's DRC deck, and no failing
layout has shown it. Findings 2 to 4 were shown by failing ``drc`` and
``abutment`` items of ``signoff run`` as the first cells were drawn.

===  ========================================================  =========  ==================================================  ==============================
No.  Failing case                                              Severity   Fix                                                 Covered by (status)
===  ========================================================  =========  ==================================================  ==============================
1    With kit tie diffusion 0.15 um past the shared rail line  medium     Diffusion limits of 0.48 to 1.44 um (NMOS) and      Abutment across shared rails
     and pSD to 0.18 um, pSD.i, pSD.j (0.30 um from a gate)               2.06 to 3.30 um (PMOS) as in finding 14, and no     with the kit's neighbours
     and pSD.d1 (0.03 um from N+ Activ in NWell) let a                    separate channel limits.                            (passes)
     channel reach only y = 0.48 and 3.30 um, inside the
     diffusion limits.
2    pSD bulges 0.30 um around a PFET gate but 0.18 um around  high       Superseded by the merging bands, and the 0.38 um    Abutment in every pair and
     plain diffusion, so a first PFET gate 0.15 um inside the             inset of outer PFET gates is gone. The redrawn      flip, with the kit's
     side edge left notches under pSD.b (30 markers in the                mux2 pair's first PFET gate is 0.45 um in, set by   neighbours (passes)
     first abutment run).                                                 its drain contact.
3    A one-site jms_tap_1 between tapless cells keeps only     high       Superseded, as tie pSD merges with each             DRC of jms_tap_1 between row
     its own tie pSD, 0.19 um2 against the 0.25 um2 of pSD.k.             neighbour's band, and jms_tap_1 is one site again.  cells, and abutment (passes)
4    sg13g2_fill_1 between two tapless cells keeps only its    high       The filler's tie pSD merges with each library       Abutment with kit neighbours
     own tie pSD, 0.22 um2 against pSD.k, so a block's filler             neighbour's pSD band (architecture, Slice frame).   (passes, pending row removed)
     step can fail DRC.
===  ========================================================  =========  ==================================================  ==============================

Found while characterising
--------------------------

Findings 1 to 3 were shown by ``signoff run`` and timed runs of the
characteriser on the mux2 pair. Their change to the method (architecture,
Characterisation) went to a reviewer with no part in it, whose findings are 4
to 9, and Characterisation describes the method as it now stands.

===  ==========================================================  =========  ==============================================  ================================
No.  Failing case                                                Severity   Fix                                             Covered by (status)
===  ==========================================================  =========  ==============================================  ================================
1    The state chosen at one middle slew and load is not         high       All states are scanned at three slews and two   ``arcs`` at the three corners
     slowest everywhere. S to X fall of jms_mux2_1 at fast,                 loads, any over 1% slower than every kept one   (passes)
     1263 ps and 108 fF, read 327.9 against 372 ps in ``arcs``              at a point is kept, and each point takes the
     (-11.9%).                                                              slowest.
2    One copy per load made every copy wait for the heaviest     high       One copy per kept state, its transient rerun    Characterisation time printed
     load's settling, and the pair reported 1085 s of ngspice               at each load's settling time. With findings 4   per cell and corner by
     on 8 processes (inflated, see finding 9), past the                     to 6 the pair takes 127 s on two processes      ``make test`` (exists)
     15-minute slot.                                                        (233 s of ngspice) at 02a88f9.
3    OMP_NUM_THREADS=1 left ngspice on two threads, with 113 s   medium     ``num_threads=1`` in each run folder's          The characteriser's .spiceinit,
     of CPU in 58 s on a deck of seven jms_mux2_1 copies.                   .spiceinit gives 80 s of CPU in 81 s on that    and the step time of .ci/run
                                                                            deck, covering finding 6 of the plan's review.  (exists)
4    At 1 fF, a load the scan left out, the dropped state is     high       The scan adds the lightest load, and that case  tests/second_check.test
     slower on every data fall. A1 to X fall of jms_mux2_1 at               now reads 98.2 ps.                              (second-delay-1), and ``arcs``
     typical, 18.6 ps, read 87.0 against 98.2 ps (80 of 1,764                                                               (both pass)
     points over 5% and 2 ps low).
5    Leakage from the supply current at the window ends          high       DC leakage of the state after the edge is       tests/second_check.test
     included the output's tail on heavy loads, and 181 energy              subtracted, and for a rising output the supply  (second-energy-1,
     entries were negative (-10.1 against 7.6 fJ at fast,                   voltage times the load's charge in the window.  second-energy-2) (passes)
     18.6 ps and 300 fF).
6    A 10 ps maximum step put light-load transitions high. S to  medium     A tight truncation error with a 100 ps maximum  tests/second_check.test
     X rise of jms_mux2_1 at typical, 18.6 ps and 1 fF, read                step. That case now reads 19.09 ps against      (second-transition-1), and
     21.02 against 18.94 ps.                                                18.93 ps in a second simulation.                ``arcs`` (both pass)
7    Scaled from the pair's measured deck times, the planned     medium     The pair now takes 127 s (233 s of ngspice),    Characterisation step time of
     cells came to about 16.5 minutes on two processes against              about 13 minutes scaled to the eleven cells,    .ci/run (exists)
     the 15-minute slot.                                                    with little room left for three-state decks.
8    S and S_N of jms_csmux_2 were scanned as free inputs,       medium     Legal pairs switch S and S_N together and no    ``signoff run`` logic, liberty
     jms_tinv_2 and jms_tinv_4 get no enable arcs or measurable             state holds them equal (Characterisation,       and arcs of jms_csmux_2 (pass),
     disable edge, and jms_enbuf_8's energy would stand under               Legal pairs). The other two wait for their      plan:characterise:three_state
     both outputs.                                                          cells.                                          and two_outputs (pending)
9    Deck times were credited late, when another ngspice ended,  low        The shell prints ngspice's exit on its own      Times printed per cell and
     as child processes held copies of each other's pipes.                  line, and the time is taken as it arrives.      corner (exists)
10   S to XN of jms_csmux_2 from a held select ran 5.8% over     high       Held decks from the operating point, slower     second-delay-2; two pending rows
     tables measured after recent edges.                                    edge kept; review found data settling slower
                                                                            still and doubled time.
11   S to XN rise of jms_csmux_2, slow, 18.6 ps, 1 fF, 1 ns      high       Held decks also move the data input that a      second-delay-3 and
     after A1 fell, ran 9.4% over the tables.                               select edge turns on; slowest history kept.     second-delay-4 (pass)
===  ==========================================================  =========  ==============================================  ================================

Found while building the carry-select bench
-------------------------------------------

These were shown by the csel bench runs named in Carry-select column sizing,
findings 4 and 5 by the runs that Toggle-rate search names. None changes the
architecture, so no review was held.

===  ==========================================================  =========  ===========================================  ===================================
No.  Failing case                                                Severity   Fix                                          Covered by (status)
===  ==========================================================  =========  ===========================================  ===================================
1    With one rate a transient, three of the six searches        high       Each transient tries two rates, since        Run counts printed by the csel
     (library and kit at three corners) were still undecided                finding 4 on two copies of the column, and   bench, and its figures script,
     after nine transients. The first guess lies 1.7 to 2.4                 a found bracket shrinks to 1% within five    which fails an undecided search
     times below the rate, and the kit's shortfall stays near               transients (Toggle-rate search).             (exists, seven transients at most
     its floor until a few percent below its rate, so regula                                                             from the settling run)
     falsi creeps from the passing end.
2    The first jms_csmux_2 layout left the column at 2.46 GHz,   high       Relaid in the same 13 sites, halves          The csel bench under
     1.07 times the kit at slow and 1.00 at fast, against                   mirrored about a shared XN contact, inner    ``signoff run`` (exists)
     2.62 GHz with the schematic. XN had 3.24 fF of wiring and              nodes at minimum poly spacing, 0.95 fF on
     two unshared contact columns a row, and inner nodes twice              XN. Now 2.88 GHz and 1.16 to 1.25 times the
     the minimum diffusion.                                                 kit with the same driver.
3    The candidate driver needs 32 fingers or more (the deck     high       The third revision allows jms_enbuf_8        plan:review:enbuf_size, and the
     holds 34) for csel_toggle at slow, about 40 sites at                   50 sites, one enable buffer in each of rows  csel bench once jms_enbuf_8
     sg13g2_buf_8's density, against about 20 for each of three             8 to 10 (findings 21, 22), but it must       replaces the candidate (open,
     jms_enbuf_8 in row 8. Drivers of 22 to 30 fingers miss.                still be drawn near the candidate's size.    listed in signoff/pending)
4    A transient judged its first rate one period after rest     medium     Each search's column is placed twice, and    search-7 and search-8 in
     and its second one period after the first, so one bracket              both copies start from rest, one at each     tests/search.test (pass)
     mixed two judgements. On the slow kit column 2.3084 GHz                rate, judged over two periods after two of
     passed as a second rate and 2.3075 GHz missed from rest.               warm-up. The memory column of the cases
     A column with a slow branch reads +0.0010 at 1.94 GHz from             reads the same on both copies.
     rest and -0.0012 after three periods at 0.8 times it.
5    With a largest step of a fiftieth of the period, the other  medium     The largest step is a two-hundredth of the   csel-20 holds the committed
     copies' edges moved a verdict. The library's shortfall at              period (-0.00156 beside both), at about      brackets within 1% of the last
     4.42952 GHz at typical read -0.00032 beside one set of kit             twice the time a transient.                  sign-off run's, and the run counts
     rates and +0.00095 beside another, which turned a                                                                   (two transients a corner at
     committed pass into a miss.                                                                                         9498d7c)
6    jms_csmux_2's study netlist gave no diffusion sizes, so     low        The study netlists carry the drawn cell's    Runs csel_study_diffusion,
     the model gave each finger contacted diffusion, and the                diffusion. The study netlist reads 1.6 to    csel_study_wired and
     schematic read 2.617 GHz against 2.949 GHz extracted at                2.8% above the extracted cell, the           csel_study_schematic (Carry-select
     slow, while the kit's netlists agreed within 0.2%.                     schematic 9.5 to 10.2% below.                column sizing)
===  ==========================================================  =========  ===========================================  ===================================

Review of the third revision
----------------------------

The column study showed that the carry-select column needs an enable buffer of
32 fingers or more, each skewing S against S_N by 15 ps or more on a rising S.
The tap cell became one site wide, and the characteriser found negative energy
on single edges. The third revision therefore changed the driver rows, row
bound, skew remedy, energy check and CI budget, and its review read the
requirements, the plan and the change and ran the study deck at the slow
corner for findings 21 and 22.

===  ==========================================  =========  ================================================  ==============================================
No.  Failing case                                Severity   Fix                                               Covered by (status)
===  ==========================================  =========  ================================================  ==============================================
21   A cross-coupled pair on X and X_N buys      high       The transmission gate and middle inverter size    Enable-buffer sizing study (open,
     skew with rate. At the slow corner it went             NMOS and PMOS per edge, and a pair has one        plan:review:enbuf_size), then rows enbuf_skew,
     from 2.961 GHz and 15.0 ps without a pair              finger a side at most. At schematic level, with   csel_toggle and csel_kit_ratio, pending on
     to 2.757 GHz and 1.6 ps with three fingers             jms_tinv_4 loads, the buffer must reach the       jms_enbuf_8 and jms_slice8
     a side, against the 2.75 GHz floor.                    floor with 3% to spare and 5 ps on both edges.
22   With a pair the buffer is 36 to             high       Eleven rows, 41.58 um. Row 8 takes the            DRC of jms_slice8 as a ``row = false`` cell
     40 fingers, 42.5 to 47.3 sites at the                  carry-select enable buffer and jms_buf_8 for S0   (LU.a, LU.b) (not built yet)
     density of sg13g2_buf_8, and two enable                and S1, row 9 the resultL enable buffer and the
     buffers in row 8 need about 94 sites                   mux2 select's jms_buf_8, row 10 the resultH
     against 83.                                            enable buffer. jms_enbuf_8 has at most 50 sites.
23   The CI budget did not close. The            high       Each bench commits its last brackets as a         Step times of .ci/run scaled to two cores, in
     decimal-adjust deck, with about 1.8 times              fixture, starts its search there and must still   each issue that adds a bench (printed). The
     the devices of the carry-select deck and               confirm a pass and a miss within 1%. Sign-off     csel bench starts from its committed brackets,
     both selects searched, came to about                   has 28 minutes, and the decimal-adjust deck is    two transients a corner at 9498d7c, and
     33 minutes on two cores against 8, and the             timed at schematic level before its bench is      sign-off took 340 s on two cores (506 s at
     whole run to about 75 minutes against 60.              built.                                            2811f1b).
24   A rise-plus-fall energy check, a second     medium     The second simulation compares rise and fall      Split second energy check with a swapped-table
     simulation of that sum and ``signoff`` all             energy apart at one point, with an absolute       case that must fail (not built yet). In
     pass a cell with rise_power and fall_power             floor of 0.5 fJ near zero. The sum check stays    tests/second_check.test, second-energy-1
     swapped, and jms_csmux_2 already has                   as a bound.                                       checks only the sum for A0 of jms_mux2_1 at
     negative data fall energy, so such a swap                                                                one point within 15%, and second-energy-2
     would go unseen.                                                                                         expects miss:second_energy:csmux_data_fall.
===  ==========================================  =========  ================================================  ==============================================

No fault was found in the 85-site bit row with one-site taps
(2 + 14 + 21 + 12 + 28 + 5 + 3) or its bound, as jms_tap_1 ties over the full
site and the farthest device lies 19.92 um from a tie. A cross-coupled pair of
one to three fingers cannot latch against eight-finger output stages.

A route probe outside the project placed and routed 16 each of jms_mux2_1,
jms_mux2_2 and jms_csmux_2 with kit flops and 102 jms_tap_1 in an
OpenROAD-flow-scripts block on ihp-sg13g2, with no router violation, all 857
pins reached and only whole-die density minimums in kit DRC (as on the
platform's gcd). The routed block now comes before the tri-state pair, because
``routed`` judges the whole library and no cell is signed off while it is
open.

Measured again at the slow corner, the kit's carry-select column reaches
2.52 GHz only with its sg13g2_einvn_4 loads disabled, and 2.22 to 2.31 GHz
with them enabled and driving 43 fF as on the csel bench, so the 2.75 GHz
floor is 1.19 times it. The kit's decimal-adjust column, extracted with each X
loading A1 of an extracted jms_mux2_1, reaches 1.85 GHz through S0 and
2.54 GHz through S1, so the 2.3 GHz floor is 1.25 to 1.30 times its S0 path.
That deck took 218 s a corner on two cores from the settling run and 58 s from
an earlier run's brackets, cutting the 33 minutes of finding 23 to about 8.
The decimal-adjust figures are the plan's, as no da bench is built yet.
