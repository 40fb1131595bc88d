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
0.96 um NMOS and 1.24 um PMOS.

The candidate driver, csel_enbuf, is the schematic that jms_enbuf_8 is meant
to have. A first inverter makes A's complement. X takes it through an
always-on transmission gate to an output inverter, and X_N through a middle
inverter to its own, so both outputs are three stages from A.

How the figures were made
-------------------------

Every figure below comes from benches/csel/study.tcl, which runs the bench's
deck with plain ngspice at the corner's models, supply and temperature. The
deck is the one of commit 7702253, and the runs differ only in the settings
that each table gives. Unless a table says otherwise, the kit's cells are the
netlists that ``signoff extract`` writes (``-kit extracted``). The library's
cell is one of three netlists:

=============  ==============================================================
Netlist        What it holds
=============  ==============================================================
study          study_csmux.sp, with the finger count as a parameter. Its
               fingers are ng devices that share their inner node, and the
               kit's model gives them no more junction than that implies.
schematic      the committed schematic, one stack a finger, with the junction
               that the kit's model assumes for a lone device
extracted      the drawn cell as ``signoff extract`` writes it, with its
               wiring capacitance and the junction areas of the layout
=============  ==============================================================

Each run is named by its output folder under build/ and the options that
differ from the defaults of study.tcl.

Fingers of jms_csmux_2
----------------------

Run csel_final (``-out build/csel_final``), study netlist, driver of 10
output fingers (first 8, gate 6, middle 6):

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
fingers come close to the stretch ratio, but the csmux generator draws them in
20 sites against the bit row's budget of 14, so the cell keeps two fingers
(13 sites).

The study netlist flatters the cell. The same column with the committed
schematic (run csel_schematic, ``-library schematic``) and with the drawn
cell (run csel_extracted, ``-library extracted``) gives:

=========  ===============  ========  ========  =====
Netlist    Corner           Library   Kit       Ratio
                            (GHz)     (GHz)
=========  ===============  ========  ========  =====
schematic  typ_1p20V_25C    4.051     3.711     1.092
schematic  slow_1p08V_125C  2.617     2.304     1.136
schematic  fast_1p32V_m40C  6.187     5.812     1.064
extracted  typ_1p20V_25C    3.794     3.712     1.022
extracted  slow_1p08V_125C  2.455     2.303     1.066
extracted  fast_1p32V_m40C  5.790     5.799     0.998
=========  ===============  ========  ========  =====

From the study netlist to the schematic, each finger's inner node and XN
drain take the junction of a lone device, which costs 11% at the slow corner.
The layout costs another 6%. Its XN has three contact columns a row, two of
them unshared, and its Metal1 runs along both rows and up both side edges
(3.24 fF of wiring, 1.09 fF of it to A0). Its inner nodes are about twice the
minimum diffusion, because the data gates' poly contacts sit between each data
gate and its select gate. The sign-off run of the same commit printed the
extracted figures to four digits, as the study did.

Column driver
-------------

Run csel_sweep3 (``-corners slow_1p08V_125C -out build/csel_sweep3``), study
netlist with two fingers, slow corner. The finger counts are those of the
first inverter, the transmission gate, the middle inverter and each output
inverter. Skew is that of S_N less S at bit 0, on a rising and a falling S, in
the settling run.

=====  ====  ======  =====  =====  ========  =====  ======  ======
Name   Drive First   Gate   Middle Library   Ratio  Skew    Skew
                                   (GHz)            rise    fall
                                                    (ps)    (ps)
=====  ====  ======  =====  =====  ========  =====  ======  ======
b0     10    6       4      6      2.503     1.086  4.5     -13.0
b1     10    6       6      6      2.695     1.169  15.6    1.6
b4     10    6       5      5      2.742     1.190  19.4    3.2
b6     9     6       5      5      2.756     1.196  17.1    3.1
b5     10    6       6      4      2.899     1.257  32.0    17.5
b3     12    8       6      6      2.914     1.264  19.2    3.4
b2     10    8       6      6      2.943     1.277  15.8    2.9
b7     12    8       8      6      3.011     1.307  24.7    12.2
=====  ====  ======  =====  =====  ========  =====  ======  ======

The first inverter matters most. It drives the transmission gate with the
gate of one output inverter behind it, and the middle inverter, and with six
fingers it leaves the column 5 to 9% slower than with eight. A larger output
inverter than ten fingers brings little, because sg13g2_inv_4 then has more
to drive at the column's input. Driver b2 is the candidate in the deck, 36
fingers in all.

The same drivers with the drawn cell (run csel_extr_sweep, ``-library
extracted -corners slow_1p08V_125C``):

=====  ====  ======  =====  =====  ========  =====
Name   Drive First   Gate   Middle Library   Ratio
                                   (GHz)
=====  ====  ======  =====  =====  ========  =====
d8     8     8       6      6      2.436     1.058
b2     10    8       6      6      2.455     1.066
gate8  10    8       8      6      2.507     1.087
d12    12    8       8      6      2.516     1.092
d12m8  12    10      8      8      2.540     1.102
d14    14    10      8      8      2.541     1.102
=====  ====  ======  =====  =====  ========  =====

With the drawn cell the driver stops mattering above about 12 output fingers,
because XN's own load then limits the column. A driver of 26 fingers (run
csel_final, variant small: drive 8, first 4, gate 3, middle 3) gives ratios of
1.028, 1.088 and 0.998 at the typical, slow and fast corners on the study
netlist. By the density of sg13g2_buf_8 (11 fingers in 13 sites), the
36-finger candidate would take about 42 sites, against about 20 sites a
jms_enbuf_8 in the plan's row 8, which must hold three. This stands in
signoff/pending as plan:review:enbuf_size.

Skew between the driver's outputs
---------------------------------

Run csel_final, study netlist with two fingers, driver b2 with the
transmission gate changed:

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
own edge rate, not the skew. Note that the skew here is that of the candidate
at the csmux column's load. jms_enbuf_8 must also meet enbuf_skew (5 ps) at
the jms_tinv_4 column's load, which this bench does not hold.

Kit column
----------

The plan's anchor for the kit's column is 2.52 GHz at the slow corner, by
search on plain kit netlists, with each sg13g2_mux2_1 loaded by the input of
sg13g2_einvn_4. This bench measures it as follows.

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

Where the column stands
-----------------------

The drawn cell with the candidate driver b2 gives, in the ``signoff run
signoff/jms.toml`` of ``make test`` on commit ebf0a54:

===============  ========  ========  =====  =====
Corner           Library   Kit       Ratio  Runs
                 (GHz)     (GHz)
===============  ========  ========  =====  =====
typ_1p20V_25C    3.794     3.712     1.022  7
slow_1p08V_125C  2.455     2.303     1.066  7
fast_1p32V_m40C  5.790     5.799     0.998  7
===============  ========  ========  =====  =====

Both rows miss at every corner: csel_toggle by 11% at the slow corner, and
csel_kit_ratio at all three. The rows stay pending in any case, because they
are held on jms_slice8.
