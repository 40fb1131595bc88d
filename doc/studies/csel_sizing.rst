Carry-select column sizing
==========================

The carry-select column is the path from the carry out of the low byte
through the column driver and a Metal4 strap to the eight jms_csmux_2 of the
slice, each loaded by its bus driver. The specification asks that it toggle
at 2.75 GHz or more at every corner (csel_toggle) and 1.1 times as fast as the
kit's column of sg13g2_buf_8 and eight sg13g2_mux2_1 (csel_kit_ratio), with
1.4 as a stretch. This study sizes jms_csmux_2 and a candidate column driver
with the csel bench, benches/csel, whose README describes the columns, the
stand-ins and the search.

jms_csmux_2 is two clocked inverters that share XN, with the select devices
next to XN and the data devices at the rails, so an edge of S and S_N reaches
XN through one stack. Every device is a finger of the frame's full height,
0.96 um NMOS and 1.24 um PMOS, and each branch has two fingers.

The candidate driver, csel_enbuf, is the schematic that jms_enbuf_8 is meant
to have. A first inverter makes A's complement. X takes it through an
always-on transmission gate to an output inverter, and X_N through a middle
inverter to its own, so both outputs are three stages from A. The finger
counts below are those of the first inverter, the transmission gate, the
middle inverter and each output inverter.

The result
----------

With the drawn cell and the candidate driver of 34 fingers (first 8, gate 5,
middle 5, output 8), the column meets both binding rows at every corner. The
figures are those of ``signoff run signoff/jms.toml`` on commit 9498d7c, with
the shared search of benches/search:

===============  ========  ========  =====
Corner           Library   Kit       Ratio
                 (GHz)     (GHz)
===============  ========  ========  =====
typ_1p20V_25C    4.450     3.711     1.199
slow_1p08V_125C  2.954     2.307     1.281
fast_1p32V_m40C  6.890     5.774     1.193
===============  ========  ========  =====

The run csel_extr_d34 below, made with the earlier search, gave 4.478, 2.949
and 6.835 GHz for the library and 1.208, 1.279 and 1.178 for the ratio. The
earlier search judged the first rate of each transient one period after rest,
where the library's outputs still swung closer to the rails than they do once
the column has run for a few periods. At the typical corner that put the
library 0.6% high, and the two judgements of one bracket moved the rest by up
to 0.8% either way.

The stretch ratio of 1.4 is missed. The rows stay pending in any case,
because the specification holds them on jms_slice8, and the driver and the
loads are stand-ins until jms_enbuf_8 and jms_tinv_4 exist. Note that
jms_tinv_4, at five fingers of the frame's full widths, will load each XN
with about 1.5 times the gate of sg13g2_einvn_4, and no run here holds that
load.

How the figures were made
-------------------------

Every figure below comes from benches/csel/study.tcl, which runs the bench's
deck with plain ngspice at the corner's models, supply and temperature. The
runs before commit 9498d7c used the earlier search, which judged the two rates
of a transient differently (benches/search/README.rst). Each
run is named by its output folder under build/, with the commit whose deck
and cell it ran and the options that differ from the defaults. Where a run
sets the driver, its settings replace the deck's own. Unless a table says
otherwise, the kit's cells are the netlists that ``signoff extract`` writes
(``-kit extracted``). The library's cell is one of three netlists:

=============  ==============================================================
Netlist        What it holds
=============  ==============================================================
study          study_csmux.sp, with the finger count as a parameter. Its
               fingers are ng devices that share their inner node. Since
               commit 9498d7c each device carries the drawn cell's diffusion
               areas and perimeters, and before it the kit's model gave every
               finger contacted diffusion on both sides.
schematic      the committed schematic, one stack a finger, with the junction
               that the kit's model assumes for a lone device
extracted      the drawn cell as ``signoff extract`` writes it, with its
               wiring capacitance and the junction areas of the layout
=============  ==============================================================

The search gives each rate as a bracket of 1% or less, and the tables give
its passing end.

Fingers of jms_csmux_2
----------------------

Run csel_final (commit 8581bd9, ``-variants`` m1, m2 and m3 with
``csmux_fingers`` 1, 2 and 3), study netlist, driver of first 8, gate 6,
middle 6 and output 10 fingers:

=======  ===============  ========  ========  =====
Fingers  Corner           Library   Kit       Ratio
                          (GHz)     (GHz)
=======  ===============  ========  ========  =====
1        typ_1p20V_25C    2.340     3.707     0.631
1        slow_1p08V_125C  1.673     2.306     0.726
1        fast_1p32V_m40C  3.465     5.810     0.596
2        typ_1p20V_25C    4.508     3.708     1.216
2        slow_1p08V_125C  2.943     2.305     1.277
2        fast_1p32V_m40C  6.806     5.814     1.171
3        typ_1p20V_25C    5.037     3.712     1.357
3        slow_1p08V_125C  3.223     2.303     1.399
3        fast_1p32V_m40C  7.575     5.802     1.306
=======  ===============  ========  ========  =====

One finger a branch is far too weak for the load of sg13g2_einvn_4. Three
fingers come close to the stretch ratio, but the first csmux generator drew
them in 20 sites against the bit row's budget of 14, so the cell keeps two
fingers (13 sites).

Layout
------

The same column (same driver) with the committed schematic and with the
drawn cell, runs csel_schematic (``-library schematic``) and csel_extracted
(``-library extracted``):

======================  ===============  ========  ========  =====
Netlist                 Corner           Library   Kit       Ratio
                                         (GHz)     (GHz)
======================  ===============  ========  ========  =====
schematic (8581bd9)     typ_1p20V_25C    4.051     3.711     1.092
schematic (8581bd9)     slow_1p08V_125C  2.617     2.304     1.136
schematic (8581bd9)     fast_1p32V_m40C  6.187     5.812     1.064
first layout (8581bd9)  typ_1p20V_25C    3.794     3.712     1.022
first layout (8581bd9)  slow_1p08V_125C  2.455     2.303     1.066
first layout (8581bd9)  fast_1p32V_m40C  5.790     5.799     0.998
relaid (697ee9b)        typ_1p20V_25C    4.463     3.709     1.203
relaid (697ee9b)        slow_1p08V_125C  2.877     2.307     1.247
relaid (697ee9b)        fast_1p32V_m40C  6.759     5.814     1.162
======================  ===============  ========  ========  =====

The first layout missed both rows at every corner. Its XN had three contact
columns a row, two of them unshared, and its Metal1 ran along both rows and
up both side edges. Its inner nodes were about twice the minimum diffusion,
because the data gates' poly contacts sat between each data gate and its
select gate. The relaid cell, still 13 sites, mirrors each half about one
shared XN contact and keeps every inner node at the minimum poly spacing.
From ``signoff extract``:

======================================  ===========  ===========
Net                                     First        Relaid
======================================  ===========  ===========
XN wiring                               3.24 fF      0.95 fF
XN junction, NMOS and PMOS              1.02, 1.31   0.73, 0.94
                                        um2          um2
inner node junction, NMOS and PMOS      0.72, 0.92   0.17, 0.22
                                        um2          um2
S and S_N wiring                        1.18, 1.32   0.57, 0.57
                                        fF           fF
======================================  ===========  ===========

The relaid cell is faster than the schematic, because the kit's model gives
each lone device of the schematic the junction of a device with its own
contacts on both sides. It cost 2% against the study netlist of the time at
the slow corner. Its data fall energies are negative (doc/characterisation.rst), which
stands in signoff/pending as a listed miss of a project test.

Study netlist against the drawn cell
------------------------------------

The study netlist gives each device the diffusion of the drawn cell, a finger
each: 0.405 um at a rail contact (the mean of the inner and the edge
contacts), 0.09 um to the uncontacted inner node and 0.19 um to the XN contact
that two mirrored stacks share. The runs below took the deck of commit
9498d7c, its driver and study_csmux.sp as it now stands, at every corner.
csel_study_diffusion ran the study netlist with these sizes (``diffused``) and
with them set to zero, which gives the model's own junction (``plain``). csel_study_wired added the drawn
cell's wiring as capacitance to ground (``csmux_output_wire 0.95f
csmux_select_wire 0.57f``), and csel_study_schematic ran the committed
schematic. The extracted cell is the sign-off run of 9498d7c.

=======================  ========  ========  ========
Library netlist          typ       slow      fast
                         (GHz)     (GHz)     (GHz)
=======================  ========  ========  ========
extracted                4.450     2.954     6.890
study, diffusion sizes   4.575     3.026     7.000
study, model junction    4.551     2.995     6.936
study, wiring to ground  4.295     2.835     6.573
schematic                4.006     2.653     6.237
=======================  ========  ========  ========

With its diffusion sizes the study netlist now reads 1.6 to 2.8% above the
extracted cell, against 0.7 to 2.3% above without them. The sizes are closer
to the layout, but the model's larger junction had stood in for part of the
wiring that the study netlist lacks. Putting the drawn cell's wiring to ground
overshoots to 3.5 to 4.6% below. About a fifth of the wiring on S and S_N
couples them to XN rather than to a static net, which a capacitance to ground
does not hold. The schematic reads 9.5 to
10.2% low, because the kit's model gives each of its lone devices contacted
diffusion on both sides, at XN and at the inner nodes too. A study that sizes
jms_csmux_2 should therefore take the study netlist with its diffusion sizes
and allow about 3% for the wiring of the layout.

Column driver
-------------

Runs csel_extr_sweep and csel_extr_sweep2 (commit 697ee9b, ``-library
extracted -corners slow_1p08V_125C``), with the relaid cell, slow corner.
Skew is that of S_N less S at bit 0, on a rising and a falling S, in the
settling run.

======  =====  =====  ======  ======  ========  =====  ======  ======
Total   First  Gate   Middle  Output  Library   Ratio  Skew    Skew
                                      (GHz)            rise    fall
                                                       (ps)    (ps)
======  =====  =====  ======  ======  ========  =====  ======  ======
22      4      3      3       6       2.535     1.100  16.3    3.2
26      4      3      3       8       2.479     1.076  23.3    2.2
29      8      4      3       7       2.586     1.121  27.7    15.7
30      6      4      4       8       2.734     1.185  17.7    2.6
32      8      4      4       8       2.897     1.256  18.5    4.3
34      8      5      5       8       2.949     1.279  15.6    5.0
42      8      8      6       10      2.974     1.289  21.1    10.8
======  =====  =====  ======  ======  ========  =====  ======  ======

The first inverter matters most. It drives the transmission gate with the
gate of one output inverter behind it, and the middle inverter, and an output
inverter larger than it can drive slows the column (26 against 22 fingers).
Above 32 fingers the column gains little, because XN's own load then limits
it. The smallest driver here that meets csel_toggle at the slow corner has 32
fingers, and the deck's candidate has 34 for margin. By the density of
sg13g2_buf_8 (11 fingers in 13 sites) that is about 40 sites, against about
20 sites a jms_enbuf_8 in the plan's row 8, which must hold three. This
stands in signoff/pending as plan:review:enbuf_size.

Skew between the driver's outputs
---------------------------------

Run csel_final (commit 8581bd9), study netlist, driver of first 8, middle 6
and output 10 fingers, with the transmission gate changed:

====  ===============  ========  =====  ======  ======
Gate  Corner           Library   Ratio  Skew    Skew
                       (GHz)            rise    fall
                                        (ps)    (ps)
====  ===============  ========  =====  ======  ======
4     typ_1p20V_25C    4.110     1.109  4.0     -7.0
4     slow_1p08V_125C  2.705     1.172  5.4     -10.7
4     fast_1p32V_m40C  6.197     1.065  1.1     -3.7
6     typ_1p20V_25C    4.508     1.216  10.7    3.4
6     slow_1p08V_125C  2.943     1.277  15.8    2.9
6     fast_1p32V_m40C  6.806     1.171  6.0     2.3
8     typ_1p20V_25C    4.624     1.247  13.8    7.6
8     slow_1p08V_125C  3.025     1.313  20.6    10.7
8     fast_1p32V_m40C  6.988     1.202  8.0     5.8
====  ===============  ========  =====  ======  ======

A wider gate speeds S more than it delays S_N, so the column gets faster
while the skew grows. Within this range the rate follows the slower output's
own edge rate, not the skew. The skew here is that of the candidate at the
csmux column's load. jms_enbuf_8 must also meet enbuf_skew (5 ps) at the
jms_tinv_4 column's load, which this bench does not hold, and every driver
that meets the toggle rate above skews by 15 ps or more on a rising S.

Kit column
----------

The plan's anchor for the kit's column is 2.52 GHz at the slow corner, by
search on plain kit netlists, with each sg13g2_mux2_1 loaded by the input of
sg13g2_einvn_4. This bench measures it as follows (commit 8581bd9).

==========================================  ===============  ========
Run                                         Corner           Kit
                                                             (GHz)
==========================================  ===============  ========
csel_final, extracted kit cells             typ_1p20V_25C    3.708
csel_final, extracted kit cells             slow_1p08V_125C  2.305
csel_final, extracted kit cells             fast_1p32V_m40C  5.814
csel_plain (``-kit plain``)                 typ_1p20V_25C    3.597
csel_plain (``-kit plain``)                 slow_1p08V_125C  2.308
csel_plain (``-kit plain``)                 fast_1p32V_m40C  5.469
csel_plain_nobus (``-kit plain``, 1 fF      slow_1p08V_125C  2.002
on each sg13g2_einvn_4 output)
==========================================  ===============  ========

On plain netlists the kit's column reaches 2.31 GHz at the slow corner here,
8% below the plan's figure, and the extracted cells agree within 0.2%. With
the bus drivers' outputs left almost unloaded, the Miller charge of their
inputs grows and the rate falls to 2.00 GHz, so the bus load does not explain
the difference. The plan's bench is not in this repository, and which of its
settings differs (input drive, ramp, loads, the judged half periods) is not
known. The floor of 2.75 GHz is therefore 1.19 times the kit's column as
measured here, not 1.1 times.
