Benches
=======

The SKY130 CTLE is measured by five benches in ``benches/sky130/``, each run
by ``signoff`` at every corner of ``signoff/ctle_sky130.toml`` on the
extracted netlist. The ``ac`` bench gives the gain, peaking, bandwidth,
supply current, polarity and flatness rows, ``offset`` the offset rows and
``cm`` the common-mode row. This guide covers the noise and transient benches
and the 500-sample offset run.

Noise bench
-----------

The noise bench, ``benches/sky130/noise.sp``, gives the CTLE's input-referred
noise. It drives the block as the ac bench does: ``Vdiff`` (``ac 1``) feeds
two E sources that put half of it, with opposite signs, on ``inp`` and ``inn``
about ``{vcm}``, and each output is loaded with ``{cload}``. A ``.noise``
analysis runs from the differential output ``v(outp,outn)`` to ``Vdiff`` at
50 points a decade from 1 MHz, so the input-referred density is the
differential density at the input pins.

Every noise source of the block counts: the channel, flicker and body
resistance noise of each transistor, the load and degeneration resistors and,
on the extracted netlist, the wiring resistances. The bench's own sources
and capacitors are noiseless. The reference current source ``Ibias`` is an
ideal source and so noiseless in ngspice, so a real reference's noise is not
in the figures. The mirror's diode M5 is part of the block and keeps its own
noise, which moves both tails alike and so does not reach the differential
output.

Figures
~~~~~~~

The bench prints two figures and writes the input-referred density
spectrum, as frequency in Hz and density in V/sqrt(Hz), to
``noise_density.txt`` in its run folder.

===================  ===========  ===========================================================
Figure               Unit         Meaning
===================  ===========  ===========================================================
``vn_in_mvrms``      mVrms        input-referred noise integrated from 1 MHz to 2 GHz
``vn_in_100meg_nv``  nV/sqrt(Hz)  input-referred density at 100 MHz, point 100 of the grid
===================  ===========  ===========================================================

The row ``noise`` of ``signoff/ctle_sky130.limits.toml`` holds
``noise.vn_in_mvrms`` to at most 1 mVrms, as a stretch row.

The integral is the trapezoid rule (ngspice's ``integ``) over the squared
density. The decade grid ends at 1.995 GHz, so the last 4.7 MHz of the band
are added at the last point's density. The bench does not use ngspice's
``inoise_total``. In ngspice 45 that vector is in Vrms (it is squared only
under ``sqrnoise``, which the bench unsets), but it refers each step of the
sweep to the input with the gain at the step's upper frequency, so it is off
wherever the gain moves within a step. On the block's schematic at tt 27 C it
reads 0.3325 mVrms at 50 points a decade and 0.3343 mVrms at 200 (with the
same last 4.7 MHz added), against 0.3350 mVrms from the spectrum, and on the
reference case below it reads 4.2 % high.

Running the bench
~~~~~~~~~~~~~~~~~

The bench is part of ``signoff/ctle_sky130.toml``, so every ``signoff run``
measures the ``noise`` row at every corner. You run it alone with::

    signoff sim signoff/ctle_sky130.toml noise --out build/noise_run -j 3

The figures below were first made, before the bench was listed, through a
scratch copy of the configuration with the bench added
(``build/noise_work/ctle_noise.toml``)::

    signoff sim build/noise_work/ctle_noise.toml noise --out build/noise_work/run -j 3

Each corner runs in its own folder under ``build/noise_work/run/spec/noise/``,
beside its ``noise_density.txt``. ``python3 -m tayfin.noise plot`` draws the
density of every corner of that run into
``build/plots/noise_density_sky130.png`` (``make plots`` runs the bench at
every corner into ``build/plots/noise_run`` and draws that), and ``python3 -m tayfin.noise check``
repeats the block's hand calculation below. In plain ngspice,
``tayfin.noise.run_bench`` runs the bench on any netlist with the tt, ss or
ff models, and fails on a missing netlist, an ngspice error, an unparsed or
non-finite figure and a missing or garbled spectrum file.

Reference case
~~~~~~~~~~~~~~

``tests/cases/noise_reference.spice`` stands in for the block with a known
answer. Each input reaches a noiseless gain stage (E sources, gain 3)
through its own resistor, 1 kOhm on ``inp`` and 2 kOhm on ``inn``, and each
output is driven from its own side. A 4 kOhm resistor low-passed by 1 pF
(39.79 MHz) is added to ``outp`` only, at twice the signal gain. Both outputs
then pass two noiseless RC sections, the second loaded by the bench's
``cload``, so the gain falls by about 70 dB across the band while the
input-referred density keeps its closed form,

.. math::

   v_n^2 = 4kT (R_p + R_n) + 4 \cdot 4kT R_{shape} / (1 + (f/f_c)^2).

At 27 C this is 9.27239 nV/sqrt(Hz) at 100 MHz and 0.339864 mVrms from 1 MHz
to 2 GHz. ``tests/test_noise_bench.py`` writes out the arithmetic and holds
both printed figures within 2 %.

=====================  ==============  =========  ======
Figure                 Closed form     Bench      Gap
=====================  ==============  =========  ======
``vn_in_100meg_nv``    9.27239         9.27239    0.00 %
``vn_in_mvrms``        0.339864        0.339873   0.00 %
=====================  ==============  =========  ======

The case is built so that the usual mistakes land well outside the 2 %
window. The test computes what each would print.

==================================================  ======================
Mistake                                             Ratio to the right one
==================================================  ======================
``inoise_total`` read as V^2                        54.2
input driven at twice vid                           0.500
``outp`` alone, half the gain                       1.568
``outn`` alone, half the gain                       1.242
sqrt(2) times the ``inp`` side alone                0.898
sqrt(2) times the ``inn`` side alone                1.092
output-referred density                             0.232
gain multiplied, not divided                        0.054
``inoise_total``, gain at each step's upper end     1.042
==================================================  ======================

Scaling every resistor of the case by 1.0445 or 0.9565 (with the shaping
capacitor scaled back) moves both figures 2.2 % either way, and the test
holds that this fails the check.

Hand calculation of the block
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The second check of the block compares the bench's density on the schematic
netlist (``build/netlist/ctle.spice``, tt models, 27 C, plain ngspice) with a
hand calculation at 30 MHz. That frequency is about a tenth of the
degeneration zero (290 MHz as the sizer predicts it for the layout, 364 MHz
for the schematic), where CS changes the impedance between the sources by
under 1 % and the low-frequency half circuit holds. Flicker noise is not
small anywhere below the zero in this kit. Near 30 MHz it is about a third
of the density's power (32 % in the hand calculation, 31 % in ngspice's own
breakdown of the schematic at 31.6 MHz), so the hand calculation carries it
as terms of its own.

The small-signal values are the sizer's evaluation of the sizes at tt_27
for the schematic (drawn split's gm, gmb and gds, no wiring), as
``tayfin.sizer.predict`` forms them. The figures in this section are of the
block before it was re-sized in both views. ``tests/test_noise_bench.py``
repeats the calculation on the committed sizes in every test run.

====================  ==========  ====================  ==========
Quantity              Value       Quantity              Value
====================  ==========  ====================  ==========
pair gm               24.760 mS   tail gm (M3)          19.645 mS
pair gmb              3.064 mS    tail gds              0.3384 mS
pair gds              1.264 mS    tail ID               1.723 mA
pair ID               1.723 mA    RD                    256.09 Ohm
pair VDS, VSB         0.960 V,    RS                    627.85 Ohm
                      0.399 V
====================  ==========  ====================  ==========

With G = gm + gmb + gds of the pair and Y = 2/RS + gds of a tail, a
drain noise current of a pair device acts as its own gate voltage over gm.
A tail's noise current and RS's reach the input through G/(Y gm)
(333.4 Ohm), and a load's through (1 + G/Y)/gm (373.8 Ohm). Both halves add,
RS counts once, and M5 moves both tails alike, so it adds nothing.

The excess noise factor gamma comes from the kit's own model. Each device is
simulated alone at the sizer's drain current, VDS and VSB, and gamma is its
thermal drain noise over 4kT gm: 1.150 for the pair (L = 0.15 um) and 1.948
for the tail (L = 0.5 um), far above the long-channel 2/3. The kit's
nfet_01v8 uses BSIM4's tnoiMod = 1, whose drain noise is
4kT (Vdseff/ID) ((beta (gm + gmb) + gds)^2 - theta^2 (gm + gmb + gds)^2),
with rnoia = 0.94 and rnoib = 0.26 in every bin. Taking beta and theta as
those two and Vdseff as the ``.op``'s vdsat gives 1.20 and 1.99. The same
runs give each device's flicker current at 30 MHz.

========================================================  ==============
Term at 30 MHz                                            V^2/Hz
========================================================  ==============
pair channel, 2 x 4kT gamma/gm                            1.539e-18
pair flicker, 2 x S/gm^2                                  6.900e-18
tail channel through RS, 2 x 4kT gamma gm3 (G/(Y gm))^2   1.410e-16
tail flicker through RS, 2 x S (G/(Y gm))^2               7.527e-17
RS, 4kT (4/RS) (G/(Y gm))^2                               1.174e-17
loads, 2 x 4kT/RD ((1 + G/Y)/gm)^2                        1.809e-17
M5 and Ibias                                              0
total                                                     2.545e-16
========================================================  ==============

The total is 15.953 nV/sqrt(Hz). The bench gives 15.788 nV/sqrt(Hz) at
30 MHz (between grid points on log-log axes), 1.0 % below, and the check
holds the gap within 25 %. Without the flicker terms the hand calculation
gives 13.13 nV/sqrt(Hz), and the bench would sit 20 % above it. The same run
prints 13.742 nV/sqrt(Hz) at 100 MHz and 0.3350 mVrms on the schematic.

Corners
~~~~~~~

The figures below are from the run named above,
``signoff sim build/noise_work/ctle_noise.toml noise --out build/noise_work/run -j 3``,
on the extracted netlist, at every corner of ``signoff/ctle_sky130.toml`` as
it then stood, and of the block before it was re-sized in both views (user
guide "CTLE sizer", section "The SKY130 design"). On the re-sized block the
sign-off run ``signoff run signoff/ctle_sky130.toml`` gives 0.187 to
0.221 mVrms over its 15 corners, the worst at ss_85.

====================  ===========================  =====================
Corner                ``vn_in_100meg_nv``          ``vn_in_mvrms``
                      (nV/sqrt(Hz))                (mVrms)
====================  ===========================  =====================
tt_27                 14.157                       0.3241
tt_0                  13.671                       0.3136
tt_85                 15.245                       0.3471
ss_0                  14.620                       0.3168
ss_85                 16.268                       0.3494
ff_0                  12.285                       0.3036
ff_85                 13.760                       0.3383
ff_0_1p89v_high       14.900                       0.3217
ff_0_1p71v_high       14.983                       0.3239
ff_85_1p71v_high      16.681                       0.3573
ff_85_1p89v_high      16.603                       0.3550
ss_0_1p89v_high       14.603                       0.3160
tt_27_1p8v_high       15.341                       0.3306
ss_85_1p71v_low       13.604                       0.3349
====================  ===========================  =====================

The row is met at every corner. The worst is 0.357 mVrms at
ff_85_1p71v_high, against the limit of 1 mVrms. The tails' channel noise,
brought to the input through RS, is the largest share (55 % of the power at
30 MHz at tt 27 C), and their flicker noise the next (30 %). Both grow with
the square of RS, and the channel term with the tail's gm as well.

Transient bench
---------------

The transient bench ``benches/sky130/tran.sp`` drives the CTLE with a PRBS7
pattern at 2 Gb/s through the reference channel and measures the eye of the
differential output. It supplies the figure of the ``eye_height`` row
(``tran.eye_height_mv``, at least 100 mV, a stretch row). The deck writes the
differential output over one pattern period into its run folder, and the post
script ``benches/sky130/eye.py`` computes the eye from that file with
``tayfin.eye``. The post script prints three figures:

=================  ====  ==========================================================
Figure             Unit  Meaning
=================  ====  ==========================================================
``eye_height_mv``  mV    height of the differential eye at the best sampling delay
``eye_width_ui``   UI    part of the UI around that delay over which the eye is open
``eye_delay_ui``   UI    sampling instant after the start of the bit's edge
=================  ====  ==========================================================

Drive and channel
~~~~~~~~~~~~~~~~~

=======================  ================================================================
Quantity                 Value
=======================  ================================================================
Pattern                  PRBS7, x^7 + x^6 + 1, Fibonacci register seeded with 1111111
Period                   127 bits, 64 of them ones
Bit rate                 2 Gb/s, a UI of 500 ps
Edges                    linear, 50 ps (0.1 UI), each starting at its bit boundary
Input common mode        ``{vcm}``
Swing of each input      vid peak to peak, +-vid/2 about vcm
Differential input       +-vid (+-200 mV at vid = 0.2 V)
Channel on each input    one real pole at 434.0 MHz (tau = 366.7 ps), 8 dB loss at 1 GHz
Output load              ``{cload}`` from each output to ground
=======================  ================================================================

The row asks for vid amplitude per input. The bench reads this as the swing
of each input from its low level to its high level, so each input moves by
vid/2 either side of vcm and the differential input takes the levels +vid and
-vid. This keeps vid the magnitude of the differential input voltage, as its
name says.

The pattern comes from a PWL source at levels of +1 and -1 that holds one
period and repeats it from the start (``r=0``). Its points are printed by
``python3 -m tayfin.eye --pwl``, and ``tests/test_tran_bench.py`` holds the
deck's points equal to that generator. ngspice 45 on this machine rejects the
pattern source ``PAT`` as an unknown parameter, so the bench does not use it.
An ideal voltage-controlled source scales the pattern onto each input about
vcm.

The channel is built in the bench from ideal elements. Each input passes
through its own RC low-pass (1 kOhm into tau/1 kOhm to ground) and an ideal
unity buffer that drives the block. The buffer keeps the block's gate
capacitance off the channel's pole. The corner frequency is
1 GHz/sqrt(10^0.8 - 1), the same channel as in the ac bench's ``flatness``
figure.

Settling, step and run length
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The deck runs ``tran 5p 73.5n 10n 5p`` with ``set num_threads=1``: 20 bits
(10 ns) of settling, then one pattern period of 127 bits (63.5 ns), with a
maximum step of 5 ps. Only the period is saved. The run is therefore bounded
by a count of at least 14 700 steps, and at tt_27 it saved 13 085 points over
the period.

The run starts from the operating point at the level of the pattern's last
bit, so the first bits carry the start-up transient. The slowest pole of
channel and block is the channel's (tau = 0.367 ns). The block's slowest pole
is its degeneration pole, the zero times the degeneration factor, which the
sizer's half-circuit model of the committed sizes puts at 2.10 GHz at tt_27
(tau = 76 ps) and at no less than 1.62 GHz over the corners (tau = 98 ps at
ff_85_1p71v_high). Its output pole lies between 2.25 and 3.33 GHz. The RS CS
product that sets the degeneration zero is longer than all of these, 0.55 ns
at tt_27 (zero at 290 MHz) and at most 0.71 ns over every corner and input
common mode of the sizer (zero at 225 MHz). The settling is set against that
longest time constant, because a bench started away from its steady state
would show a first bit that no later period repeats. 10 ns is 14 times
0.71 ns and 27 times the channel's tau, and ``tests/test_tran_bench.py``
holds it above five times the longer of the two.

Eye method
~~~~~~~~~~

The deck writes ``eye_wave.txt`` (time and ``v(outp) - v(outn)``) with
``wrdata``. The post script reads it and checks that the time rises with no
step above 7.8125 ps (one grid step) and that the file spans 10 ns to 73.5 ns.
It then interpolates the waveform linearly onto 64 phases per UI, 8128
samples over the period.

Every delay on this grid over the whole period is tried, a whole number of UI
plus a phase, so the search finds the delay of channel and block itself. At
delay d, bit i of the period is read at sample 64 i + d, taken around the
period because the waveform repeats. The height at a delay is the lowest
sample among the ones less the highest sample among the zeros, and
``eye_height_mv`` is the largest height found. A closed eye therefore gives a
height of zero or less, which the post script prints, so the row misses
rather than the run being voided. ``eye_width_ui`` is the run of consecutive
delays with a positive height that holds the best one, in UI.

The eye of this block is flat on top, its height set by the settled levels of
long runs, so the best delay alone would land anywhere on the flat part.
Delays whose height is within 0.1 percent of the waveform's swing of the best
height therefore count as tied, and ``eye_delay_ui`` gives the middle of the
tied run. The plot is centred on the same delay.

The post script exits non-zero and prints no figure when the file is missing,
holds an unparsed line, a non-finite value or a wrong number of columns, when
its time goes backwards or steps more than one grid step, or when it does not
span the period. The search takes the polarity as given, so an inverted block
shows a negative height. The ``polarity`` row of the ac bench holds the sign.

Running it
~~~~~~~~~~

The bench is listed in ``signoff/ctle_sky130.toml``, and every ``signoff run``
measures the ``eye_height`` row at tt_27, ss_85 and ff_0, the three corners
that the specification's row names. The runs below were made
before it was listed, with ``build/tran_work/ctle_tran.toml``, a copy of that
file with this entry added after the ``cm`` bench, which is the entry the
configuration now holds:

.. code-block:: toml

   [[bench]]
   name = "tran"
   deck = "benches/sky130/tran.sp"
   post = "python3 benches/sky130/eye.py"

The post script puts its own checkout of ``tayfin`` first on the module path,
because another copy may be installed in editable mode.

==================================================================  ===============================================
Command                                                             What it does
==================================================================  ===============================================
``signoff sim build/tran_work/ctle_tran.toml tran --out DIR -j 3``  runs the bench at every corner, eye included
``python3 -m tayfin.eye --plot WAVEFORM PNG``                       draws the eye of one run's ``eye_wave.txt``
``python3 -m tayfin.eye --pwl``                                     prints the PWL lines of the drive
``python3 -m pytest tests/test_tran_bench.py``                      tests the pattern, the eye and the bench
==================================================================  ===============================================

Second calculation
~~~~~~~~~~~~~~~~~~

``tests/cases/tran_reference.spice`` is a stand-in ``ctle`` with the block's
ports and a flat differential gain of 1, its outputs ideal sources about
0.9 V. ``tests/test_tran_bench.py`` runs the bench on it in plain ngspice, as
``tests/test_benches.py`` runs the other benches, and computes the same eye
in numpy. The numpy side takes the channel's response to one 50 ps linear
edge in closed form (held within 2e-4 of a numerical convolution of the
channel's impulse response with the edge), sums it over every edge of three
pattern periods, scales it by the gain and vid, and samples and judges it as
the post script does. The two heights must agree within 5 percent.

====  ================  ====================  ======  =============  =============
Gain  Bench height      Second calculation    Gap     Bench width    Second width
====  ================  ====================  ======  =============  =============
1     184.665 mV        184.793 mV            -0.07%  0.7812 UI      0.7812 UI
0.5   92.333 mV         92.396 mV             -0.07%  0.7812 UI      0.7812 UI
====  ================  ====================  ======  =============  =============

Both sides put the best delay at 1.0312 UI. The test also runs the post
script on the bench's file and finds the same figures.

Results over the corners
~~~~~~~~~~~~~~~~~~~~~~~~

The figures below are from ``signoff sim build/tran_work/ctle_tran.toml tran
--out build/tran_work/run -j 3``, run from the project's root on the
extracted netlist of the block before it was re-sized in both views. On the
re-sized block the sign-off run, which takes tt_27, ss_85 and ff_0, gives an
eye height of 326.0 mV at worst, at ff_0. The last two columns hold the eye
height against 2 vid times the DC gain, with ``dc_gain_db`` from ``signoff
sim build/tran_work/ctle_tran.toml ac --out build/tran_work/run_ac -j 3`` on
the same netlist.

=================  =============  ============  ============  ===========  ======
Corner             eye_height_mv  eye_width_ui  eye_delay_ui  2 vid A_DC   Gap
=================  =============  ============  ============  ===========  ======
tt_27              269.50         0.9688        0.7969        269.08 mV    +0.16%
tt_0               270.77         0.9688        0.7969        270.33 mV    +0.16%
tt_85              267.26         0.9688        0.8125        266.85 mV    +0.15%
ss_0               276.68         0.9375        0.7969        275.55 mV    +0.41%
ss_85              274.22         0.9375        0.7969        273.19 mV    +0.38%
ff_0               267.20         0.9844        0.8906        267.21 mV    -0.00%
ff_85              261.54         0.9844        0.8750        261.54 mV    -0.00%
ff_0_1p89v_high    279.87         0.9375        0.7812        279.44 mV    +0.15%
ff_0_1p71v_high    276.42         0.9531        0.7812        275.97 mV    +0.16%
ff_85_1p71v_high   271.97         0.9219        0.7969        271.52 mV    +0.17%
ff_85_1p89v_high   274.84         0.9375        0.7969        274.41 mV    +0.16%
ss_0_1p89v_high    278.30         0.9375        0.7812        277.25 mV    +0.38%
tt_27_1p8v_high    275.84         0.9375        0.7969        275.17 mV    +0.24%
ss_85_1p71v_low    258.30         0.9844        0.8750        257.92 mV    +0.15%
=================  =============  ============  ============  ===========  ======

The row is met at every corner, with 258.3 mV at ss_85_1p71v_low the least
and 279.9 mV at ff_0_1p89v_high the greatest, against 100 mV.

The block over-equalises this channel. At tt_27 the output settles at about
+-135 mV after a long run and overshoots to +-174 mV after a transition, and
the lowest one and the highest zero at the best delay are the settled levels
of long runs. The height is therefore 2 vid times the DC gain, within 0.41
percent at every corner, and the corners with the least DC gain
(ss_85_1p71v_low and ff_85) have the lowest eyes. A flat gain equal to the
DC gain of tt_27 would give 0.673 times 184.8 mV, or 124 mV, after this
channel (the second calculation scaled). The peaking lifts the eye from there
to the bound set by the DC gain, and more peaking would not raise it further.
It leaves the eye open over 0.92 to 0.98 UI.

``make plots`` runs the bench at tt_27 into ``build/plots/tran_run`` and draws
its eye into ``build/plots/eye_sky130.png``. The eye of the tt_27 run above was
drawn by
``python3 -m tayfin.eye --plot build/tran_work/run/spec/tran/tt_27/eye_wave.txt
build/plots/eye_sky130.png --title "SKY130 CTLE, tt_27, extracted netlist,
after the 8 dB channel"``.

Run time
^^^^^^^^

At tt_27 the run took 127 s in the run above, from its deck being written to
its waveform, with three corners running at once. The run folder of an
earlier tt_27 run of the same deck, rerun alone with ngspice on one thread,
took 101 s. The whole run of 14 corners took
589 s with ``-j 3``, extraction included.

Offset over 500 samples
-----------------------

``make mc500`` runs the offset bench over 500 mismatch samples of the
extracted netlist at tt 27 C, through ``signoff sim signoff/ctle_sky130.toml
offset --samples 500 --seed N --corner tt_27``, and prints the sigma, the
mean, the 3sigma span about the mean and the worst sample. The default seed
is 20261225, and ``make mc500 SEED=N`` takes another. The script refuses the
seeds 1 to 40, which are the sign-off run's own samples. It reads every
sample's ``vos_mv`` from its run folder, fails on a missing or garbled one
or on any failed run, and prints its own summary. A missed row alone is
printed and does not fail it.

``make mc500 SEED=4242 JOBS=6`` on the committed design, the same run on
the block of e69b661 (before the pair and loads were interleaved), and
``make mc500 JOBS=3`` on the block before it was re-sized in both views,
gave:

==========================  =================================  =================================  ===========================
Figure                      Committed design                   Block of e69b661                   Block before re-sizing
==========================  =================================  =================================  ===========================
Samples, seed               500, 4242                          500, 4242                          500, 20261225
Sigma                       2.431 mV                           2.502 mV                           3.493 mV
Mean                        +0.071 mV                          +0.132 mV                          +0.539 mV
3sigma span                 -7.223 to +7.365 mV                -7.376 to +7.639 mV                -9.941 to +11.019 mV
Worst sample                +7.445 mV (tt_27_sample_42420374)  +8.240 mV (tt_27_sample_42420287)  +10.487 mV (seed 612250034)
Sizer's prediction          2.591 mV                           2.362 mV                           3.585 mV
40 samples of the sign-off  2.753 mV                           2.722 mV                           3.478 mV
==========================  =================================  =================================  ===========================

The mean is close to the systematic offset of the extracted netlist (0.077
to 0.097 mV over the corners now, 0.209 to 0.234 mV on e69b661 and 0.455 to
0.482 mV before re-sizing). The run before re-sizing took 6 min 53 s with
three ngspice jobs on a machine shared with other work.

Time of the test command
========================

On two cores (``HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`` on a clean
clone of 981fbf0, the interleaved block with its guides), ``make test`` took
1541 s: netlist and layout 1 s, pytest 426 s, the sign-off run 1097 s and the
schematic rows 17 s. Of the sign-off run, the sizer's rebuilt sizes took
250 s of processor time, the spec rows 775 s, most of it the transient bench
at 15 corners, and the six faults 70 s. The whole ``.ci/run`` took 1553 s.
The extracted netlist of the interleaved block holds 3339 resistors. The
block of e69b661, with 4955, took 1798 s (sign-off run 1432 s, spec rows
1124 s), and before that, with 14 corners and the sizer judging one view,
``make test`` took 1293 s.
