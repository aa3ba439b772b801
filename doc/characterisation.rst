Characterisation
================

The sizer takes its device data from the kit's own models, never from a
datasheet. ``tayfin char`` simulates the input-pair device
(``sky130_fd_pr__nfet_01v8`` or ``sg13_lv_nmos``) over length, bias and
corner, the study's finger splits at a fixed total width, and pairs of devices
and resistors with mismatch, and writes four tables per kit into
``tables/<kit>/``. The tables are committed, so the sizer and CI read them
without running the full set.

Running it
----------

=================================================  ====================================================
Command                                            What it does
=================================================  ====================================================
``make char``                                      rebuilds every table of both kits in full
``tayfin char --kit sky130``                       rebuilds one kit (``ihp-sg13g2`` or ``ihp`` for IHP)
``tayfin char --kit sky130 --short``               runs the short form and holds it against the
                                                   committed tables (CI runs this)
``make check-char``                                holds fT, VIP3, gm, gds, gmb, Cgg and Cgd against
                                                   second simulations
``make plots``                                     draws the tables into ``build/plots/``
=================================================  ====================================================

``--jobs N`` sets the number of ngspice runs at a time, and the default is the
core count. Every run has its own folder under ``build/char/<kit>/`` (the
short form uses ``build/char/<kit>-short/``) holding the deck, the
``.spiceinit``, the log and the raw output, so you can repeat a failed run
with ``ngspice -b run.sp`` in its folder. Progress is printed as runs
finish.

One ngspice process serves one kit, corner and length (or one split, one
finger width or one resistor width), and the bias loops run inside
``.control``, so the model load is paid once per run. ngspice runs with one
thread (``set num_threads=1`` and ``OMP_NUM_THREADS=1``). The runs are started
by spicelib's ``SimRunner``. A run fails its table, with its folder named,
when ngspice exits with an error, when its log holds an error or a fatal model
check, when an output file is missing or holds a line that cannot be parsed,
or when a value is not finite.

The SKY130 runs use ``set ngbehavior=hsa``, as ``signoff`` does. Without it,
four 1.26 um fingers at L = 1 um and 0 C select a bin with a negative Vsat and
the model stops. ``tests/test_characterise.py`` keeps that case as a run that
must fail.

Tables
------

Each file is a compressed NumPy archive with one ``header`` record (JSON)
and one array per quantity. The header names the kit, the command that made
the table, the SHA-256 of every model file the runs read (the corner library,
every file it includes, and the OSDI models of IHP), the ngspice version,
the axes and the unit of each quantity. ``tayfin.tables.load`` refuses a file
that is missing, cannot be unpacked, has a header that is not JSON, lacks a
quantity, has a quantity of the wrong shape or holds a non-finite number.

==================  ===========================================  ======================================  ==========  ==========
File                Axes                                         Quantities                              SKY130      IHP
==================  ===========================================  ======================================  ==========  ==========
``gmid.npz``        corner (7), L (6), VSB (3), VDS (5), VGS     ID, gm, gmb, gds, Cgs, Cgd, Cgg, Cdd,   2140 kB     1430 kB
                                                                 fT, gm (DC), gm3, its noise, VIP3,
                                                                 unresolved flag
``splits.npz``      corner (7), split (4), VGS                   as ``gmid``                             108 kB      68 kB
``mismatch.npz``    L (6), finger width (6), bias (2), VGS       ID/W, sigma and mean of dVGS and of     206 kB      134 kB
                                                                 dI/I
``resistors.npz``   width (5 or 4), length (4)                   R, sigma and mean of dR/R, head R,      15 kB       3 kB
                                                                 sigma of the head and body parts
==================  ===========================================  ======================================  ==========  ==========

The sizes are those written by the ``make char`` run described in "Run
time". The grids are:

==========================  =====================================  =====================================
Axis                        SKY130                                 IHP SG13G2
==========================  =====================================  =====================================
Corners                     tt at 27, 0 and 85 C, ss and ff at     as SKY130, from the IHP
                            0 and 85 C, from the specification     specification
L (um)                      0.15, 0.18, 0.25, 0.35, 0.5, 1.0       0.13, 0.18, 0.25, 0.35, 0.5, 1.0
VGS                         0 to 1.8 V in 25 mV                    0 to 1.2 V in 25 mV
VDS (V)                     0.225, 0.45, 0.9, 1.35, 1.8            0.15, 0.3, 0.6, 0.9, 1.2
VSB (V)                     0, 0.3, 0.6                            0, 0.2, 0.4
Device of ``gmid``          one finger, W = 4 um                   one finger, W = 4 um
Splits at 72 um             2x36, 4x18, 6x12, 8x9 at L = 0.15 um   2x36, 4x18, 6x12, 8x9 at L = 0.13 um
Finger widths (mismatch)    1.5, 2, 4, 6, 9, 12 um                 1, 2, 3, 4.5, 6, 9 um
Resistor widths             0.35, 0.69, 1.41, 2.85, 5.73 um        0.5, 1, 2, 4 um
                            (``res_high_po``)                      (``rppd``)
Resistor lengths            2, 5, 10, 20 um                        2, 5, 10, 20 um
==========================  =====================================  =====================================

The VSB axis spans the pair's own source voltage, which is about 0.35 V on
both kits at the specification's input common mode. The sizer reads the table
by current density with ``tayfin.tables.lookup``, which interpolates in VSB
and VDS and in the logarithm of ID/W along VGS.

Small-signal values
-------------------

At each bias point of the coarse grid three AC analyses at 100 MHz drive the
gate, the drain and the bulk in turn, with the other terminals held. The
two-port admittances into the device give:

====================  =========================
Quantity              From
====================  =========================
gm                    Re(Y21)
gds                   Re(Y22)
gmb                   Re(Y2b), the drain current per bulk drive
Cgg                   Im(Y11)/w
Cgd                   -Im(Y12)/w
Cgs                   (Im(Y11) + Im(Y12))/w, so Cgs includes the gate-bulk part
Cdd                   Im(Y22)/w
fT                    gm/(2 pi (Cgs + Cgd))
====================  =========================

This is the same for BSIM4 and PSP. ID comes from a DC sweep on the same
grid. The SKY130 device is given the drain and source areas that the kit's
xschem symbol writes, so Cdd holds the junctions. At VGS near 0 on SKY130,
gmb at 100 MHz is slightly negative, from the model's body resistance network.
The value is stored as simulated.

gm3 and VIP3
------------

gm3 is the third derivative of ID with respect to VGS. A DC sweep with a 2 mV
step (``reltol=1e-6``, ``abstol=1e-15``) is fitted by least squares with a
cubic over plus and minus 20 mV of each coarse point, and gm3 is six times
the cubic coefficient. Within 20 mV of either end of the sweep the window is
shifted inwards so that it keeps its width. The same fit gives the DC gm.

The fit's own standard error of gm3, from its residuals, is stored as
``gm3_noise``. It contains the solver's noise and the part of the curve that a
cubic cannot follow, so it errs on the safe side. A point where abs(gm3) is at
or below its noise is flagged ``unresolved``, and its gm3 and VIP3 are kept.

VIP3 = sqrt(24 gm/abs(gm3)), with the DC gm, carries the sign of gm3. gm3 is
positive in weak inversion and negative in strong inversion. The change of
sign is the singularity of VIP3 in moderate inversion that "RF-CMOS
Performance Trends" shows in Section IV (its Fig. 4) and Section V-D, the
linearity sweet spot. VIP3 itself is defined in its Section II.
In the committed tables the sweet spot at tt 27 C, VDS = VDD/2 and VSB = 0
lies between 0.75 and 0.775 V at L = 0.15 um on SKY130, and between 0.65 and
0.675 V at L = 0.13 um on IHP. 53 of 45990 points on SKY130 and 39 of 30870 on
IHP are unresolved. Of these, 49 and 36 lie next to a change of sign of gm3
along VGS. The other four on SKY130 lie at VGS = 0 or 25 mV with 0.6 V of
body bias, where the drain current is about 2 pA. The other three on IHP lie
at VGS = 0.4 and 0.475 V with VDS = 1.2 V at tt 0 C, and at VGS = 1.2 V with
VDS = 0.15 V at ss 85 C. A gm3 and a noise that are both exactly zero would give no finite
VIP3, and fail the table.

Splits
------

The split table holds each split of "0.13-um RF CMOS and Varactors
Performance Optimization by Multiple Gate Layouts", Section III, at 72 um in
total, at minimum length, VDS = VDD/2 and VSB = 0, over the VGS grid at every
corner. It comes from the model alone, and the header says so with
``drawn = false``. On SKY130 the model hardly sees the split: at tt 27 C and
VGS = 0.9 V the four splits give Cgg from 90.66 to 90.69 fF. On IHP the PSP
model gives Cgg from 91.7 fF (8x9) to 103.6 fF (2x36) at VGS = 0.6 V. The
drawn splits' parasitics and gate resistance come with the gate-resistance
part, which stands in ``signoff/pending`` as ``tayfin:split_parasitics``, and
the sizer must refuse this table until then.

The IHP model states a valid width of 0.15 to 10 um per finger. The 2x36,
4x18 and 6x12 splits lie above it, so their IHP rows are extrapolations of
the model.

Mismatch
--------

The sky130 model scales its threshold mismatch with the instance's own width,
and Magic extracts each finger as a device of its own. The mismatch runs
therefore draw each side of a pair as four single-finger instances of the
candidate finger width, each behind its own ammeter, and 40 pairs per run.
Each run has a fixed seed (``.option seed``) set by its place in the grid, so
the short form repeats the same draw. The runs use the kit's mismatch
sections at tt 27 C (``tt_mm``, or ``mos_tt_mismatch`` with
``res_typ_mismatch``) and ``abstol=1e-13``. The PSP runs of IHP converge
slowly at VGS = 0 with ``abstol=1e-15``.

A 5 mV sweep of VGS at the pair's VDS (VDD/2) and at a tail's VDS (VDD/6)
gives both sides' currents. For each sample, dVGS is the current difference
over the mean gm of the pair, and dI/I the difference over the mean current.
The table holds their sigma and mean over the 40 samples on the 25 mV grid.
For a side of N_F fingers the sigma is the table's times sqrt(4/N_F),
because each finger is drawn independently. At L = 0.15 um and VGS = 0.9 V
on SKY130 the pair's sigma(dVGS) falls from 11.2 mV with 1.5 um fingers to
2.3 mV with 12 um fingers, four fingers a side.

Each resistor run holds 40 pairs at each of the four lengths of one width,
each resistor fed with 10 uA. The sky130 ``res_high_po`` model is a head
resistor and a body resistor in series, and the node between them is
probed, so the table gives the head and the body part of dR/R apart. With
5.73 um width and 10 um length the pair's sigma(dR/R) is 0.51 percent, of
which 0.33 is the head and 0.38 the body. IHP's ``rppd`` model draws its
mismatch (sheet resistance, width and length) on the whole resistor and has
no node between head and body, so the whole resistor is stored as body and
the head columns are zero.

Short form
----------

The short form runs 9 of the full set for each kit: the first and the last
corner of the specification at two lengths (the minimum and 0.5 um), the
2x36 and 8x9 splits at the first corner, pairs of the narrowest and the
widest finger at minimum length, and the widest resistor. It writes its
tables into ``build/char/<kit>-short/tables/`` and compares every quantity
at each of its points with the committed table. A quantity agrees when it
is within 1 percent of the committed value. gm3 may in addition differ by the
larger of the two fit noises, because it passes through zero, and VIP3 is
compared where both tables resolve gm3. The run prints the worst deviation of
each quantity and where it lies, and fails on any miss.

Second simulations
------------------

``make check-char`` (and ``tests/test_crosscheck.py``) compares each kind of
small-signal figure at one bias point per kit with a second, independent
simulation of the same device: minimum length, W = 4 um,
VGS = VDS = VDD/2, VSB = 0, tt 27 C. The table's value is computed by the
characterisation's own deck and reader, and the check passes when the ratio
lies within 15 percent of 1, so a factor of 2, a lost 2 pi or a swapped sign
fails.

fT is held against the frequency where the simulated current gain
abs(h21) = abs(i_d/i_g), from an AC sweep of 50 points a decade with the drain
shorted, falls through one. The feed-forward current through Cgd raises that
frequency above gm/(2 pi Cgg) by about 1/sqrt(1 - (Cgd/Cgg)^2), which is 2
percent on SKY130 and 8 percent on IHP at this bias.

VIP3 is held against a single-tone transient. The gate is driven with
A sin(wt) at 100 kHz, with 2000 steps a period and three periods, and the
in-phase fundamental and third harmonic of the drain current over the last
two periods give VIP3 = A sqrt(H1/H3), with the sign of gm3. Runs at 10 and
20 mV must show a third harmonic that grows with a slope of 3 within 0.15, or
the check is undecided and fails. A two-tone run would land at
sqrt(8 gm/gm3), a factor of sqrt(3) lower, and is not used. The ``[[fault]]``
entry ``gm3_times_4`` plants a gm3 four times too large, which halves VIP3,
and ``make check-vip3`` must fail on it.

gm, gds and gmb are held against DC steps of 5 mV either side of the bias on
the gate, the drain and the bulk. Cgg and Cgd are held against the gate
current of a slow 20 mV triangle (1 us an edge, 1 ns steps) on the gate and
then on the drain. The rising and falling edges are subtracted, so a steady
gate current drops out, and a swap of Cgs and Cgd fails the Cgd check.

========  ==========================  ============  ============  =======
Kit       Check                       Table         Second        Ratio
========  ==========================  ============  ============  =======
SKY130    fT against abs(h21)         41.67 GHz     45.28 GHz     1.087
SKY130    VIP3, single tone           -1.076 V      -1.075 V      0.999
SKY130    gm, DC step                 1.305 mS      1.304 mS      1.000
SKY130    gds, DC step                74.98 uS      74.98 uS      1.000
SKY130    gmb, DC step                209.9 uS      209.9 uS      1.000
SKY130    Cgg, gate ramp              4.983 fF      4.993 fF      1.002
SKY130    Cgd, drain ramp             0.9888 fF     0.9888 fF     1.000
IHP       fT against abs(h21)         23.58 GHz     26.49 GHz     1.123
IHP       VIP3, single tone           1.341 V       1.341 V       1.000
IHP       gm, DC step                 0.9562 mS     0.9563 mS     1.000
IHP       gds, DC step                51.90 uS      51.91 uS      1.000
IHP       gmb, DC step                112.5 uS      112.5 uS      1.000
IHP       Cgg, gate ramp              6.454 fF      6.486 fF      1.005
IHP       Cgd, drain ramp             2.432 fF      2.429 fF      0.999
========  ==========================  ============  ============  =======

The figures are from ``make check-char``. The derivative routine is held
against ``exp(2x) + sin(3x)``, whose third derivative is known, within 0.1
percent in ``tests/test_derivative.py``.

The mismatch tables are held against hand calculations from the kits' own
mismatch coefficients, read from the model files, in
``tests/test_characterise.py``. At VGS = 0.3 V, where dVGS is the threshold
difference, a pair of four-finger sides is expected at sqrt(2)/2 of one
finger's sigma(delvto). Over all lengths and finger widths the table's
geometric mean lies at 0.967 of the hand calculation on SKY130 (with the
model's width and length factors) and 1.002 on IHP. The SKY130 resistor
table lies at 0.965 of the hand calculation for the head part and 0.963 for
the body part. Each must lie within 10 percent. The IHP resistor mismatch is
computed inside the compiled ``r3_cmc`` model and has no hand calculation
here.

Run time
--------

==============================================================  ==========  ==========
Run                                                             SKY130      IHP
==============================================================  ==========  ==========
``make char``, 8 runs at a time on 8 cores (111 and 110 runs)   71 s        25 s
Short form, ``taskset -c 0,1 tayfin char --short --jobs 2``     19.5 s      5.1 s
==============================================================  ==========  ==========

Most of the SKY130 time is the model load of about 2.5 s in each run. The
IHP mismatch runs are the slowest of that kit, because 320 PSP instances
start from VGS = 0.

Plots
-----

``make plots`` writes, for each kit, ``<kit>_gmid.png`` (gm/ID against ID/W
per length), ``<kit>_ft.png`` (fT against ID/W per length),
``<kit>_vip3.png`` (abs(VIP3) against ID/W per length, solid where gm3 is
positive and dashed where it is negative), ``<kit>_ft_splits.png`` (fT per
split) and ``<kit>_offset.png`` (a pair's sigma(dVGS) per finger width), all
at tt 27 C, VDS = VDD/2 and VSB = 0, from the committed tables.
