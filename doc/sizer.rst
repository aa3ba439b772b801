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
junction (taken equal to its drain junction, Cdd less Cgd) and the wiring.
The output node carries cload, the pair's Cdd less Cgd, half the load
resistors' substrate capacitance and the wiring.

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
  the source nets along the pair and the tail rows.

With ``layout = False`` (``sizer.predict``) the same evaluation leaves out the
wiring and the drawn capacitances and stands for the schematic.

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
(at the widest drawable finger) on a grid of the flatness band and 1 GHz. The
best 40 candidates then get their split and the whole response (bandwidth and
peak frequency on a 100-per-decade grid). The best of them is refined over
the load length and RS in 0.1 um steps (21 each) and the MIM side in 0.25 um
steps (9), with its split held.

The split is chosen among the splits of the pair's width that the
common-centroid row can draw: a whole number of fingers in units of four,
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

``python3 -m tayfin size --kit sky130`` on one core (``taskset -c 0``) judges
868 833 candidates at 42 points (14 corners, each at the specification's vcm
and at 1.1 and 1.3 V) in 77 s: 864 864 in the coarse pass, 40 shortlisted and
3969 refinement steps. The IHP search judges 1 866 753 candidates at 21
points in 70 s on the same machine with other work running.

The SKY130 design
-----------------

The run above wrote these sizes (``design/sky130/ctle.sizes.toml``):

=========  =============================================  ==================================
Device     Size                                           Hand sizing
=========  =============================================  ==================================
M1, M2     96 fingers of 2 um, L = 0.15 um (192 um)       16 fingers of 6 um, L = 0.25 um
M3, M4     36 fingers of 8 um, L = 0.5 um                 28 fingers of 8 um, L = 0.5 um
M5         2 fingers of 8 um                              as the sizer
RD1, RD2   4 units of 5.73 by 16.8 um                     2 units of 5.73 by 12.3 um
RS         5.73 by 9.8 um                                 5.73 by 5.7 um
CS         2 MIM units of 12.25 by 12.25 um               4 units of 12.5 by 12.5 um
=========  =============================================  ==================================

The sizer moves to a heavier degeneration (D of about 7 at tt 27 C against
about 4), which widens the window between the peaking and the flatness rows
at the cost of DC gain, and to the kit's shortest length, where the pair's
fT is highest. Its candidate splits at 192 um, at the pair's bias at
tt 27 C:

================  ====  ======  ======  ======  ========  ========  ======  =========  ==========
Split             N_F   W_F um  Rg ohm  fT GHz  fmax GHz  NFmin dB  VIP3 V  stage GHz  offset mV
================  ====  ======  ======  ======  ========  ========  ======  =========  ==========
12x16             16    12      96.08   15.70   10.23     3.012     0.716   1.808      3.454
8x24              24    8       46.39   15.59   14.65     2.404     0.718   2.381      3.438
6x32              32    6       28.29   15.97   19.03     2.080     0.785   2.744      3.439
4x48              48    4       14.77   16.26   26.63     1.769     0.701   3.011      3.580
2x96 (chosen)     96    2       6.15    15.31   39.48     1.478     0.780   3.133      3.626
1.5x128           128   1.5     4.97    14.73   42.72     1.409     0.796   3.082      3.797
================  ====  ======  ======  ======  ========  ========  ======  =========  ==========

The predicted offset sigma is 3.585 mV (pair 1.591, tail 2.972 and load
1.219 mV). The smallest margins of the search are 8.8 % on the supply
current at vcm + 100 mV and on peaking at vcm - 100 mV, 9.0 % on flatness at
vcm + 100 mV and 10.4 % on the offset target.

The design comes from repeating four steps: size, lay out, extract, and
write the wiring from the extraction. The first run, with the wiring of the
hand-sized layout, chose 28 tail fingers. Its layout carried 129 fF of output
wiring where the hand-sized one had 37 fF, and the next run chose 36 tail
fingers. With the wiring of that layout, held as fixed capacitances, the run
after it went back to 28 fingers, so the wiring was then taken per um of the
rows it runs along. The next run kept 36 fingers and moved RS by 0.2 um and
the loads by 0.1 um. After its layout and extraction, the run after that wrote
the same file again, so the committed sizes and ``ctle.parasitics.toml`` come
from each other.

Against the block
-----------------

The sizer's predictions are held to ``signoff sim signoff/ctle_sky130.toml ac
--schematic`` at every corner and vcm point by ``tayfin predict`` (and
``tests/test_sizer.py``), with the request's tolerances of 1.5 dB of DC gain
and 25 % of peak frequency. On the committed design the largest errors are
+0.23 dB of DC gain at ss_85 vcm=1.1 and -12.9 % of peak frequency at
ss_85_1p71v_low.

Against the extracted netlist of the same sign-off run
(``signoff run signoff/ctle_sky130.toml``, SIGNOFF PASS), the layout
prediction errs by -0.22 to +0.08 dB of DC gain, -0.69 to -0.17 dB of peaking,
+4 to +9 % of bandwidth, +0.07 to +0.12 mA of supply current and -0.21 to
+0.42 dB of flatness, over all 42 points. The peaking is always predicted
low, so the sizer's peaking margin is a floor. The flatness error changes sign
with the passives, and its largest positive error lies at low passives, where
flatness is least.

Every row's worst figure over the corners after extraction, with its margin:

=====================  ==========  =======================  ===============  =======================  ===============
Row                    Limit       Sizer                    Corner           Hand sizing              Corner
=====================  ==========  =======================  ===============  =======================  ===============
dc_gain                -6 dB       -3.81 dB (2.19)          ss_85_1p71v_low  1.75 dB (7.75)           ss_85_1p71v_low
peaking                6 dB        7.29 dB (1.29)           ff_0             6.76 dB (0.76)           ss_85_1p71v_low
bandwidth              2 GHz       4.31 GHz (2.31)          ss_85            3.44 GHz (1.44)          ss_85
supply_current         4 mA        3.52 mA (0.48)           ff_85            2.71 mA (1.29)           ff_85
flatness               3 dB        2.18 dB (0.82)           ss_85            2.36 dB (0.64)           ff_0_1p89v_high
dc_gain_vcm            -6 dB       -3.96 dB (2.04)          ss_85_1p71v_low  1.67 dB (7.67)           ss_85_1p71v_low
peaking_vcm            6 dB        7.14 dB (1.14)           ss_85_1p71v_low  6.45 dB (0.45)           ss_85_1p71v_low
bandwidth_vcm          2 GHz       4.24 GHz (2.24)          ss_85            3.43 GHz (1.43)          ss_85
supply_current_vcm     4 mA        3.57 mA (0.43)           ff_85            2.76 mA (1.24)           ff_85
flatness_vcm           3 dB        2.32 dB (0.68)           ss_85            2.44 dB (0.56)           ff_0_1p89v_high
offset_sigma           5 mV        3.48 mV (1.52)           tt_27            2.30 mV (2.70)           tt_27
offset_3sigma          15 mV       10.82 mV (4.18)          tt_27            -7.18 mV (7.82)          tt_27
offset_systematic      0.5 mV      0.48 mV (0.02)           ss_85_1p71v_low  0.17 mV (0.33)           ss_85_1p71v_low
common_mode            -40 dB      -45.7 dB (5.7)           ff_0_1p89v_high  -52.0 dB (12.0)          ff_0_1p89v_high
area                   20000 um2   8631 um2                                  5015 um2
=====================  ==========  =======================  ===============  =======================  ===============

The sizer's column is the sign-off run ``signoff run signoff/ctle_sky130.toml``
of the committed design (SIGNOFF PASS, six of six faults caught), the vcm
rows at 1.1 and 1.3 V. The hand sizing's ac rows are from ``signoff sim
signoff/ctle_sky130.toml ac`` on the extracted netlist of the hand-sized layout
(``tests/cases/ctle_hand.sizes.toml``), run before the block was re-sized, and
agree with its last sign-off run. Its offset rows, systematic offset, common
mode and area are those of that sign-off run, from the user guide "CTLE hand
sizing for SKY130", section "Sign-off figures".

The sizer's block trades 5.6 dB of DC gain and 0.8 mA of supply current for
0.5 to 0.7 dB more peaking margin and 0.1 to 0.2 dB more flatness margin, and
its offset sigma rises from 2.3 to 3.5 mV with the heavier degeneration. Its
systematic offset is the row with the least margin. The long pair row (96
fingers a device) runs the tail current along 85 um of source bus, and the
loads had to be placed above their own pair units and fed from a metal4
trunk before the row was met (``layout/sky130/ctle.tcl``, section "Loads").
Over 500 samples of the extracted netlist (``make mc500``, seed 20261225) the
re-sized block gives 3.493 mV of offset sigma and a mean of +0.539 mV (user
guide "Benches", section "Offset over 500 samples"), against the 3.585 mV the
sizer predicts.

IHP SG13G2
----------

``python3 -m tayfin size --kit ihp`` writes ``design/ihp/ctle.sizes.toml``:
16 fingers of 4.5 um at L = 0.18 um, 28 tail fingers, loads of four units of
4 by 16.3 um, RS of 4 by 10.9 um and six MIM units of 9.5 um, with a
predicted offset sigma of 3.30 mV and a smallest margin of 15.7 % (peaking
at vcm - 100 mV). The split 4.5x16 is interior (stage bandwidth 5.133 GHz
against 5.095 and 5.052 GHz beside it). The rows come from
``signoff/ctle_ihp.toml``, which holds the project's own rows for IHP with
vcm at 0.8 and 1.0 V. IHP has no layout yet, so the prediction carries no
wiring, and the IHP schematic, benches and prediction check are pending
(``tayfin:ihp_sizer_check``).

Offset check
------------

You run the check of the prediction with::

    make check-offset

It runs ``python3 -m tayfin.offset_check`` on two test cases in
``tests/cases/``. Both are the sizer's design of an earlier run (28 tail
fingers, RS 10.8 um) with only the RS length changed, so that the predicted D is 2.49 (``ctle_offset_d2p5``, RS 1.5 um) and 3.98
(``ctle_offset_d4``, RS 4.4 um). For each case the schematic is written by
``tayfin.schematic``, netlisted with xschem as ``make netlist`` does, and
simulated with the offset bench in 40 mismatch samples (seeds 3001 to 3040).
The samples use the model lines of a sign-off mismatch sample and the corner
tt_27 of ``signoff/ctle_sky130.limits.toml``. Every sample also saves the
drain currents of M1 to M4 and the load resistances at Vdiff = 0. The
per-sample values are written to ``build/offset_check/<case>/samples.csv``.

The offset of the samples is fitted by least squares on dI/I and dR/R with an
intercept. The tail and load terms are the measured sigma times the predicted
weight, so their error is that of the sigma. The pair residual is the sigma of
the offset less the two fitted parts, counted with the three fitted
constants. As a second simulation, the weights are also solved from two runs
on the nominal models, with 10 uA drawn from the M1 source node and from the
M1 output node.

The limits are given in the table below, as the distance of the measured
figure from the prediction. Each figure outside its limit is printed as a
``MISS`` line, and the check then returns non-zero.

=============================  =========
Figure                         Limit
=============================  =========
tail and load weights          25 %
tail and load terms            25 %
total sigma                    25 %
pair residual                  40 %
sigma of dI/I and of dR/R      reported
=============================  =========

The pair residual is held to 40 % only. The schematic draws each pair device
as one instance with nf fingers, and the model sets its threshold mismatch
from the total width, while the prediction is made per finger (finding R5 of
the design review). The residual is therefore expected below the prediction.

Figures of the offset check
---------------------------

The table holds the figures of a ``make check-offset`` run. The standard
errors of the measured sigma are about 11 % of it. Those of the fitted
weights are 23 mV for the tail in both cases, and 95 mV and 93 mV for the
load.

=======================  ====  =========  ========  ======  =========  ========  ======
Figure                   Unit  D 2.5      Measured  Error   D 4        Measured  Error
=======================  ====  =========  ========  ======  =========  ========  ======
sigma(dI/I), M3 to M4    %     0.5857     0.7036    +20.1%  0.5857     0.7020    +19.9%
sigma(dR/R), RD1 to RD2  %     0.1828     0.1724    -5.7%   0.1828     0.1724    -5.7%
tail weight              mV    121.7      117.6     -3.3%   243.5      239.0     -1.9%
load weight              mV    203.3      129.8     -36.2%  325.2      249.8     -23.2%
tail term                mV    0.7126     0.8560    +20.1%  1.426      1.709     +19.9%
load term                mV    0.3717     0.3505    -5.7%   0.5944     0.5605    -5.7%
pair residual            mV    1.590      1.025     -35.5%  1.590      1.001     -37.0%
total sigma              mV    1.782      1.326     -25.6%  2.217      2.012     -9.2%
injected tail weight     mV    121.7      121.0     -0.6%   243.5      242.1     -0.6%
injected load weight     mV    203.3      186.0     -8.5%   325.2      305.9     -5.9%
=======================  ====  =========  ========  ======  =========  ========  ======

The D 4 case keeps every limit. The D 2.5 case misses the load weight and the
total sigma, so the check returns non-zero. At D 2.5 the load term is
0.37 mV of the 1.78 mV predicted, so the 40 samples fix its weight only to
95 mV. The injected currents give a load weight 8.5 % below the prediction. The total
sigma is low because the pair residual is, as finding R5 expects.

With 200 samples (``python3 -m tayfin.offset_check --samples 200 --work
build/offset_check_200``, seeds 3001 to 3200) both cases keep every limit.

=================  =========  =========
Figure             D 2.5      D 4
=================  =========  =========
sigma(dI/I)        +7.1%      +6.9%
sigma(dR/R)        -6.2%      -6.2%
tail weight        -0.7%      -0.3%
load weight        -8.7%      -6.0%
pair residual      -23.0%     -24.6%
total sigma        -17.5%     -9.7%
=================  =========  =========

Note that RS is 1.5 um long in the D 2.5 case, below the 2 um shortest
length of the passives table and of the sizer's RS range. Its resistance in
the prediction is taken from the table's fitted head and body form beyond
the table.
