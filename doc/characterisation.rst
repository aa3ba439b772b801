Characterisation
================

The sizer takes its device data from the kit's own models, never from a
datasheet. ``tayfin char`` simulates the input-pair device
(``sky130_fd_pr__nfet_01v8`` or ``sg13_lv_nmos``) over length, bias and
corner, finger splits at a fixed total width as drawn and extracted, pairs
of devices and resistors with mismatch, the resistors and the MIM
capacitor at every corner of the specification, and the junction capacitance
of multi-finger instances, and writes six tables per kit into
``tables/<kit>/``. The tables are committed, so the sizer and CI read them
without running the full set.

Running it
----------

=================================================  ====================================================
Command                                            What it does
=================================================  ====================================================
``make char``                                      rebuilds every table of both kits in full
``tayfin char --kit sky130``                       rebuilds one kit (``ihp-sg13g2`` or ``ihp`` for IHP)
``tayfin char --kit sky130 --table splits``        rebuilds one table of one kit
``tayfin char --kit sky130 --short``               runs the short form and holds it against the
                                                   committed tables (CI runs this)
``make check-char``                                holds fT, VIP3, gm, gds, gmb, Cgg and Cgd against
                                                   second simulations, and the junction table against
                                                   the design's pair and tails
``make plots``                                     draws the tables into ``build/plots/``
=================================================  ====================================================

``--jobs N`` sets the number of ngspice runs at a time, and the default is the
core count. Every run has its own folder under ``build/char/<kit>/`` (the
short form uses ``build/char/<kit>-short/``) holding the deck, the
``.spiceinit``, the log and the raw output, so you can repeat a failed run
with ``ngspice -b run.sp`` in its folder. Progress is printed as runs
finish.

One ngspice process serves one kit, corner and length (or one split at one
length as drawn or as the model-only instance, one finger width or one
resistor width), and
the bias loops run inside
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
``gmid.npz``        corner (7), L (6), VSB (4), VDS (7), VGS     ID, gm, gmb, gds, Cgs, Cgd, Cgg, Cdd,   4086 kB     2731 kB
                                                                 fT, gm (DC), gm3, its noise, VIP3,
                                                                 unresolved flag
``splits.npz``      corner (7), L (3), split (10), VGS           as ``gmid``, and Rg, fmax, NFmin,       882 kB      587 kB
                                                                 no-gain flag, model-only Cgg
``mismatch.npz``    L (6), finger width (6), bias (2), VGS       ID/W, sigma and mean of dVGS and of     206 kB      134 kB
                                                                 dI/I
``instances.npz``   L (6), finger width (6), fingers (5), bias   as ``mismatch``                         964 kB      659 kB
                    (2), VGS
``resistors.npz``   width (5 or 4), length (4)                   R, sigma and mean of dR/R, head R,      15 kB       3 kB
                                                                 sigma of the head and body parts
``passives.npz``    corner (14 or 7), width (1 or 4), length     R, capacitance to the substrate, MIM    16 kB       9 kB
                    (4), MIM side (4)                            capacitance, and their fitted terms
``junctions.npz``   corner (7), L (6), finger width (10), bias   fixed and per-finger terms of Cdd and   170 kB      135 kB
                    (13)                                         Css, and the single finger's per um
==================  ===========================================  ======================================  ==========  ==========

The sizes are those written by the ``make char`` run described in "Run
time", and for ``junctions.npz`` by its own build in the same section. The grids are:

==========================  =====================================  =====================================
Axis                        SKY130                                 IHP SG13G2
==========================  =====================================  =====================================
Corners                     tt at 27, 0 and 85 C, ss and ff at     as SKY130, from the IHP
                            0 and 85 C, from the specification     specification
L (um)                      0.15, 0.18, 0.25, 0.35, 0.5, 1.0       0.13, 0.18, 0.25, 0.35, 0.5, 1.0
VGS                         0 to 1.8 V in 25 mV                    0 to 1.2 V in 25 mV
VDS (V)                     0.1125, 0.225, 0.3375, 0.45, 0.9,      0.075, 0.15, 0.225, 0.3, 0.6, 0.9,
                            1.35, 1.8                              1.2
VSB (V)                     0, 0.3, 0.6, 0.9                       0, 0.2, 0.4, 0.6
Device of ``gmid``          one finger, W = 4 um                   one finger, W = 4 um
Splits at 72 um (W_F x      1.5x48, 2x36, 4x18, 4.5x16, 6x12,      as SKY130
N_F)                        8x9, 9x8, 12x6, 18x4, 36x2
L of the splits (um)        0.15, 0.18, 0.25                       0.13, 0.18, 0.25
Finger widths (mismatch)    1.5, 2, 4, 6, 9, 12 um                 1, 2, 3, 4.5, 6, 9 um
Resistor widths             0.35, 0.69, 1.41, 2.85, 5.73 um        0.5, 1, 2, 4 um
                            (``res_high_po``)                      (``rppd``)
Resistor lengths            2, 5, 10, 20 um                        2, 5, 10, 20 um
==========================  =====================================  =====================================

The VSB axis reaches VDD/2, past the pair's own source voltage, which is
about 0.35 V on both kits at the specification's input common mode and about
0.45 V on IHP at vcm + 100 mV. The VDS axis starts at VDD/16 and is dense up
to VDD/4, so that a tail near the edge of saturation at the low input common
mode lies inside the table rather than past its first point. The sizer reads the table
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
0.675 V at L = 0.13 um on IHP. 160 of 85848 points on SKY130 and 79 of 57624 on
IHP are unresolved. Of these, 113 and 73 lie next to a change of sign of gm3
along VGS. The other 47 on SKY130 lie at VGS of 75 mV or less with 0.6 or
0.9 V of body bias, where the drain current is a few picoamperes. The other
six on IHP lie at single points of six corners and bias pairs with no common
pattern (for example VGS = 1.2 V with VDS = 0.075 V at tt 27 C). A gm3 and a noise that are both exactly zero would give no finite
VIP3, and fail the table.

Splits
------

The split table holds 72 um of the input-pair device at three gate lengths,
VDS = VDD/2 and VSB = 0, over the VGS grid at every corner, cut into ten
finger splits and characterised as drawn. The lengths are the kit's minimum,
0.18 and 0.25 um (``split_lengths`` in ``tayfin/kits.py``), and every split
is drawn, extracted and simulated at each of them. A sizer must read the
split data at its candidate's own gate length, because the drawn Cgg, fT
and Rg all move with L, and ``tayfin split`` refuses a case whose
``length_um`` the table does not hold, naming the lengths it does hold. A split is written W_F x N_F, the
finger width in um by the number of fingers, as "0.13-um RF CMOS and
Varactors Performance Optimization by Multiple Gate Layouts" writes it in
Section III. Four splits are the study's own (2x36, 4x18, 6x12 and 8x9), and
the other six are the even finger counts the CTLE sizer may draw (1.5x48,
4.5x16, 9x8, 12x6, 18x4 and 36x2). Both kits use the same list. The header
gives each split's W_F under ``finger_um`` and N_F under ``fingers``, and
says ``drawn = true``.

Each split is drawn in Magic and extracted with its capacitance, and the
extracted subcircuit takes the place of the device in the same deck as the
``gmid`` table, so the table has the same quantities. A second run of each
split and corner holds the model-only instance of 72 um in N_F fingers, whose
Cgg is kept as ``cgg_model``, so you can see what the drawing adds. The table
has five more quantities:

===============  ======  ===========================================================
Quantity         Unit    From
===============  ======  ===========================================================
``rg``           ohm     ``tayfin.gate.resistance`` of the split as drawn, with the
                         kit's typical sheet and contact resistances
``fmax``         Hz      ``tayfin.rf.maximum_frequency`` with the table's fT, gds
                         and Cgd
``nfmin``        1       ``tayfin.rf.minimum_noise_figure`` at 1 GHz with Rs = 0,
                         as a factor
``no_gain``      flag    Re(Y21) is not positive, and fmax and NFmin are stored as 0
``cgg_model``    F       Cgg of the model-only instance
===============  ======  ===========================================================

Rg is computed at each split's own L. It does not depend on bias and is
repeated along VGS. ``no_gain`` is set at 92 points on SKY130 (VGS up to
0.125 V, at the 0 C corners and at tt 27 C, W_F of 4.5 um and below) and
12 on IHP (VGS up to 0.025 V at ss 0 C, at 0.13 um only), where the model's
body network gives a slightly negative Re(Y21) at 100 MHz, no lower than
-1 nS. There fT is stored as simulated, and
negative.

The IHP model states a valid width of 0.15 to 10 um per finger. The 12x6,
18x4 and 36x2 splits lie above it, so their IHP rows are extrapolations of
the model.

Drawing
~~~~~~~

On SKY130, ``layout/test/split_sky130.tcl`` draws the split with the block's
own row drawing, ``layout/sky130/devices.tcl``, as ``layout/sky130/ctle.tcl``
draws a pair unit. One ndiff island holds the N_F gates with sources and
drains alternating, a source strip at the left end. A one-finger dummy
island 0.5 um from each end has its gate and both strips on the bulk. The
gates are joined below the island by the poly strap, with one contact a
finger and a metal1 strap, which is tapped at its centre down to a metal2
gate port. Every source and drain strip runs up in metal1 to one of two
metal2 buses above the island. A p-tap ring, 0.5 um wide and contacted along
its length, carries the bulk. W_F must be at least 0.42 um.

On IHP, ``layout/test/split_ihp.tcl`` draws the split with the kit's own
generator, ``sg13g2::sg13_lv_nmos_draw`` in ``ihp-sg13g2-fet.tcl``, and keeps
its default gate contacts: one contact with a via1 on each head of every
finger, top and bottom. Three of the generator's defaults are changed.
``conn_gates`` joins the heads by the generator's own metal1 and metal2
straps, ``guard`` draws its p-tap ring for the bulk, and ``doports`` is off,
because the generator would label every strip with a name of its own. The
script reads the strip pitch and the strap position back from the drawing,
drops a via2 on every strip onto two metal3 buses across the middle of the
fingers (drains on the even strips, sources on the odd), and joins the two
straps outside the ring with a metal2 line on the left, which carries the
gate port. The generator draws no dummies.

Both drawings take L from the environment. Magic's full DRC deck
(``drc(full)``) finds no error in any of the ten splits of either kit at
any of the three lengths. The gate pitch is L + 0.29 um on SKY130 and
L + 0.38 um on IHP at every length, as ``tayfin.gate`` takes it for the
strap.

====  ======================================  ========================================
Port  SKY130                                  IHP
====  ======================================  ========================================
d     metal2 drain bus                        metal3 drain bus
g     metal2 pad below the strap's centre     metal2 line joining both straps
s     metal2 source bus                       metal3 source bus
b     p-tap ring, metal1                      generator's p-tap ring, metal1
====  ======================================  ========================================

Extraction
~~~~~~~~~~

``tayfin.drawn`` runs ``magic -dnull -noconsole`` with the kit's
``magicrc`` in an empty folder, ``build/char/<kit>/drawn/l<L>/<split>/``,
with W_F, N_F and L in the environment. Its script sources the drawing, runs
``extract all`` with capacitance and coupling on and resistance off, and
writes the top cell as a subcircuit with ``ext2spice`` at ``cthresh 0`` and
``merge none``, so every finger stays a device of its own. The folder keeps
the script, the log, the cell and the netlist. The split fails, with its
folder named, when Magic is missing or stops with an error, when it writes no
device, when the subcircuit's ports are not exactly d, g, s and b, when a
line is neither a device nor a capacitor or holds a number that cannot be
read, or when the devices are not N_F fingers of the kit's device on d, g, s
and b at the drawn W_F and L plus the dummies (two on SKY130, none on IHP)
with every terminal on b.

The extracted capacitors cover the drawing's wiring to the substrate and
between the four nets: the gate strap, its tap and the IHP join, the source
and drain stripes and buses and their crossings, and the coupling that
Magic's rules give between the gates and the source and drain metal. Magic
writes each finger's drain and source area and perimeter from the drawing,
so a shared strip is split between its two fingers. The channel, overlap and
junction capacitances stay in the device model. In the tests, Cgg of the 8x9
split equals nine times one extracted finger's own Cgg plus every extracted
capacitor on g within 0.01 percent on both kits, at the minimum length and
at 0.25 um.

The following are neglected:

* Resistance. No wire, strip or contact resistance is extracted. Rg comes from
  ``tayfin.gate`` instead, and the source and drain resistance and the
  substrate network under the device are not in the table. Magic writes no
  ``nrd`` or ``nrs``, so the drawn SKY130 fingers have none of the diffusion
  resistance that the model-only instance has through ``nrd = nrs = 0.29/W``.
* Distributed effects. The admittances are taken at 100 MHz on lumped
  capacitors.

The IHP model card has a ``pre_layout`` switch, 1 by default, under which the
model lengthens its overlap (``lov``) and shifts ``dlq`` to stand for the
layout's capacitance, and divides the outer fringe capacitance ``cfrw`` by
``ng``. Magic writes every IHP finger as an instance of its own with
``ng = 1``, so with the default each finger would carry the full fringe and
the pre-layout allowance on top of the extracted capacitors. ``tayfin.drawn``
therefore sets ``pre_layout = 0`` on every extracted IHP device, the kit's
post-layout setting. At tt 27 C and VGS = VDS = 0.6 V, 36 single fingers of
2 um give Cgg = 115.7 fF with the default, one instance of 72 um in 36
fingers gives 87.9 fF, and the 36 single fingers with ``pre_layout = 0`` give
88.0 fF
(``tests/test_drawn.py::test_ihp_single_fingers_carry_the_pre_layout_allowance``).
The model-only instance of the table keeps the default, as a schematic would.

What the drawing adds
~~~~~~~~~~~~~~~~~~~~~

On SKY130 the drawn Cgg lies above ``cgg_model`` at every point of the
table. At tt 27 C in strong inversion (VGS = VDD/2 and VDD) it grows with
N_F at the fixed 72 um, from 94.1 fF (36x2) to 100.8 fF (1.5x48) at
VGS = 0.9 V, where the model alone stays between 89.2 and 90.7 fF. On IHP
the drawn Cgg lies above ``cgg_model`` at every point from 16 fingers up. For
fewer, wider fingers the model-only instance's pre-layout allowance is larger
than what the drawing adds, so at tt 27 C and VGS = 0.6 V the 18x4 split
gives 95.7 fF drawn against 95.9 fF from the model alone, and 36x2 96.8 fF
against 103.6 fF. From 18x4 (95.7 fF) to 1.5x48 (117.1 fF) the drawn IHP Cgg
grows with N_F, but 36x2 lies above 18x4. Its gate join runs the full 36 um
finger height, and the model gives a slightly larger Cgg per um for a 36 um
finger. Near
threshold the order changes at every corner on IHP, and at all but tt 27 and
tt 85 C on SKY130, because there the model's own dependence on the finger
width outweighs the wiring. At 0.18 and 0.25 um the drawn Cgg lies above
``cgg_model`` for the same splits, and grows with N_F in the same order at
tt 27 C in strong inversion. At 0.25 um, tt 27 C and VGS = 0.9 V the drawn
SKY130 Cgg runs from 137.7 fF (36x2) to 147.5 fF (1.5x48), against 132.6
to 132.8 fF from the model alone.

``make plots`` draws ``build/plots/sky130_splits_fmax.png`` from the
committed tables. Its left panel shows fT and fmax of the drawn SKY130
splits against N_F at L = 0.15 um, tt 27 C, VDS = 0.9 V and VSB = 0, each at
the VGS where gm/ID falls to 3 /V in strong inversion (interpolated along
VGS). Its right panel
shows the study's measured fT and fmax from its Table I on the same axis. The study's own bias, 715 mA/mm at a gm/ID
of about 1.25 /V, lies beyond the 454 uA/um that SKY130 reaches at
VGS = 1.8 V, and its gm/ID lies below the IHP table, which falls no lower
than 1.8 /V at VDS = 0.6 V. At a gm/ID of 3 /V every split's fT lies within
6 percent of its peak on both kits. The numbers, written by the same run to
``build/plots/sky130_splits_bias.txt``, are:

======  ===  =====  =====  =====  =====  ======  =========  =====  =====  =====  ========  ==========
Split   N_F  VGS    Cgs    Cgd    Cdd    Cgg     Cgg model  fT     Rg     fmax   Study fT  Study fmax
             (V)    (fF)   (fF)   (fF)   (fF)    (fF)       (GHz)  (ohm)  (GHz)  (GHz)     (GHz)
======  ===  =====  =====  =====  =====  ======  =========  =====  =====  =====  ========  ==========
36x2    2    1.149  77.79  18.81  51.70  96.59   92.78      53.96  2052   6.24
18x4    4    1.149  78.09  18.85  51.83  96.94   92.77      53.69  544.2  12.07
12x6    6    1.149  78.40  18.89  52.19  97.29   92.76      53.42  255.7  17.53
9x8     8    1.149  78.71  18.93  52.60  97.63   92.75      53.16  151.7  22.68
8x9     9    1.149  78.87  18.94  55.16  97.81   92.74      53.03  122.9  25.15  107       62
6x12    12   1.147  79.24  19.01  53.48  98.25   92.63      52.49  74.42  31.97  107       65
4.5x16  16   1.151  79.72  19.10  54.39  98.82   92.44      52.26  45.87  40.41
4x18    18   1.152  80.02  19.14  54.84  99.16   92.44      51.69  37.85  44.21  104       68
2x36    36   1.169  82.85  19.48  58.99  102.34  92.37      49.27  13.35  72.10  99        70
1.5x48  48   1.179  84.77  19.71  61.75  104.48  92.31      48.13  9.189  85.36
======  ===  =====  =====  =====  =====  ======  =========  =====  =====  =====  ========  ==========

The trends run the same way as the study's. fT falls as N_F grows, from
54.0 GHz at 2 fingers to 48.1 GHz at 48, because the drawn Cgs + Cgd grows
from 96.6 to 104.5 fF and the narrow fingers carry 3.5 percent less current
at the same gm/ID. The study's fT falls from 107 to 99 GHz between 9 and 36
fingers. fmax rises with N_F, because Rg falls as the fingers get shorter
and more numerous. On SKY130 the gate is contacted at one head only, so Rg
runs from 2.05 kohm at 36x2 to 9.2 ohm at 1.5x48, and fmax spans 6.2 to
85 GHz, far wider than the study's 62 to 70 GHz. Cdd is larger at 8x9 than
at its neighbours because an odd N_F gives the drain (N_F + 1)/2 strips,
40 um of strip at 8x9 against 36 um for every even split.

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

A schematic draws each device as one instance of all its fingers, and both
kits set the mismatch of an instance from its whole width. SKY130 takes its
width factors (0.035 x 7/w + 0.965 and 0.001 x 56/(w l) + 0.999) at the
instance's width, and IHP draws one spread of W and L (4 nm and 2 nm) for the
whole instance, which the fingers of an extracted device would average. The
instances table therefore draws each side of a pair as one instance of
8, 16, 32, 64 or 128 fingers of each width, with 200 pairs per run, so that
its sigma carries a standard error of 5 percent. These runs use
``abstol=1e-12``. An instance carries at least eight fingers' current, and
with ``abstol=1e-13`` the PSP operating point of 200 IHP pairs of 64 fingers
of 9 um at VGS = 0 failed gmin and source stepping and fell into minutes of
transient stepping. Between its counts the
sizer interpolates sigma sqrt(N_F) in log N_F. At L = 0.15 um, 2 um fingers
and the committed pair's bias on SKY130, 96 fingers as one instance give
1.118 mV, where the single fingers give 1.590 mV. On IHP the
schematic's pair of 32 x 4.5 um at L = 0.18 um is about twice as wide in
sigma as its fingers taken one by one, because the length spread of the
instance does not average.

Each resistor run holds 40 pairs at each of the four lengths of one width,
each resistor fed with 10 uA. The sky130 ``res_high_po`` model is a head
resistor and a body resistor in series, and the node between them is
probed, so the table gives the head and the body part of dR/R apart. With
5.73 um width and 10 um length the pair's sigma(dR/R) is 0.51 percent, of
which 0.33 is the head and 0.38 the body. IHP's ``rppd`` model draws its
mismatch (sheet resistance, width and length) on the whole resistor and has
no node between head and body, so the whole resistor is stored as body and
the head columns are zero.

Passives at every corner
------------------------

The sizer judges each candidate at every corner of the specification with
the load resistors, the degeneration resistor and the degeneration capacitor
as that corner's res and cap files give them. ``passives.npz`` holds these
values for every ``[[corner]]`` of ``signoff/ctle_<kit>.limits.toml``,
followed by the project's own corners in ``signoff/ctle_<kit>.toml`` where
that file exists. That is 14 corners on SKY130 (the seven of the
specification and the seven crossings) and 7 on IHP. Corners that differ only
in supply share one run, so SKY130 takes 11 runs and IHP 7. The header
gives each corner's process, temperature, res and cap, the file it came from
and the model lines of its run.

===========  ===================================  ===================================
Device       SKY130                               IHP SG13G2
===========  ===================================  ===================================
Resistor     ``sky130_fd_pr__res_high_po_5p73``   ``rppd``, W = 0.5, 1, 2 and 4 um
             (the only width the layout draws)
Lengths      2, 5, 10, 20 um                      2, 5, 10, 20 um
Capacitor    ``sky130_fd_pr__cap_mim_m3_1``       ``cap_cmim``
Units        squares of 5, 10, 15, 20 um          squares of 5, 10, 15, 20 um
===========  ===================================  ===================================

Each resistor is fed with 10 uA with its body at 0 V, and R is the voltage
across it over the current. A second copy of each resistor has both ends on
one source of 1 V AC, so no current flows along it, and its capacitance to
the substrate is Im(Y)/w at 1 MHz. Both models have one. The SKY130
resistor has ``sky130_fd_pr__model__parasitic__cap_p2ps`` at each end, half
of 1.06e-4 F/m2 over Weff by L + 2.08 um, scaled by ``sw_fox_poly_cap``. The
IHP ``rppd`` gives its ``r3_cmc`` model area and perimeter capacitances at
each end. Each MIM unit is driven on one terminal with the other grounded
and read the same way. Neither kit's MIM model has a capacitance
from the bottom plate to the substrate, so the table holds none.

The table then fits, at each corner and resistor width:

=====================================  ==============================================================
Quantity                               Fit
=====================================  ==============================================================
``r_head`` (ohm), ``r_body`` (ohm/um)  R = r_head + r_body L over the four lengths
``c_sub_fixed``, ``c_sub_length``      capacitance to the substrate, the same straight line in L
``c_area``, ``c_perimeter``,           C = c_area W L + c_perimeter 2 (W + L) + c_fixed over the
``c_fixed``                            four square units
``r_fit``, ``c_sub_fit``,              the worst distance of a point from its fit, relative to the
``c_mim_fit``                          point's value
=====================================  ==============================================================

A point more than 0.1 percent off its fit fails the table, because a sizer
that takes lengths and unit sizes from these terms would then be wrong. Both
kits' models follow these forms, and the worst point lies 8e-15 off on SKY130
and 1.5e-7 off on IHP. ``r_head`` is R at L = 0. On SKY130 it holds the model's
head resistor, 345.8312 sw_poly_head_res/(Weff + 0.1558) ohm, and the body's
0.247 um length allowance. The MIM's fixed term is ca dw^2 on SKY130 and
zero on IHP. The IHP cap variants scale only the area term, so the perimeter
term stays at 40 aF/um.

A run also fails its table when R and the MIM do not rise from the low to the
high variant, or the capacitance to the substrate falls, between any two
corners that differ only in res, cap and supply. SKY130 has six such
pairs. The IHP specification has none, so
``tests/test_passives.py`` simulates the three variants of each kit at
tt 27 C to hold the order. On IHP the resistors' capacitance to the substrate
does not follow the cap variant.

Model files
~~~~~~~~~~~

The runs read exactly the files that ``signoff`` reads at the same corner.
For SKY130, ``signoff`` does not select a section of ``sky130.lib.spice``.
It writes the typical section's five switch parameters and includes with each
corner's own files in place of the typical ones. For IHP it selects sections
of the corner libraries:

=================  =============================================  ==================================
Corner entry       SKY130, under ``libs.tech/combined``           IHP, under
                                                                  ``libs.tech/ngspice/models``
=================  =============================================  ==================================
process P          ``continuous/parameters_fet_P.spice``,         ``mos_P`` of ``cornerMOSlv.lib``
                   ``corners/P.spice``,                           and ``cornerMOShv.lib``,
                   ``corners/P/specialized_cells.spice``          ``dio_P`` of ``cornerDIO.lib``
res (none, low,    ``continuous/parameters_res_nom``, ``_low``    ``res_typ``, ``res_bcs``,
high or bcs, wcs)  or ``_high``                                   ``res_wcs`` of ``cornerRES.lib``
cap                ``continuous/parameters_cap_nom``, ``_low``    ``cap_typ``, ``cap_bcs``,
                   or ``_high``                                   ``cap_wcs`` of ``cornerCAP.lib``
res and cap        ``rescap/res_R__cap_C.spice`` and its          none
                   ``__lin`` file, R and C each ``typical``,
                   ``low`` or ``high``
hbt                none                                           ``hbt_typ``, ``hbt_bcs`` or
                                                                  ``hbt_wcs`` of ``cornerHBT.lib``
every corner       ``models_global``, ``_fet``, ``_bjt``,         ``sg13g2_bondpad.lib``
                   ``_diodes``, ``_resistors`` and
                   ``_capacitors`` in ``continuous/``
=================  =============================================  ==================================

The process matters to the SKY130 resistor too, because
``parameters_fet_ss`` and ``_ff`` move ``sw_polycd`` by plus and minus 5.5 nm
and the resistor's width with it. A corner whose res, cap or hbt names
another variant, or whose process is not tt, ss or ff, fails with the
corner named. ``tests/fixtures/signoff_*.sp`` are decks that ``signoff sim``
wrote (SKY130 at ff_0, tt_27 and ff_0_1p89v_high, and IHP at ss_0 and at a
corner naming every variant, from the stand-in configuration
``tests/cases/signoff_probe_ihp.toml``), and ``tests/test_passives.py``
holds the runs' model lines equal to theirs. The header's SHA-256 list covers
the files the passive runs read.

Values
~~~~~~

The RD unit is 5.73 by 12.3 um, RS 5.73 by 5.7 um, and the MIM unit a
12.5 um square, as ``design/sky130/ctle.sizes.toml`` gives them. From the
committed SKY130 table, written by
``python3 -m tayfin char --kit sky130 --table passives --jobs 3`` with
ngspice-45:

==================================  =====  ===========  =====  ========  =======  ==========  =====  ========
Corners                             T (C)  res and cap  Head   Body      RD unit  RD to sub.  RS     MIM unit
                                                        (ohm)  (ohm/um)  (ohm)    (fF)        (ohm)  (fF)
==================================  =====  ===========  =====  ========  =======  ==========  =====  ========
tt_27                               27     nominal      72.76  56.642    769.5    8.733       395.6  320.05
tt_0                                0      nominal      72.58  55.916    760.4    8.733       391.3  320.05
tt_85                               85     nominal      73.23  58.542    793.3    8.733       406.9  320.05
ss_0, ss_0_1p89v_high               0      high         81.68  63.537    863.2    10.412      443.8  362.23
ss_85                               85     high         82.42  66.520    900.6    10.412      461.6  362.23
ff_0                                0      low          63.31  47.750    650.6    7.060       335.5  280.58
ff_85                               85     low          63.87  49.992    678.8    7.060       348.8  280.58
ff_0_1p89v_high, ff_0_1p71v_high    0      high         81.99  63.781    866.5    10.372      445.5  362.23
ff_85_1p71v_high, ff_85_1p89v_high  85     high         82.73  66.776    904.1    10.372      463.4  362.23
tt_27_1p8v_high                     27     high         82.04  64.485    875.2    10.392      449.6  362.23
ss_85_1p71v_low                     85     low          63.63  49.800    676.2    7.087       347.5  280.58
==================================  =====  ===========  =====  ========  =======  ==========  =====  ========

The MIM terms are 2.00 fF/um2, 0.150 fF/um and 0.045 fF at nominal, 2.23,
0.273 and 0.134 at high, and 1.78, 0.049 and 0.005 at low. The MIM model has
no temperature dependence. On IHP at tt 27 C, ``rppd`` of 0.5 um has a head
of 140.0 ohm and 507.8 ohm/um, and a 12.5 um ``cap_cmim`` unit 236.4 fF.
``tests/test_passives.py`` holds one resistor, its capacitance to the
substrate and one MIM unit of each kit at tt 27 C, and the fitted terms,
against hand calculations from the model files within 0.5 percent. All agree
within 0.001 percent.

The full runs take 2.2 s for SKY130 and 1.8 s for IHP, three at a time. The
short form runs the first and the last corner of the specification (tt 27 C,
and ff 85 C with low or bcs passives), two runs a kit, in 1.4 s a kit under
``taskset -c 0,1 tayfin char --short --table passives --jobs 2``.

Junctions of multi-finger instances
-----------------------------------

The ``gmid`` table characterises one finger of 4 um with a drain and a
source diffusion of its own. The block draws its pair and its tails in many
fingers, and adjacent fingers share a diffusion strip, so a multi-finger
instance carries about half the junction area and perimeter per um of width.
Scaled by width, the single finger overstates Cdd and Css of the drawn
devices, and the sizer's peak frequency comes out low. ``junctions.npz``
holds Cdd and Css of multi-finger instances as the schematic writes them,
beside the single finger of ``gmid``, so that the sizer can take the
difference.

One ngspice run serves one corner and length and holds 31 instances, each
written by ``Kit.mos`` exactly as the schematic writes it: 2, 4 and 8 fingers
of each finger width, and the single finger of ``gmid`` (4 um, one finger).
The SKY130 instances carry the ad, as, pd and ps formulas of the kit's
xschem symbol. The IHP instances give ``ng`` to ``sg13_lv_nmos``, whose
subcircuit computes the areas and perimeters from it. The finger widths are
those of the splits and the tails' 8 um: 1.5, 2, 4, 4.5, 6, 8, 9, 12, 18 and
36 um. The bias runs from 0 to 1.1 VDD in 13 points (0.165 V steps on
SKY130, 0.11 V on IHP) inside ``.control``. The corners and lengths are those
of ``gmid``, so a kit takes 42 runs.

Condition
~~~~~~~~~

Every terminal of every instance has a source of its own on a common bias
node. Gate and source sit at the bias, the drain 10 uV above it and the bulk
at 0 V, so VGS = 0 and VSB = VDB = bias to within 10 uV. The channel is then
off, and what differs between instances is the diffusion. A 1 V AC drive at
100 MHz on every drain, and then on every source, gives each terminal's
capacitance as Im(I)/omega of its own current. Because the instances share
only the bias node and ground, both held by ideal sources, their currents do
not interact. ``tests/test_junctions.py`` holds an 8 x 36 um instance run
alone equal to the same instance among three others within 1e-9 on both
kits.

The drain is raised by 10 uV because BSIM4 takes its forward or reverse
mode from the sign of VDS, which at VDS = 0 is a rounding residue, and its
charge partition swaps the
intrinsic shares of drain and source with the mode. At VDS = 0 the SKY130
single finger's Cdd and Css change places from one bias to the next, and
8-finger instances at 0 V lie up to 1900 percent off their line. With the
step, every SKY130 instance runs in its forward mode, and at L = 1 um,
tt 85 C and ss 0 C the values lie within 0.05 percent of those with a 1 uV
step. PSP is
symmetric, and the IHP single finger's Cdd equals its Css. Note that the
forward-mode partition leaves the SKY130 single finger with Cdd above Css
although its two diffusions are equal, at every point of the table and by up
to a factor of 2.3 at L = 1 um, ff 85 C and 0 V. The multi-finger instances run in the same mode, so this share
largely drops out of the difference that the sizer takes.

Quantities
~~~~~~~~~~

=========================================  ======  ================================================
Quantity                                   Unit    Meaning
=========================================  ======  ================================================
``drain_fixed``, ``drain_per_finger``      F       Cdd(n) = drain_fixed + drain_per_finger n for an
                                                   even n, through the 2- and 4-finger instances
``source_fixed``, ``source_per_finger``    F       the same for Css
``drain_single``, ``source_single``        F/um    Cdd and Css of the single finger per um of
                                                   width, over corner, L and bias only
=========================================  ======  ================================================

For an even finger count the diffusion geometry of both kits is affine in
n. The SKY130 symbol gives n/2 drain strips and n/2 + 1 source strips. The
even branch of ``sg13_lv_nmos`` gives the drain n/2 strips of z2 and the
source two end strips of z1 and n/2 - 1 inner strips of z2. The 8-finger
instance is therefore held against the line, and a point more than 1 percent
off fails the table with its run named. The worst point lies 2.9e-5 off on
SKY130 (ff 85 C, L = 0.15 um, 1.5 um fingers, 0 V) and 1.5e-10 off on IHP,
and the header keeps it as ``fit_residual`` with ``fit_residual_at``. The
header also states the condition.

The SKY130 drain has no fixed area, so ``drain_fixed`` there is rounding,
within 0.02 fF. On IHP ``drain_fixed`` is 0.2 fF per um of finger width at
every bias, the model's outer fringe ``cfrw``, which the card divides by
``ng``. The short form compares the two fixed terms with a floor of 0.1
percent of the two-finger instance.

Reading the table
~~~~~~~~~~~~~~~~~

``tayfin.junctions`` reads the table for the sizer. The call
``excess(table, corner, length, finger, fingers, bias, side)`` gives the
capacitance in F of an instance of ``fingers`` fingers of ``finger`` um,
less the single finger's per-um value times the same total width.

=================  ================================================================
Function           Returns
=================  ================================================================
``load``           the table from a path, or ``JunctionError`` when the file is
                   missing or cannot be read
``capacitance``    Cdd or Css in F of the instance, with the arguments of ``excess``
``single``         Cdd or Css in F/um of the single finger, from corner, length,
                   bias and side
``excess``         ``capacitance`` minus ``single`` times the instance's width
=================  ================================================================

``side`` is ``"drain"`` or ``"source"``. The functions interpolate linearly
in bias, give NaN outside the table's bias range and take bias as a NumPy
array of any shape. Corner, length and finger width must match the table's
own values, and a finger count must be even. Otherwise a ``JunctionError``
names what the table holds.

Second simulation
~~~~~~~~~~~~~~~~~

``python3 -m tayfin check --kit sky130 --check junctions`` (``--kit ihp``
for IHP) simulates the pair device M1 and the tail device M3 of
``design/<kit>/ctle.sizes.toml``, each as ``Kit.mos`` writes it, at tt 27 C
in the table's condition at 0.4 V and at 1.2 V. Each device and bias is a
run of its own with the bias written into the deck. The check holds the
table's fixed term plus its per-finger term times the finger count within
2 percent of the simulated Cdd and Css, and prints the single finger scaled
to the device's width beside them. It fails without the sizes file or the
table, on a value that is not finite and on an odd finger count.

The figures below are from
``python3 -m tayfin check --kit sky130 --check junctions --jobs 4`` and the
same command with ``--kit ihp``, on the committed sizes files. The last
two columns give the single finger scaled to the device's width and how far
it lies above the second simulation.

======  ======  =========  ========  ===  ==========  ===========  =====  ===========  ========
Kit     Device  N_F x W_F  Bias (V)       Table (fF)  Second (fF)  Ratio  Scaled (fF)  Over (%)
======  ======  =========  ========  ===  ==========  ===========  =====  ===========  ========
SKY130  M1      96x2       0.4       Cdd  116.2       116.0        0.999  154.8        +33.4
SKY130  M1      96x2       0.4       Css  114.3       114.2        0.999  151.5        +32.6
SKY130  M1      96x2       1.2       Cdd  97.40       97.37        1.000  129.1        +32.6
SKY130  M1      96x2       1.2       Css  97.20       97.17        1.000  128.0        +31.7
SKY130  M3      20x8       0.4       Cdd  104.2       103.9        0.998  136.0        +30.9
SKY130  M3      20x8       0.4       Css  95.36       95.26        0.999  124.7        +30.9
SKY130  M3      20x8       1.2       Cdd  82.53       82.49        0.999  109.3        +32.4
SKY130  M3      20x8       1.2       Css  82.03       82.01        1.000  106.3        +29.7
IHP     M1      16x4.5     0.4       Cdd  43.96       43.95        1.000  68.5         +55.9
IHP     M1      16x4.5     0.4       Css  45.34       45.33        1.000  68.5         +51.1
IHP     M1      16x4.5     1.2       Cdd  41.74       41.74        1.000  64.54        +54.6
IHP     M1      16x4.5     1.2       Css  42.9        42.9         1.000  64.54        +50.4
IHP     M3      28x8       0.4       Cdd  135.3       135.3        1.000  213.1        +57.5
IHP     M3      28x8       0.4       Css  137.7       137.7        1.000  213.1        +54.8
IHP     M3      28x8       1.2       Cdd  128.4       128.4        1.000  200.8        +56.4
IHP     M3      28x8       1.2       Css  130.5       130.5        1.000  200.8        +53.9
======  ======  =========  ========  ===  ==========  ===========  =====  ===========  ========

The table agrees within 0.3 percent, and the single finger's scaling lies
30 to 34 percent high on SKY130 and 50 to 58 percent high on IHP, so the
check tells the two apart by a wide margin.

Short form
----------

The short form runs 15 of the full set for each kit: the first and the last
corner of the specification at two lengths (the minimum and 0.5 um) for
``gmid`` and for ``junctions``, the 2x36 split at minimum length and the 8x9 split at 0.25 um at the first corner
as drawn and as the model-only instance, pairs of the narrowest and the widest
finger at minimum length, and the widest resistor. It draws and extracts its
two splits in Magic first. It writes its tables into
``build/char/<kit>-short/tables/``, the splits as one table a length
(``splits_l0.15.npz`` and ``splits_l0.25.npz`` on SKY130), and compares
every quantity at each of its points with the committed table. A quantity agrees when it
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

The figures are from ``make check-char``, which also runs the junction check
of "Junctions of multi-finger instances". The derivative routine is held
against ``exp(2x) + sin(3x)``, whose third derivative is known, within 0.1
percent in ``tests/test_derivative.py``.

The mismatch tables are held against hand calculations from the kits' own
mismatch coefficients, read from the model files, in
``tests/test_characterise.py``. At VGS = 0.3 V, where dVGS is the threshold
difference, a pair of four-finger sides is expected at sqrt(2)/2 of one
finger's sigma(delvto). Over all lengths and finger widths the table's
geometric mean lies at 0.967 of the hand calculation on SKY130 (with the
model's width and length factors) and 1.002 on IHP. The SKY130 instances
table, with the factors taken at the instance's whole width, lies at 0.991
of its hand calculation (``tests/test_offset.py``, within 5 percent), and a
second draw of 200 pairs of one 96 x 2 um instance with a seed of its own
gives 1.193 mV at the committed pair's bias against the table's 1.118 mV
between its 64 and 128 fingers (within 20 percent). The SKY130 resistor
table lies at 0.965 of the hand calculation for the head part and 0.963 for
the body part. Each must lie within 10 percent. The IHP resistor mismatch is
computed inside the compiled ``r3_cmc`` model and has no hand calculation
here.

Run time
--------

=================================================================  ==========  ==========
Run                                                                SKY130      IHP
=================================================================  ==========  ==========
``tayfin char --kit <kit> --table splits --jobs 3`` (420 runs)     479 s       49 s
``tayfin char --kit <kit> --table passives --jobs 3``              2.2 s       1.8 s
``tayfin char --kit <kit> --table instances`` (180 runs)           686 s       500 s
``tayfin char --kit <kit> --table gmid --jobs 8`` (42 runs)        34 s        25 s
Its short form, ``taskset -c 0,1`` and ``--jobs 2`` (4 runs)       7.2 s       2.4 s
``tayfin char --kit <kit> --table junctions --jobs 4`` (42 runs)   62 s        20 s
Its short form, ``--short --table junctions --jobs 4`` (4 runs)    7.6 s       4.5 s
Whole short form, ``taskset -c 0,1 tayfin char --short``           27.6 s      7.2 s
=================================================================  ==========  ==========

The runs shared the machine's 8 cores with other work. The instances runs
took 3 jobs on SKY130 and 2 on IHP. The whole short form
was timed before the split lengths and the passives were added, and the
other tables were last rebuilt in full with 83 runs for SKY130 and 82 for
IHP besides the splits. Magic draws and
extracts the thirty drawings of a kit's splits in about 5 s, three at a time. Most of the SKY130 time is the
model load of about 2.5 s in each run. The
IHP mismatch runs are the slowest of that kit, because 320 PSP instances
start from VGS = 0.

Plots
-----

``make plots`` writes, for each kit, ``<kit>_gmid.png`` (gm/ID against ID/W
per length), ``<kit>_ft.png`` (fT against ID/W per length),
``<kit>_vip3.png`` (abs(VIP3) against ID/W per length, solid where gm3 is
positive and dashed where it is negative), ``<kit>_ft_splits.png`` (fT per
split), ``<kit>_splits_fmax.png`` (fT and fmax against N_F at gm/ID = 3 /V,
beside the study), ``<kit>_splits_bias.txt`` (the split values at that bias)
and ``<kit>_offset.png`` (a pair's sigma(dVGS) per finger width), all at
tt 27 C, VDS = VDD/2 and VSB = 0, from the committed tables.
