Gate resistance and the RF figures
==================================

Neither kit's default device model carries the resistance of the drawn gate,
so ``tayfin.gate`` computes it for each split from the kit's own extraction
data. ``tayfin.rf`` then turns the characterised small-signal values and that
resistance into the figures of merit the study uses (fT, fmax, NFmin and
VIP3), and the sizer ranks the candidate splits with them.

Gate resistance of a split
--------------------------

A split has N_F fingers of width W_F and length L. Each finger runs from the
channel edge through a narrow poly head of length ``head`` to its poly
contacts, n_c of them, at one head or at both. A metal1 strap joins the
contact rows of all fingers, and the strap is fed at its end or at its
centre. The gate resistance is the sum of four terms:

======================  ================================================  =================================
Term                    Value                                             What it stands for
======================  ================================================  =================================
sheet                   Rsh W_F / (k L N_F)                               poly over the channel
head                    Rsh head / (L s N_F)                              narrow poly from the channel to the contact row
contact                 Rcon / (n_c s N_F)                                poly contacts
strap                   Rm1 N_F p / (w_s f s)                             metal1 strap over N_F finger pitches
======================  ================================================  =================================

Here s is the number of contacted heads (1 or 2), k is 3 for one head and 12
for two, p is the finger pitch (L plus the source/drain strip), w_s the strap
width, and f is 3 for a strap fed at its end and 12 for one fed at its centre.

The head term cannot be left out on the block's drawing. There the head is
0.3 um long at the gate length, which is 96 ohm per finger at
L = 0.15 um, more than half the contact's 152 ohm, so leaving it out would put
a short-finger split outside the 30 percent agreement with Magic below.

Values read from the kit
------------------------

The values are read from the files below when the model is used, never typed
in. A file that is missing, a key that is missing or found more than once, or
a value that is not a positive number stops the run with the file and the key
named.

======  ===========================================  =================================  =========================  =====
Kit     File (under the kit)                         Key                                Read as                    Ohm
======  ===========================================  =================================  =========================  =====
SKY130  ``libs.tech/magic/sky130A.tech``             ``resist (allpolynonres)/active``  48200 milliohm per square  48.2
SKY130  ``libs.tech/magic/sky130A.tech``             ``contact pc,xpc``                 152000 milliohm per cut    152
SKY130  ``libs.tech/magic/sky130A.tech``             ``resist (allm1)/metal1``          125 milliohm per square    0.125
IHP     ``libs.tech/parasitics/itf/sg13g2_typ.itf``  ``CONDUCTOR GatPoly RPSQ``         7.0 ohm per square         7.0
IHP     ``libs.tech/parasitics/itf/sg13g2_typ.itf``  ``VIA Cont RPV``                   15.0 ohm per via           15.0
IHP     ``libs.tech/parasitics/itf/sg13g2_typ.itf``  ``CONDUCTOR Metal1 RPSQ``          0.110 ohm per square       0.110
======  ===========================================  =================================  =========================  =====

The SKY130 tech file holds each extraction key once per variant: typical
(``()``, shared with ``(orig)`` and ``(si)``), high and low. The reader keeps
only the lines of the extract section that the typical variant reads and
requires exactly one value there, so the order of the variant blocks does
not matter. The IHP file is matched on whole names, because ``ContIntActiv``
(17.0 ohm) comes before ``Cont`` (15.0 ohm).

Assumptions
-----------

* Distributed factor. The gate current enters each finger evenly along its
  width, so the low-frequency real part of a finger fed at one head is a third
  of its end-to-end resistance (k = 3), and a twelfth when both heads are fed
  (k = 12). The strap carries the same even load per finger, hence its 3 and
  12.
* Contacts. The block draws one 0.17 um poly contact per finger, at the bottom
  head only, with the metal1 strap tapped at its centre by the input bus
  (``layout/sky130/devices.tcl``). The IHP split is drawn by the kit's own
  Magic generator, whose arrangement is in the drawing table below.
* Neglected. The poly and li under the metal1 strap (in parallel with it, so
  they only lower Rg), the mcon cuts from li to metal1 (9.3 ohm each, one per
  finger or more), the wiring from the strap to the port, the spreading
  where the narrow head meets the wider contact row, and the channel's own
  distributed resistance, which is part of the device model.
* Corner and temperature. Every value is the kit's typical one. Neither file
  gives a temperature coefficient for these keys, so Rg is the same at every
  corner of the specification. On SKY130 the high and low variants would move
  the poly sheet by +16 and -12 percent and the poly contact by +66 and
  -66 percent.

================  =========  =====================  ==========  ========  =================  ===========
Drawing           Head (um)  Contacts per head      Heads       Strap     Strap fed at       Min. W_F (um)
================  =========  =====================  ==========  ========  =================  ===========
SKY130 block      0.3        1                      1           0.33 um   centre             0.42
IHP generator     0.07       1                      2           0.21 um   end                0.15
================  =========  =====================  ==========  ========  =================  ===========

The IHP row is read from the kit's Magic generator (``sg13g2::sg13_lv_nmos_draw``)
and its drawing at L = 0.13 um: 0.07 um of narrow poly to a 0.30 um poly pad
on each head, a metal1 strap 0.21 um wide on each side with a metal2 strap
over it (neglected, it only lowers Rg), one via1 per head, and 0.38 um source
and drain strips. The two straps are joined by a metal2 line outside the
guard ring, whose half-lengths add about 0.2 ohm that the model leaves out.

Check against Magic's extraction
--------------------------------

``make check-gate-magic`` draws real MOS fingers with the block's gate
contact arrangement (``layout/test/gate_sky130.tcl``), extracts the gate net
as a resistor network with Magic (``extresist``), and runs the extracted
devices in ngspice at tt with source, drain and bulk at AC ground and the gate
at 0.9 V. The real part of the input impedance at 10 MHz, where omega Rg Cgg
stays below 0.002, must lie within a factor of 1.3 of the tool's Rg, so that
a factor of 2 either way fails.

Magic puts the whole gate of a device at the centre of its channel, so an
unsegmented finger would come out as W_F/2 of poly rather than the
distributed W_F/3. The structure therefore breaks the diffusion under each
finger into segments (0.01 um gaps, so it is an extraction structure and not
DRC clean) while the poly stays whole, and each segment becomes its own
device with its own gate point on a poly ladder. Magic also lumps a drawn
contact area into one node, so the mcon bar of the block is drawn here as the
single cuts it becomes on the mask. The devices' own real part (the model's,
not the gate's) is measured in the same deck with the gates joined directly
and subtracted, which de-embeds the structure in the way the study de-embeds
its pads. An extraction that writes no resistor on the gate net fails.

Run on this machine (``python3 -m tayfin.gate_magic``, 5.1 s):

==================  ====  ====  =====  =========  =======  =========  ========  ======
Case                W_F   N_F   L      Heads      Re(Zin)  Ladder     Tool Rg   Ratio
==================  ====  ====  =====  =========  =======  =========  ========  ======
long, one head      10    2     0.15   1          666.68   664.87     659.78    1.008
long, two heads     10    2     0.15   2          204.02   202.22     196.00    1.032
short, one head     1     8     0.25   1          41.58    36.48      34.40     1.060
==================  ====  ====  =====  =========  =======  =========  ========  ======

Resistances are in ohm and lengths in um. The long cases hold the sheet term
(81 and 68 percent of Rg), the short case the contact term (55 percent).
Two planted variants must fail, and the sign-off faults ``gate_k3`` and
``gate_rcon_double`` hold that they do:

====================================  ================  ================  ================
Variant                               Long, one head    Long, two heads   Short, one head
====================================  ================  ================  ================
k = 3 where 12 belongs                1.008             0.338 (fails)     1.060
Contact resistance doubled            0.904             0.864             0.683 (fails)
====================================  ================  ================  ================

Equations
---------

``tayfin.rf`` holds the figures in the study's form:

* fT = gm / 2pi(Cgs + Cgd)
* fmax = fT / (2 sqrt(Rg (gds + 2pi fT Cgd)))
* NFmin = 1 + K (f/fT) sqrt(gm (Rg + Rs)), a factor, with K = 21.0
* VIP3 = sqrt(24 gm / abs(gm3)), carrying the sign of gm3

K is the fitting parameter of the study's equation 1 (0.13-um RF CMOS and
Varactors Performance Optimization by Multiple Gate Layouts, Section III). It
is the least-squares fit of that equation to the study's Table III NFmin at
5.8 GHz, with gm and fT from its Table I and Rg and Rs from its Table II
(``python3 -m tayfin.study`` prints 21.00). Note that Table III is measured at
10 mA while Table I is at VGS = 1.1 V, so K carries that difference in bias.
The project uses NFmin to compare splits, not as a noise figure of the block.

The study's splits
------------------

``tests/fixtures/multifinger_study.toml`` holds the study's Tables I to III.
It is written by ``tests/fixtures/multifinger_study.py`` from the plain-text
copy of the study, so no number is typed in. Fed Table II with gm from
Table I, the equation module ranks the four splits by fmax in the order the
study measured. The figures below are from ``python3 -m tayfin.study`` and are
context only. The ordering is the test (``tests/test_study.py``).

=====  ===============  ===============  =================  =================  =======
Split  fT computed GHz  fT measured GHz  fmax computed GHz  fmax measured GHz  Gap GHz
=====  ===============  ===============  =================  =================  =======
2x36   90.0             99               115.0              70                 45.0
4x18   96.7             104              114.6              68                 46.6
6x12   96.8             107              109.5              65                 44.5
8x9    100.9            107              98.5               62                 36.5
=====  ===============  ===============  =================  =================  =======

The computed fmax is 36 to 47 GHz above the measured one, because the form
leaves out the source and drain resistances of the study's Table II and the
substrate network of its equivalent circuit. The gap between 2x36 and 4x18 is
only 0.4 GHz, so that step of the ordering is held by a small margin.

fmax against a second simulation
--------------------------------

``tayfin check --check fmax`` simulates the characterised device (one 4 um
finger at minimum L, VGS = VDS = VDD/2, tt 27 C) with the split's Rg as a
resistor in front of its gate, computes Mason's unilateral gain U from the
two-port admittances over 100 MHz to 10 THz, and finds where U falls through
one. The equation's fmax uses the table's fT, gds and Cgd at the same point.
The agreement asked is 15 percent.

======  ==========  ==============  ===============  =====
Kit     Rg (ohm)    Equation (GHz)  U = 1 (GHz)      Ratio
======  ==========  ==============  ===============  =====
SKY130  676.9       43.83           42.64            0.973
IHP     27.38       111.0           83.25            0.750
======  ==========  ==============  ===============  =====

SKY130 agrees. IHP is a listed miss (``tayfin:fmax_ihp`` in
``signoff/pending``). Its model carries an input loss of its own: at 1 GHz
Re(Y11) is 86 nS where Rg omega^2 Cgg^2 from Rg alone gives 45 nS, which is
about 25 ohm more in series with the gate, and the study's form has no term
for it. With that 25 ohm added to Rg the form gives 80 GHz, close to the
simulated 83 GHz. The IHP fmax of the split table is therefore optimistic by
about a quarter.

Choosing the split
------------------

On SKY130 fmax rises with N_F over the whole candidate range, because the
block's one-head, one-contact gate makes Rg fall almost as 1/N_F while the
drawn capacitance grows by only a few percent. fmax alone would therefore
always pick the most fingers, on the clean model and on one without the 1/N_F
term alike ("Design review", row R6). The split objective is
therefore the bandwidth of the pair as a common-source stage into the block's
own output node, from the open-circuit time constants:

* input: Rg (Cgs + Cgd (1 + gm Rout)), with Rg from the model above, strap
  included, and Cgs and Cgd of the drawn split, so the gate and head
  capacitance of every finger counts
* output: Rout (cload + Cdd), with Cdd of the drawn split, so the drain
  strips and their wiring count

Rout is RD in parallel with 1/gds, and the Miller gain is gm Rout. Cdd holds
Cgd, so Cgd sees Rg + Rout + gm Rg Rout in all, as the open-circuit method
asks. The bandwidth is f = 1 / (2pi (input + output)). ``tayfin.split``
takes the drawn split table at one corner, interpolates every split to the same drain current, computes
both time constants and fmax, and picks the widest bandwidth. Equal figures
go to the split with fewer fingers, and a best split at either end of the
candidate range is refused, because the range and not the trade would then
set it.

``make check-split`` runs the committed case ``tests/cases/split_sky130.toml``:
the drawn SKY130 split table at tt 27 C, 0.966 mA (the block's pair current
density on 72 um), RD = 384.7 ohm from "CTLE hand sizing for SKY130",
section "Passive values", and cload from the specification. The run gives:

======  ===  =====  ======  ======  ======  =======  ======  ========  =========
Split   N_F  VGS    Cgs     Cgd     Cdd     Rg       fT      fmax      Stage
             (V)    (fF)    (fF)    (fF)    (ohm)    (GHz)   (GHz)     (GHz)
======  ===  =====  ======  ======  ======  =======  ======  ========  =========
36x2    2    0.760  71.2    18.7    51.2    2052.23  20.81   4.16      0.447
18x4    4    0.760  71.5    18.7    51.6    544.16   20.72   8.04      1.350
12x6    6    0.761  71.9    18.7    52.0    255.71   20.63   11.69     2.198
9x8     8    0.761  72.2    18.8    52.5    151.66   20.54   15.13     2.838
6x12    12   0.760  72.4    18.8    53.4    74.42    20.79   21.74     3.600
4.5x16  16   0.776  73.3    18.9    54.3    45.87    21.59   28.37     3.948
4x18    18   0.777  73.4    19.0    54.8    37.85    21.43   31.05     4.071
2x36    36   0.786  75.8    19.3    58.9    13.35    20.02   49.80     4.382
1.5x48  48   0.793  77.7    19.5    61.7    9.19     19.28   58.40     4.361
======  ===  =====  ======  ======  ======  =======  ======  ========  =========

fmax ranks 1.5x48 first, at the end of the range. The stage bandwidth picks
2x36, inside the range, because the last step to 48 fingers lowers Rg by only
4 ohm while it adds 2.8 fF on the output and 2.1 fF on the gate. The case
expects 2x36, and ``make check-split`` fails when the choice changes or
reaches an end of the range.

The figure is held against a second simulation in ``tests/test_split.py``:
the drawn, extracted split as a common-source stage at the same bias, with
Rg as a resistor at its gate and RD and cload on its drain, gives the
-3 dB frequency of its AC gain. The two must agree within 15 percent:

=====  ==========  ===========  ===============  ==============  =====
Split  Input (ps)  Output (ps)  Time constants   Simulated       Ratio
=====  ==========  ===========  ===============  ==============  =====
2x36   2.24        34.08        4.382 GHz        4.547 GHz       1.038
18x4   86.29       31.61        1.350 GHz        1.504 GHz       1.114
=====  ==========  ===========  ===============  ==============  =====

The output node sets 2x36 and the gate sets 18x4, so each time constant is
held at one point. The method is known to read a little low, because it
adds the time constants of poles that are not all at one frequency.

The sign-off fault ``drop_nf_term`` plants a gate resistance without its 1/N_F
term (``tests/faults/drop_nf_term.patch``). Rg then runs from 4104 ohm at
36x2 to 410 ohm at 1.5x48, the input time constant dominates everywhere, and
the choice moves to 1.5x48, which ``make check-split`` reports as
"MISS, chosen split changed".

On IHP the gate is contacted at both heads with a contact of 15 ohm, so Rg
stays between 2.1 and 86 ohm and fmax of the drawn splits peaks inside the
range, at 4x18 (104 GHz at tt 27 C and VGS = 0.6 V), as the study's 4x18
did for power. The IHP fmax is optimistic by about a quarter, as the section
above shows.
