CTLE sizer
==========

``tayfin size`` picks every size of the CTLE from the kit's own tables: the
pair's length, width and finger split, the tail current (as tail fingers
mirroring the bias diode), the loads and the RC degeneration. It writes
``design/<kit>/ctle.sizes.toml``, from which the schematic and the layout are
built. The SKY130 block in this repository is the sizer's output::

    python3 -m tayfin size --kit sky130
    python3 -m tayfin size --kit ihp

``make sizes`` writes the same file into ``build/sizer/``, and the sign-off
run holds the committed sizes equal to it (a ``[[rebuilt]]`` entry), so a
change of the tables, the specification or the sizer that moves the design
fails CI until you commit the new sizes and rebuild the block.

Model of the block
------------------

Each candidate is a half circuit solved by nodal analysis at its source and
output nodes (``tayfin.ctle.Stage``): the pair's gm, gmb, gds, Cgs and Cgd,
RS/2 in parallel with the tail's output resistance, 2 CS, and the node
capacitances. The source node carries the tail's Cdd, the pair's source
junction (taken as its drain junction, Cdd less Cgd, with the source's own
finger correction below) and the wiring. The output node carries cload, the
pair's Cdd less Cgd, half the load resistors' substrate capacitance and the
wiring.

The bias point is solved together for the diode, the tails and the pair
(``tayfin.ctle.solve_bias``): the tails copy the diode's VGS at their own VDS,
which is the pair's source voltage, and the pair's VGS at its current and its
own VSB sets that source. Devices come from the ``gmid`` table of the point's
process and temperature, passives from the ``passives`` table of the point's
own corner, so RS, RD and CS follow each corner's res and cap files.

The layout's share is taken from drawn data, not from factors:

- the pair's gm, gmb, gds and capacitances are scaled by the ratio of the
  drawn split (``splits`` table, Magic extraction of the split at the same
  current density) to the ``gmid`` table's single 4 um finger, which also
  removes the model-bin difference between 4 um and the chosen finger;
- the wiring of the output and source nodes comes from the last extraction
  of the block (``design/<kit>/ctle.parasitics.toml``, written by
  ``python3 -m tayfin.parasitics`` from the sign-off run's extracted netlist),
  per um of the rows the nets run along: the output buses along the pair row,
  the source nets along the pair and the tail rows. The pair row is counted
  as the layout draws it, each unit of four fingers on its own island with
  three dummy units and the gaps between the islands, so that the wiring of
  one drawn block scales truly to candidates of another finger count.

The ``gmid`` table characterises one finger with a drain and a source of its
own, while the schematic and the layout draw the pair and the tails in many
fingers, where adjacent fingers share a diffusion. Scaled by width, the
single finger overstates the junction capacitance by about 30 % on SKY130.
The ``junctions`` table (user guide "Characterisation", section "Junctions of
multi-finger instances") holds the model's own Cdd and Css of multi-finger
instances, and the sizer adds their difference from the single finger at
each node's own junction voltage: to the tails' Cdd at VDS, and in the
schematic view to the pair's drain at its output voltage and to its source
at VSB. The drawn split already carries the pair's junctions in the layout
view.

Two views
---------

Every candidate is judged in two views at every corner and vcm point, and
must meet every row in both:

==========  ================================================  =====================================
View        Pair capacitances                                 Wiring
==========  ================================================  =====================================
schematic   the model's, with the junction correction above   none, as ``signoff sim --schematic``
layout      the drawn split's                                 the last extraction, per um of rows
==========  ================================================  =====================================

Both views keep the drawn split's gm, gmb and gds, the same bias point and
the same split, which is chosen from the layout view. A row's margin is the
smaller of its two margins, so the block holds its peaking on the MIM, whose
corners vary, and not on wiring capacitance, which no corner moves. The
sizes file gives the predictions of both views as ``[prediction.schematic.*]``
and ``[prediction.layout.*]``, and ``worst_view`` names the view of the
smallest margin. ``sizer.predict`` evaluates one view of a sizes file.

Rows, corners and margins
-------------------------

The sizer reads the rows from ``signoff/ctle_<kit>.limits.toml`` and the
project's own rows from ``signoff/ctle_<kit>.toml``, and the corners from both.
It predicts the rows of ``ac.dc_gain_db``, ``ac.peaking_db``, ``ac.bw_ghz``,
``ac.idd_ma`` and ``ac.flat_db`` at every corner, the swept rows at their
``vcm`` values, and the offset rows at the first typical corner. It refuses a
configuration that lacks any of these or the offset sigma row. Polarity,
systematic offset, common mode and the stretch rows are set by the wiring of
the drawing and are not predicted.

Every margin is a fraction of its limit, and a margin in dB is the ratio it
stands for (0.5 dB above 6 dB of peaking is 5.9 %). The offset sigma row is
held at 4.0 mV, the design target, while its limit stays 5 mV, because a
40-sample draw passes the 3sigma row reliably only below about 4.0 mV. A
candidate whose tail or pair has VDS below VDSAT (taken as 2 ID/gm, at least
0.1 V) at any point is set aside. The candidate with the largest smallest
margin over every row and point is kept.

Offset is the root sum of three terms at tt 27 C, each from the mismatch
tables at the candidate's own finger width (a side of N fingers scales the
table's four-finger sigma by sqrt(4/N)):

==========  ===========================================  ==========================================
Term        Mismatch                                     Weight to the input
==========  ===========================================  ==========================================
Pair        sigma of dVGS, M1 to M2                      1
Tail        sigma of dI/I, M3 to M4                      ID (RS/2 in parallel with the tail) (gm + gmb + gds)/gm
Load        sigma of dR/R, RD1 to RD2, head and body     ID RD over the DC gain
==========  ===========================================  ==========================================

The two weights are (ID/gm)(D - 1) and (ID/gm) D when gmb and gds vanish,
with D = 1 + gm RS/2. At L = 0.15 um the pair's gds raises both weights by
about 30 % (1 + RD gds), so they are kept in full.

Search
------

The search runs at every pair length of the split table (0.15, 0.18 and
0.25 um on SKY130) over a coarse grid, then finishes the best candidates and
refines the best of them:

=========================  =========================================================
Variable                   SKY130 coarse grid
=========================  =========================================================
Pair width                 48, 72, 96, 120, 144, 192 um per device
Tail fingers               12 to 40 in steps of 4, 8 um wide, L = 0.5 um (diode: 2)
Loads                      5.73 um wide (the drawn row's only width), 2 or 4 units,
                           6 to 30 um in steps of 2 um
RS                         5.73 um wide, 2 to 12 um in steps of 1 um
CS                         2, 4 or 6 square MIM units, 8 to 20 um in steps of 2 um
=========================  =========================================================

The coarse pass judges DC gain, peaking, flatness, supply current and offset
(at the widest drawable finger) on a grid of the flatness band and 1 GHz, in
both views. The
best 40 candidates then get their split and the whole response (bandwidth and
peak frequency on a 100-per-decade grid). The best of them is refined over
the load length and RS in 0.1 um steps (21 each) and the MIM side in 0.25 um
steps (9), with its split held.

The split is chosen among the splits of the pair's width that the
common-centroid row can draw: a number of fingers that fills groups of eight
units of four fingers in both devices (a multiple of 16),
inside the mismatch table's finger widths (1.5 to 12 um on SKY130) and at
least 0.05 um off the model's bin edges (0.42, 0.55, 1, 3, 5 and 7 um).
Those that keep the offset target are ranked by the pair's stage bandwidth
from open-circuit time constants (``tayfin.split``), which carries Rg with
its strap, the drawn Cgs and Cgd, and the drawn Cdd on the load. fmax alone
rises to the narrowest finger on SKY130 (user guide "Gate resistance"), so it
would always pick the end of the range. The split table must be drawn, and must
hold the candidate's own length, or the split is refused. A candidate whose
best split sits at either end of its drawable range is set aside, and the
committed design's split is held by ``make check-split``.

``python3 -m tayfin size --kit sky130`` judges 868 833 candidates at 45
points (15 corners, each at the specification's vcm and at 1.1 and 1.3 V) in
both views in 227 s of processor time: 864 864 in the coarse pass, 40
shortlisted and 3969 refinement steps. The IHP search judges 1 866 753
candidates at 21 points in 211 s. Both figures are from runs on a machine
with other simulations running.

The SKY130 design
-----------------

The run above wrote these sizes (``design/sky130/ctle.sizes.toml``). The
middle column is the block before the pair and loads were interleaved
(e69b661), and the last the sizer's block when it judged the layout view
only, kept as ``tests/cases/ctle_d3c5e4a.sizes.toml``:

=========  ===========================================  ======================  ===========================
Device     Size                                         e69b661                 Layout view only
=========  ===========================================  ======================  ===========================
M1, M2     96 fingers of 2 um, L = 0.15 um (192 um)     as now                  as now
M3, M4     28 fingers of 8 um, L = 0.5 um               20 fingers              36 fingers
M5         2 fingers of 8 um                            as now                  as now
RD1, RD2   4 units of 5.73 by 16.4 um                   5.73 by 16.7 um         5.73 by 16.8 um
RS         5.73 by 6.4 um                               5.73 by 6.5 um          5.73 by 9.8 um
CS         2 MIM units of 17 by 17 um                   17.25 by 17.25 um       12.25 by 12.25 um
=========  ===========================================  ======================  ===========================

The schematic view moved the design to a larger MIM and a shorter RS, so the
zero is set by the MIM. The interleaved block draws 2.8 mA of supply
current, against 2.0 mA on e69b661 and 3.5 mA on the layout-only block. Its candidate
splits at 192 um, at the pair's bias at tt 27 C (``python3 -m tayfin size
--kit sky130 --check-split``):

================  ====  ======  ======  ======  ========  ========  ======  =========  ==========
Split             N_F   W_F um  Rg ohm  fT GHz  fmax GHz  NFmin dB  VIP3 V  stage GHz  offset mV
================  ====  ======  ======  ======  ========  ========  ======  =========  ==========
12x16             16    12      96.08   13.12   9.38      3.195     0.586   1.761      2.336
6x32              32    6       28.29   13.41   17.50     2.177     0.629   2.548      2.314
4x48              48    4       14.77   13.55   24.37     1.840     0.572   2.759      2.520
2x96 (chosen)     96    2       6.15    12.82   36.24     1.522     0.616   2.840      2.583
1.5x128           128   1.5     4.97    12.38   39.28     1.444     0.628   2.792      2.816
================  ====  ======  ======  ======  ========  ========  ======  =========  ==========

The predicted offset sigma is 2.591 mV in the layout view (pair 1.590, tail
1.902 and load 0.753 mV) and 2.232 mV in the schematic view (pair 1.119 and
tail 1.779 mV), where each device is one instance of all its fingers. The smallest margin of the search is 6.9 % on peaking at
vcm - 100 mV in the schematic view.

The design comes from repeating four steps: size, lay out, extract
(``signoff extract signoff/ctle_sky130.toml``), and write the wiring from the
extraction (``python3 -m tayfin.parasitics --netlist build/extracted/ctle.spice``).
The interleaved layout (user guide "CTLE layout, SKY130") took three rounds:

- With the row counted as 2 N fingers at the gate pitch, the runs
  alternated between 96 pair fingers in units of four (24 tail fingers) and
  72 fingers in units of two (16 tail fingers). The wiring per um of one
  drawing did not hold for the other, because units of two need more
  islands, gaps and source strips per finger.
- With the row counted as drawn, the 72-finger block's wiring, 306 fF of
  source wiring a half circuit, was within 1 % of what the 96-finger
  drawing predicted for it, but the output wiring per um still differed by
  12 %, and the runs still alternated, now at margins of 6.1 and 6.6 %.
- With the pair counts held to multiples of 16, every candidate is drawn in
  units of four. From the 96-finger block the next run moved the loads from
  16.8 to 16.4 um, and the run after it wrote the same devices.

The block's source wiring is 348 fF per half circuit and its output wiring
156 fF, against 417 and 129 fF on the previous block (e69b661), whose pair
row was shorter.

Against the block
-----------------

``tayfin predict`` holds the predictions of both views against ``signoff sim
signoff/ctle_sky130.toml ac``, on the schematic (``--schematic``) and on the
extracted netlist, at all 45 points, within 1.5 dB of DC gain and 25 % of
peak frequency. It prints every point and marks each
miss. On the committed design (``python3 -m tayfin predict --kit sky130``)
no point misses:

==========  ==================  ==================  ==================
View        DC gain             Peak frequency      Peaking
==========  ==================  ==================  ==================
schematic   -0.09 to +0.15 dB   -1.7 to +2.3 %      -0.26 to 0.00 dB
layout      0.00 to +0.28 dB    +1.2 to +5.3 %      -0.50 to -0.31 dB
==========  ==================  ==================  ==================

The errors are prediction less simulation. The ac bench finds its peak on a
grid of 100 points a decade, 2.3 % apart, so the schematic view's peak
frequency agrees to within that grid.

Before the junction correction the peak frequency was predicted low at every
point, by 8.3 to 12.9 % on the schematic of the layout-only block. The
cause is the diffusion of the multi-finger devices. Measured at the block's
bias at tt 27 C, the 96-finger pair has 49 fF of drain junction and 33 fF of
source junction, where the single 4 um finger of the ``gmid`` table, scaled
to 192 um, gives 78 fF and 73 fF, and the 36-finger tail has 57 fF less
drain capacitance than the scaled single finger. The output pole and the
degeneration pole were therefore predicted low. With the ``junctions``
table the schematic view of the same block lies within -1.1 to +1.7 % of
its schematic at its 42 points.

The remaining peaking error is low in both views, so the sizer's peaking
margin is a floor. Three known parts of it are left in the model. The
table's Cgs is Cgg less Cgd, which also holds the gate-to-bulk capacitance
(about 42 fF of the 180 fF on the pair of e69b661), and the half circuit
places all of it between gate and source. On that block the drawn split's
gm was 4 % above the schematic's at tt 27 C (24.8 against 23.8 mS) and its
gds 10 % below, because the bias point is solved on the table's 4 um
finger; set to the schematic's values, the two together moved the predicted
peaking by less than 0.1 dB. The drawn split of the ``splits`` table is one
island of N_F fingers, while the block draws islands of four, each with a
source strip of its own at both ends: 72 source strips a device against
49, whose junction the layout view does not count. Most of the remaining
error is not yet explained.

Every row's worst figure over the corners, with its margin in the row's unit,
on the extracted netlist (``signoff run signoff/ctle_sky130.toml``, SIGNOFF
PASS, seven of seven faults caught) and on the schematic (``make
check-schematic``), the vcm rows at 1.1 and 1.3 V:

====================  ==========  ==========================  ====================  ==========================  ====================
Row                   Limit       Extracted                   Corner                Schematic                   Corner
====================  ==========  ==========================  ====================  ==========================  ====================
dc_gain               -6 dB       -2.21 dB (3.79)             ss_85_1p71v_low       -2.10 dB (3.90)             ss_85_1p71v_low
peaking               6 dB        7.22 dB (1.22)              ss_85_1p71v_low       6.90 dB (0.90)              ff_85
bandwidth             2 GHz       3.16 GHz (1.16)             ss_85_1p89v_high      5.88 GHz (3.88)             ss_85
supply_current        4 mA        2.77 mA (1.23)              ff_85                 2.79 mA (1.21)              ff_85
flatness              3 dB        2.57 dB (0.43)              ss_85_1p89v_high      2.29 dB (0.71)              ss_85_1p89v_high
dc_gain_vcm           -6 dB       -2.27 dB (3.73)             ss_85_1p71v_low 1.3   -2.14 dB (3.86)             ss_85_1p71v_low 1.3
peaking_vcm           6 dB        7.06 dB (1.06)              ss_85_1p71v_low 1.1   6.84 dB (0.84)              ss_85_1p71v_low 1.1
bandwidth_vcm         2 GHz       3.14 GHz (1.14)             ss_85_1p89v_high 1.1  5.80 GHz (3.80)             ss_85 1.1
supply_current_vcm    4 mA        2.81 mA (1.19)              ff_85 1.3             2.83 mA (1.17)              ff_85 1.3
flatness_vcm          3 dB        2.63 dB (0.37)              ss_85_1p89v_high 1.3  2.33 dB (0.67)              ss_85_1p89v_high 1.3
offset_sigma          5 mV        2.75 mV (2.25)              tt_27                 2.53 mV (2.47)              tt_27
offset_3sigma         15 mV       -8.74 mV (6.26)             tt_27                 -7.61 mV (7.39)             tt_27
offset_systematic     0.5 mV      0.097 mV (0.403)            ss_85                 0.000 mV (0.5)              every corner
common_mode           -40 dB      -45.3 dB (5.3)              ff_0_1p89v_high       -265 dB (225)               ss_0
polarity              0.5         1 (0.5)                     every corner          1 (0.5)                     every corner
area                  20000 um2   11693 um2                                         
====================  ==========  ==========================  ====================  ==========================  ====================

Extraction adds -0.36 to +0.44 dB of peaking (-0.43 to +0.44 dB with the vcm
points), against -0.06 to +0.65 dB on e69b661 and about 1.4 dB on the
layout-only block. It adds the most at ff and ss with low passives, and
takes the most away at ss with high passives:

====================  =========  =========  =======
Corner                Schematic  Extracted  Gap
====================  =========  =========  =======
tt_27                 8.428      8.498      +0.070
tt_0                  8.446      8.549      +0.103
tt_85                 8.396      8.389      -0.007
ss_0                  9.655      9.406      -0.248
ss_85                 9.600      9.245      -0.355
ff_0                  6.938      7.374      +0.437
ff_85                 6.898      7.223      +0.325
ff_0_1p89v_high       9.778      9.611      -0.167
ff_0_1p71v_high       9.648      9.464      -0.184
ff_85_1p71v_high      9.468      9.171      -0.297
ff_85_1p89v_high      9.581      9.294      -0.288
ss_0_1p89v_high       9.752      9.517      -0.234
ss_85_1p89v_high      9.685      9.339      -0.346
tt_27_1p8v_high       9.684      9.447      -0.237
ss_85_1p71v_low       6.941      7.216      +0.274
====================  =========  =========  =======

Peaking is in dB at 1 GHz, at each corner's own vcm, from the sign-off run
above and ``signoff sim signoff/ctle_sky130.toml ac --schematic``. The
flatness after extraction is the row with the least margin (0.43 dB at
ss_85_1p89v_high, 0.37 dB there at vcm 1.3 V, a project corner).

Over 500 samples of the extracted netlist with a seed other than CI's
(``make mc500 SEED=4242``) the block gives 2.431 mV of offset sigma and a
mean of +0.071 mV (3sigma span -7.223 to +7.365 mV), against the 2.591 mV
the sizer predicts for the layout view. The block of e69b661 gave 2.502 mV with the same seed,
against 2.362 mV predicted.

IHP SG13G2
----------

``python3 -m tayfin size --kit ihp`` writes ``design/ihp/ctle.sizes.toml``:
32 fingers of 4.5 um at L = 0.25 um, 28 tail fingers, loads of four units of
4 by 15.5 um, RS of 4 by 10.8 um and six MIM units of 10 um, with a
smallest margin of 13.7 % (flatness at vcm +-100 mV, layout view). The
predicted offset sigma is 3.02 mV in the layout view and 3.33 mV in the
schematic view, where the pair term is 1.18 mV against 0.84 mV, because IHP
draws one length spread for a whole instance. The design before the
schematic view took the instances table (32 x 4.5 um at L = 0.18 um, loads
of two units of 7.9 um) gives 4.07 mV in the schematic view, past the
4.0 mV design target. Its pair counts are held to multiples of 16 as on
SKY130, since the IHP pair row is to be drawn the same way. The split 4.5x32
is interior (stage bandwidth 3.495 GHz against 3.436 and 3.192 GHz beside
it). The rows come
from ``signoff/ctle_ihp.toml``, which holds the project's own rows for IHP
with vcm at 0.8 and 1.0 V. IHP has no layout yet, so its layout view carries
the drawn split without wiring, and the IHP schematic, benches and
prediction check are pending (``tayfin:ihp_sizer_check``).

Offset check
------------

You run the check of the prediction with::

    make check-offset

It runs ``python3 -m tayfin.offset_check`` on two test cases in
``tests/cases/``. Both are the sizer's design of an earlier run (28 tail
fingers, RS 10.8 um) with only the RS length changed, so that the predicted D is 2.49 (``ctle_offset_d2p5``, RS 1.5 um) and 3.98
(``ctle_offset_d4``, RS 4.4 um). For each case the schematic is written by
``tayfin.schematic``, netlisted with xschem as ``make netlist`` does, and
simulated with the offset bench in mismatch samples from seed 3001: 200 for
the D 4 case and 40 for the D 2.5 case. The samples use the model lines of
a sign-off mismatch sample and the corner tt_27 of
``signoff/ctle_sky130.limits.toml``. Every sample also saves the drain
currents of M1 to M4 and the load resistances at Vdiff = 0. The per-sample
values are written to ``build/offset_check/<case>/samples.csv``.

The prediction is that of the schematic view. The schematic draws each pair
device and each tail as one instance of all its fingers, and both kits set
the mismatch of an instance from its whole width and length. SKY130 scales
the threshold spread by factors in the instance's own w and w l, which are
1.33 times larger for one 2 um finger than for the 192 um instance. IHP
draws one length and width spread for the whole instance, which the fingers
of an extracted device average. The sizer therefore reads the pair and tail
terms of the schematic view from the instances table (pairs of single
instances of 8 to 128 fingers, 200 pairs a point, ``tables/<kit>/instances.npz``)
and those of the layout view from the mismatch table of single fingers, and
each view's offset row takes its own figure.

The offset of the samples is fitted by least squares on dI/I and dR/R with an
intercept. The tail and load terms are the measured sigma times the predicted
weight, so their error is that of the sigma. The pair residual is the sigma of
the offset less the two fitted parts, counted with the three fitted
constants. As a second simulation, the weights are also solved from two runs
on the nominal models, with 10 uA drawn from the M1 source node and from the
M1 output node.

Every figure is held within 25 % of its prediction, and sigma(dI/I) and
sigma(dR/R) are reported. Each figure outside its limit is printed as a
``MISS`` line, and the check then returns non-zero. At 200 samples the
standard error of the pair residual is 5 % of it, so a pair prediction off
by a factor of 2 lands at -50 % or +100 %, and ``tests/test_offset_check.py``
holds that both miss the limit by three standard errors or more.

Figures of the offset check
---------------------------

The table holds the figures of a ``make check-offset`` run.

=======================  ====  =========  ==========  ======  =========  ===========  ======
Figure                   Unit  D 2.5      40 samples  Error   D 4        200 samples  Error
=======================  ====  =========  ==========  ======  =========  ===========  ======
sigma(dI/I), M3 to M4    %     0.548      0.7036      +28.4%  0.548      0.6261       +14.2%
sigma(dR/R), RD1 to RD2  %     0.1828     0.1724      -5.7%   0.1828     0.1716       -6.2%
tail weight              mV    121.7      117.6       -3.3%   243.5      242.7        -0.3%
load weight              mV    203.3      129.8       -36.2%  325.2      305.6        -6.0%
tail term                mV    0.6667     0.856       +28.4%  1.334      1.524        +14.2%
load term                mV    0.3717     0.3505      -5.7%   0.5944     0.5578       -6.2%
pair residual            mV    1.119      1.025       -8.3%   1.119      1.199        +7.2%
total sigma              mV    1.354      1.326       -2.1%   1.840      2.001        +8.8%
injected tail weight     mV    121.7      121.0       -0.6%   243.5      242.1        -0.6%
injected load weight     mV    203.3      186.0       -8.5%   325.2      305.9        -5.9%
=======================  ====  =========  ==========  ======  =========  ===========  ======

The D 4 case keeps every limit. The D 2.5 case misses the load weight and
the tail term at 40 samples, so the check returns non-zero, and it stays a
listed miss (``tayfin:offset_check_d2p5``). At D 2.5 the load term is
0.37 mV of the 1.35 mV predicted, so 40 samples fix its weight only to
95 mV, and the injected currents give a load weight 8.5 % below the
prediction. The measured sigma(dI/I) lies 14 % above the prediction at
200 samples in both cases. The prediction takes the tails alone, at the
table's VDS of 0.3 V.

With 200 samples in both cases (``python3 -m tayfin.offset_check --samples
200 --work build/offset_check_200``) both keep every limit.

=================  =========  =========
Figure             D 2.5      D 4
=================  =========  =========
sigma(dI/I)        +14.5%     +14.2%
sigma(dR/R)        -6.2%      -6.2%
tail weight        -0.7%      -0.3%
load weight        -8.7%      -6.0%
tail term          +14.5%     +14.2%
pair residual      +9.5%      +7.2%
total sigma        +8.5%      +8.8%
=================  =========  =========

Before the instances table, the pair was predicted finger by finger in both
views, 1.590 mV against 1.001 mV measured at D 4 with 40 samples (-37 %),
and the pair limit was 40 %, which a prediction halved would still have
kept (+26 %).

Note that RS is 1.5 um long in the D 2.5 case, below the 2 um shortest
length of the passives table and of the sizer's RS range. Its resistance in
the prediction is taken from the table's fitted head and body form beyond
the table.
