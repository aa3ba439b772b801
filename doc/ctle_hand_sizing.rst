CTLE hand sizing for SKY130
===========================

The CTLE is a resistively loaded NMOS differential pair with one tail source
per side and RC degeneration between the two source nodes (``s1`` and
``s2``). The pair M1 and M2 sets the gain. The loads RD1 and RD2 set the
output common mode and the output pole. RS and CS between the sources set the
zero and the amount of peaking. M5 takes the reference current at ``ibias``
and the tails M3 and M4 mirror it. M1 (gate ``inp``) drives ``outn`` and M2
(gate ``inn``) drives ``outp``, so ``outp`` is in phase with ``inp``.

This guide works the equations of "Tayfin architecture", section "The CTLE",
for the sizes in ``design/sky130/ctle.sizes.toml``. It shows why those sizes
meet the specification and where the calculation is weakest.

Ports
-----

=========  =========  ====================================================
Port       Direction  Function
=========  =========  ====================================================
``inp``    input      differential input, common mode 1.2 V
``inn``    input      differential input, common mode 1.2 V
``outp``   output     differential output into 50 fF, in phase with ``inp``
``outn``   output     differential output into 50 fF
``ibias``  input      100 uA reference current, sunk by M5
``vdd``    supply     1.8 V nominal
``vss``    supply     ground
=========  =========  ====================================================

Sizes
-----

The sizes file is the only place a size is written. The table below copies
it for the calculation. A MOS ``w`` is the width of one finger, so the total
width is ``w`` times the fingers. A resistor or capacitor with several units
is that many instances in parallel.

======  ===============================  =======  =======  ================
Device  Kit device                       w (um)   l (um)   Fingers or units
======  ===============================  =======  =======  ================
M1, M2  sky130_fd_pr__nfet_01v8          6.0      0.25     16 fingers each
MD1     sky130_fd_pr__nfet_01v8          6.0      0.25     2 fingers
M3, M4  sky130_fd_pr__nfet_01v8          4.0      0.5      28 fingers each
M5      sky130_fd_pr__nfet_01v8          4.0      0.5      2 fingers
MD2     sky130_fd_pr__nfet_01v8          4.0      0.5      2 fingers
RD1     sky130_fd_pr__res_high_po_5p73   5.73     12.3     2 units
RD2     sky130_fd_pr__res_high_po_5p73   5.73     12.3     2 units
RDD     sky130_fd_pr__res_high_po_5p73   5.73     12.3     2 units
RS      sky130_fd_pr__res_high_po_5p73   5.73     6.0      1 unit
CS      sky130_fd_pr__cap_mim_m3_1       13.5     13.5     4 units
======  ===============================  =======  =======  ================

The load row is drawn as RDD, RD1, RD2, RD2, RD1, RDD, so the two loads
share one centroid and a dummy strip closes each end.

How the figures were obtained
-----------------------------

The device values at the operating point come from the kit model at one
point only (tt, 27 C, 1.8 V). They were printed by the ngspice run
``tests/cases/ctle_hand_tt.sp`` on the schematic netlist
``build/netlist/ctle.spice`` with the models of
``$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice``. Everything else in
this guide is hand calculation from those values and from the kit's model
files.

To repeat the run, build the netlist with ``make netlist`` and start the deck
from an empty folder of your own, because it writes its AC data to the
current folder::

    OMP_NUM_THREADS=1 ngspice -b <repository>/tests/cases/ctle_hand_tt.sp

Bias
----

M5 has 2 fingers and each tail has 28 fingers of the same 4 um by 0.5 um
finger, so each tail carries 14 times the 100 uA reference, or 1.4 mA, by
ratio. The supply current is both tails plus the reference branch, which
gives 2.9 mA by ratio against the 4 mA limit.

The run gives 1.287 mA per tail, 8 percent below the ratio, because the
tails work at a VDS of 0.32 V while the diode sits at 0.83 V. The supply
current in the run is 2.675 mA. The rest of this guide uses the tail current
of the run.

Operating point
---------------

.. table:: Operating point at tt 27 C

   ===============================  =======
   Quantity                         Value
   ===============================  =======
   Pair drain current (mA)          1.287
   Pair gm (mS)                     15.17
   Pair gmb (mS)                    2.80
   Pair gds (mS)                    0.250
   Pair VGS (V)                     0.875
   Pair VSB (V)                     0.325
   Pair VDS (V)                     0.978
   Pair VDSAT (V)                   0.132
   Pair drain capacitance (fF)      46.9
   Tail gm (mS)                     10.94
   Tail gds (mS)                    0.452
   Tail VDS (V)                     0.320
   Tail VDSAT (V)                   0.180
   Supply current (mA)              2.675
   Output common mode (V)           1.305
   ===============================  =======

The pair's drain capacitance is the sum of the gate-drain overlap (23.6 fF),
the drain junction (23.6 fF) and the intrinsic drain term (-0.4 fF). The
pair works at gm/ID = 11.8 /V, so ID/gm = 84.9 mV. The gds of a 0.25 um
device is not small (RD gds = 0.096), and the source node moves while the
body stays on ``vss`` (gmb = 0.18 gm), so both enter the gain below.

Passive values
--------------

The load and degeneration resistors use the kit subcircuit
``sky130_fd_pr__res_high_po`` in
``$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice``.
The ``_5p73`` cell fixes ``w`` at 5.73 um. The subcircuit places one head and
one body in series::

    .param  rbody_dw = {-0.001+sw_polycd*2e6}
    + rhead_ps = 345.8312
    + weff = {w+rbody_dw-0.0672*max(0.69-w,0)+2*sw_polycd}
    + leff = {l+0.247}
    rhead r0 rb rhead_model w = {weff+0.1558} l = 1
    rbody rb r1 rbody_model w = {weff} l = {leff}

With the body sheet ``sw_sky130_fd_pr__res_high_po_rs`` (325 ohm/sq at the
nominal corner) and the head factor ``sw_poly_head_res`` (1 at nominal), the
resistance is::

    R = 345.8 * sw_poly_head_res / (weff + 0.1558) + rsh * (l + 0.247) / weff

At tt, ``weff`` is 5.729 um, so the head is 58.8 ohm. The body of one load
unit (l = 12.3 um) is 711.8 ohm at the model's 30 C and 710.7 ohm at 27 C
with the body's first-order coefficient of 0.514e-3 /K. One unit is then
769.5 ohm, and the two units of RD in parallel give 384.7 ohm. RS
(l = 6.0 um) is 58.8 + 353.8 = 412.6 ohm. The run agrees, because
(1.8 V - 1.3047 V) / 1.2875 mA is 384.7 ohm.

The MIM subcircuit ``sky130_fd_pr__cap_mim_m3_1`` in ``models_capacitors.spice``
of the same folder has an area term only::

    C = sw_cap_mim_ca * (w + sw_cap_mim_dw) * (l + sw_cap_mim_dw)

With ``sw_cap_mim_ca`` = 2.0 fF/um2 and ``sw_cap_mim_dw`` = 0.15 um from
``parameters_cap_nom.spice``, one 13.5 um by 13.5 um unit is 372.6 fF and the
four units of CS are 1.491 pF.

Each resistor also carries its own capacitance to the substrate, half at each
end, from ``sky130_fd_pr__model__parasitic__cap_p2ps`` at 0.106 fF/um2 over
``weff`` times ``l + 2.08``. One load unit has 8.7 fF, so the two units of
RD place 8.7 fF on the output at tt. The factor ``sw_fox_poly_cap`` of the
corner's capacitor file scales this capacitance.

Gain, zero and poles at tt
--------------------------

In the form of the plan, with D = 1 + gm RS/2:

* D = 1 + 15.17 mS x 206.3 ohm = 4.13
* DC gain gm RD / D = 5.84 / 4.13 = 1.41, or 3.00 dB
* zero 1/(2 pi RS CS) = 258.7 MHz
* degeneration pole D times the zero = 1068 MHz
* output pole 1/(2 pi RD Cout) = 3.92 GHz, with Cout = 50 fF + 46.9 fF +
  8.7 fF = 105.6 fF

Three effects that the plan's form leaves out are large enough to matter
here. The pair's gds loads the output. The body effect adds gmb to the
degeneration because the source moves. The tail's gds (0.452 mS, or 2.2 kohm)
is in parallel with each half of RS, so each source node sees
Rs' = 206.3 ohm || 2.21 kohm = 188.7 ohm. The half circuit then gives::

    A0 = gm RD / (1 + RD gds + (gm + gmb + gds) Rs')
    D  = 1 + (gm + gmb + gds) Rs' / (1 + RD gds)
    fz = 1 / (2 pi Rs' 2CS)
    fp = D fz
    fo = 1 / (2 pi (RD || 1/gds) Cout)

At tt this gives A0 = 5.84 / 4.534 = 1.29 (2.19 dB), D = 4.14,
fz = 282.9 MHz, fp = 1170 MHz and fo = 4.29 GHz. The high-frequency gain is
gm RD / (1 + RD gds) = 14.5 dB. These values go into the results below.

The peaking at 1 GHz is the gain at 1 GHz over the DC gain::

    |1 + j f/fz| / (|1 + j f/fp| |1 + j f/fo|) = 3.67 / (1.32 x 1.03) = 2.72

This is 8.69 dB, against 9.02 dB in the plan's form. The same expression,
evaluated on a fine frequency grid, reaches its maximum at 2.19 GHz and falls
3 dB below it at 6.18 GHz, which is the bandwidth.

Corners
-------

The passives move the zero and D. The kit's corner files give these factors
(``parameters_res_*.spice``, ``parameters_cap_*.spice`` and
``parameters_fet_*.spice`` in the ``continuous`` folder):

===================================  =======  =======  =======
Parameter                            low      nominal  high
===================================  =======  =======  =======
sw_sky130_fd_pr__res_high_po_rs      277      325      370
sw_poly_head_res                     0.875    1        1.125
sw_cap_mim_ca (fF/um2)               1.78     2.00     2.23
sw_cap_mim_dw (um)                   0.055    0.15     0.245
sw_fox_poly_cap                      0.81     1        1.19
sw_polycd (nm), ff and ss files      -5.5     0        +5.5
===================================  =======  =======  =======

At ff with low passives the body sheet falls by 15 percent, the head by
12.5 percent and one MIM unit by 12.2 percent. At 0 C RD is 325.3 ohm, RS is
349.8 ohm and CS is 1.308 pF. The zero rises by 33 percent to 375.3 MHz and D
falls from 4.14 to 3.73. The peaking at 1 GHz falls from 8.69 dB to 7.13 dB,
which leaves 1.1 dB above the 6 dB row. This is the case of finding R2 in
"Design review of the plan", worked for these sizes.

The device values stay at their tt 27 C values in every column of the
results, and only the passives, their temperature and the supply change.
At 85 C the pair's gm at the same current is lower. If gm is 10 percent
lower, the peaking at ff 85 C falls from 7.36 dB to 7.16 dB.

Headroom is lowest at ss with the 1.71 V supply and high resistors. At 85 C
RD is 450.3 ohm and the output common mode is
1.71 V - 1.287 mA x 450.3 ohm = 1.130 V. At the ratio current of 1.4 mA it
would be 1.080 V. The ss file raises the pair's threshold by
0.015 V x 1.209 = 18 mV (the length and width factors of the ``delvto``
expression below), so the source node falls from 0.325 V to about 0.307 V.

============================  ========  =======  ========
Device at ss 85 C             VDS (V)   VDSAT    Margin
============================  ========  =======  ========
Pair (output to source)       0.82      0.13     0.69
Tail (source node to vss)     0.31      0.18     0.13
============================  ========  =======  ========

The tails are the tight side. The VDSAT figures are those of the tt run, and
the temperature shift of VGS is not included.

The channel
-----------

The reference channel is one real pole at fc = 434 MHz, which gives 8 dB of
loss at 1 GHz. The CTLE's zero sits below that pole and its degeneration pole
just above 1 GHz, so the CTLE's rise leads the channel's loss and the sum
bulges in the middle of the band. The table gives the CTLE's rise over its DC
gain, the channel's loss and their sum at tt.

=========  ============  ==========  =========
f (MHz)    Channel (dB)  CTLE (dB)   Sum (dB)
=========  ============  ==========  =========
100        -0.22         0.48        0.25
200        -0.84         1.63        0.79
300        -1.70         2.97        1.28
434        -3.01         4.65        1.64
600        -4.64         6.30        1.66
800        -6.43         7.73        1.29
1000       -8.00         8.69        0.69
=========  ============  ==========  =========

The spread of the sum from 100 MHz to 1 GHz is 1.45 dB at tt against the
3 dB of the project's ``flatness`` row. At ss with high passives the zero
falls to 217 MHz and the spread grows to 2.52 dB at 0 C and 2.71 dB at 85 C,
which is the smallest margin in the results. At ff with low passives the
spread is 1.13 dB at 0 C and 1.06 dB at 85 C.

The first sizing used RS with l = 4.0 um and four MIM units of 21 um by
21 um, which placed the zero at 158.6 MHz at tt. That CTLE over-equalises the
reference channel. Worked with the present loads, the same calculation gives
a spread of 3.50 dB at ss 0 C and 3.61 dB at ss 85 C. Shrinking CS alone
would raise the zero but also cut the peaking, and four 13.5 um units with
the 4.0 um RS give 5.2 dB at ff 0 C, below the 6 dB row of finding R2. The
longer RS raises D from 3.33 to 4.14, which brings the peaking at ff 0 C back
to 7.13 dB while the zero stays near 283 MHz. The present sizes keep 1.1 dB
of margin on the peaking row at ff and 0.29 dB on the flatness row at ss,
where the first sizing kept 2.2 dB and missed by 0.61 dB. The cost is 1.9 dB
of DC gain and 0.36 mV of offset sigma at tt, because both follow D.

Offset
------

Finding R1 of "Design review of the plan" asks for the offset in three
terms, referred to the input::

    pair  sigma(dVT)
    load  sigma(dR/R) (ID/gm) D
    tail  sigma(dI/I) (ID/gm) (D - 1)

D is 4.14 from the gain section, and ID/gm is 84.9 mV.

The threshold mismatch of ``sky130_fd_pr__nfet_01v8`` is set in its
subcircuit in ``models_fet.spice``::

    swx_vth = {... + sw_mm_vth0_sky130_fd_pr__nfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult) + ...}
    delvto = {swx_vth*(0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999)}

with ``sw_mm_vth0_sky130_fd_pr__nfet_01v8`` = 3.356e-3 (V um) in
``models_global.spice``. Here ``w`` is the width of the instance, which is
the whole device on the schematic and one finger after Magic extracts it.
Each pair device (W = 96 um, L = 0.25 um) has
3.356 mV / sqrt(24) x 1.248 x 0.968 x 1.001 = 0.828 mV, and the pair
difference is 1.17 mV. Each tail (W = 112 um, L = 0.5 um) has 0.486 mV, a
difference of 0.687 mV, and at the tail's gm/ID of 8.50 /V this is a current
mismatch sigma(dI/I) of 0.584 percent. M5 feeds both tails, so its own
mismatch does not reach the difference.

The resistor mismatch has a head and a body term in
``sky130_fd_pr__res_high_po``. The head term is
``sw_mm_sky130_fd_pr__res_generic_po_head`` = 6.3e-2 over sqrt(w mult), and
the body term is ``sw_mm_sky130_fd_pr__res_high_po`` = 2.06e-2 over
sqrt(w l mult), both in ``models_global.spice``. In one load unit the head
varies by 2.63 percent of 58.8 ohm and the body by 0.245 percent of
710.7 ohm, which gives 0.303 percent per unit. Each load averages its two
units to 0.214 percent, and the difference between RD1 and RD2 is
0.303 percent.

===========================  ===========  ==================
Term                         Schematic    Finger by finger
===========================  ===========  ==================
Pair (mV)                    1.17         1.26
Load (mV)                    1.06         1.06
Tail (mV)                    1.55         1.69
Total in quadrature (mV)     2.22         2.36
===========================  ===========  ==================

The second column treats each finger as its own instance with its own
mismatch, as the extracted netlist does (finding R5). A 6 um finger has
3.56 mV, and 16 of them average to 0.891 mV per device. Because the fingers
are wide, the estimate for the extracted netlist is only 7 percent above the
schematic estimate.

The design target is 4.0 mV sigma, which leaves room for a 40-sample draw to
pass the 5 mV limit. The estimate is 2.36 mV finger by finger, and three
times that is 7.1 mV against the 15 mV of the 3sigma row.

The sign-off run ``signoff run signoff/ctle_sky130.toml`` of the design with
one 5.5 um unit per load measured 4.24 mV sigma on the extracted netlist
(40 samples), above the design target. For those loads the hand estimate
made the load term the largest of the three (2.53 mV), and most of it came
from the head. Because the head mismatch shrinks with width but not with
length, the loads are drawn in the widest cell of the kit (5.73 um), and
each load is now two units of 12.3 um in parallel. The head is then 7.6 percent of a
unit instead of 15.3 percent, and the two heads of a load average. The load
term falls to 1.06 mV at the same RD, and the estimate from 3.29 mV to
2.36 mV finger by finger.

Results
-------

The columns hold the device values of the tt 27 C run. Only the passives,
their temperature and the supply follow the corner.

.. table:: Hand-calculated figures

   =============================  =======  =======  =======  =======  =======  =======
   Figure                         tt 27 C  ff 0 C   ff 85 C  ss 0 C   ss 85 C  Limit
   =============================  =======  =======  =======  =======  =======  =======
   RD (ohm)                       384.7    325.3    339.4    431.6    450.3
   RS (ohm)                       412.6    349.8    363.8    462.9    481.5
   CS (pF)                        1.491    1.308    1.308    1.685    1.685
   Degeneration factor D          4.14     3.73     3.82     4.45     4.56
   DC gain (dB)                   2.19     1.75     1.88     2.47     2.59     >= -6
   Zero (MHz)                     282.9    375.3    361.9    225.4    217.5
   Degeneration pole (MHz)        1170     1400     1384     1002     991
   Output pole (GHz)              4.29     5.09     4.89     3.81     3.66
   Peaking at 1 GHz (dB)          8.69     7.13     7.36     9.87     10.09    >= 6
   Bandwidth (GHz)                6.18     7.33     7.11     5.44     5.28     >= 2
   Flatness with channel (dB)     1.45     1.13     1.06     2.52     2.71     <= 3
   Supply current (mA)            2.67     2.67     2.67     2.67     2.67     <= 4
   Output common mode (V)         1.305    1.471    1.453    1.154    1.130
   Offset sigma (mV)              2.22                                         <= 5
   =============================  =======  =======  =======  =======  =======  =======

Check against the netlist
-------------------------

The same run ``tests/cases/ctle_hand_tt.sp`` also sweeps the differential
gain from 1 kHz. It gives 2.13 dB at 1 kHz and 8.52 dB of peaking at 1 GHz.
A fit of the response from 1 MHz to 250 MHz to (1 + s/wz)/(1 + s/wp) places
the zero at 274.6 MHz and the pole at 1019 MHz. The hand figures are 0.06 dB
and 3.0 percent away in gain and zero, and 15 percent high in the pole.

``tests/test_hand_calc.py`` repeats this run on every ``make test``. It fails
when the DC gain in the results table is more than 0.5 dB from the run or
the zero is more than 20 percent from the fit. It also fails when the pair
current, the pair gm, the supply current or the output common mode in the
operating point table differ from the run by more than 2 percent.

Where the calculation falls short
---------------------------------

* The smallest margins are 0.29 dB on the flatness row at ss 85 C with high
  passives and 1.1 dB on the peaking row at ff 0 C with low passives. Both
  rest on the device values of tt 27 C. The extracted netlist moves both, as
  the sign-off figures below show.
* Device values are those of tt 27 C in every column. The temperature and
  process shift of gm, gds and the capacitances at ff and ss is not in the
  calculation.
* The response has one zero and two poles. The source node's own
  capacitance (the pair's source junction and the tail's drain junction,
  77 fF per side, or 2.6 percent of 2CS), the gate-source
  feed-through and the distributed capacitance of the resistors are left
  out. The fitted degeneration pole of the run is 13 percent below the hand
  figure.
* The headroom at ss uses the tt VGS shifted by the corner's threshold step,
  and the tt VDSAT.

Sign-off figures
----------------

The figures in this section come from the sign-off run
``signoff run signoff/ctle_sky130.toml`` of the committed design
(SIGNOFF PASS). The AC and offset rows were measured on the netlist that
Magic extracts from the layout with RC parasitics. The ``polarity`` and
``flatness`` rows are the project's own, and the others are those of the
specification.

.. table:: Sign-off figures on the extracted netlist

   ========================  =======  =======  =======  =======  =======  =======  =======  =======
   Row                       tt_27    tt_0     tt_85    ss_0     ss_85    ff_0     ff_85    Limit
   ========================  =======  =======  =======  =======  =======  =======  =======  =======
   DC gain (dB)              2.022    2.067    1.969    2.423    2.367    1.676    1.541    >= -6
   Peaking at 1 GHz (dB)     8.954    9.074    8.726    9.824    9.311    7.945    7.739    >= 6
   Bandwidth (GHz)           4.042    4.102    3.912    3.597    3.425    4.765    4.557    >= 2
   Supply current (mA)       2.715    2.713    2.716    2.696    2.694    2.724    2.732    <= 4
   Polarity                  1        1        1        1        1        1        1        >= 0.5
   Flatness (dB)             1.947    1.973    1.909    2.805    2.640    1.099    1.341    <= 3
   ========================  =======  =======  =======  =======  =======  =======  =======  =======

The offset rows use 40 fixed-seed mismatch samples at tt_27. The schematic
figures come from ``signoff sim signoff/ctle_sky130.toml offset --schematic
--samples 40``.

==========  ============  ======================  ==============
Netlist     Sigma (mV)    3sigma span (mV)        Hand estimate
==========  ============  ======================  ==============
Extracted   2.414         -5.375 to 9.111         2.36
Schematic   1.892         -6.483 to 4.867         2.22
Limit       5             -15 to 15
==========  ============  ======================  ==============

The extracted sigma is 1.28 times the schematic sigma, where the hand
estimate gives 1.07. The standard error of a sigma from 40 samples is about
11 percent, and both measured figures lie within 1.5 standard errors of
their estimates.

The run also passed the remaining checks:

* DRC with the KLayout deck and with the full Magic rules
* LVS with Netgen, 18 devices and 7 ports
* parasitic extraction
* the area row, a stretch row, at 4425 um2 against 20000 um2
* both planted faults, listed below

==================  ===============================  ===========================
Fault               Change planted in a copy         Caught by
==================  ===============================  ===========================
``half_width_m2``   M2 drawn at half width           ``offset_3sigma``, 100.9 mV
``cs_short``        MIM plates joined in the layout  LVS
==================  ===============================  ===========================

Margins after extraction
~~~~~~~~~~~~~~~~~~~~~~~~

The schematic AC figures come from ``signoff sim signoff/ctle_sky130.toml ac
--schematic``. Over the corners the schematic gives 7.17 dB (ff_85) to
9.66 dB (ss_0) of peaking, 4.97 GHz (ss_85) to 7.72 GHz (ff_0) of bandwidth
and 1.13 dB (ff_0) to 2.48 dB (ss_0) of flatness.

=========================  ===============  ===============  =================
Figure                     Schematic        Extracted        Hand calculation
=========================  ===============  ===============  =================
Least peaking (dB)         7.17 at ff_85    7.74 at ff_85    7.13 at ff 0 C
Least bandwidth (GHz)      4.97 at ss_85    3.42 at ss_85    5.28 at ss 85 C
Greatest flatness (dB)     2.48 at ss_0     2.81 at ss_0     2.71 at ss 85 C
=========================  ===============  ===============  =================

Extraction raised the peaking at ff (7.17 dB to 7.74 dB at ff_85) and the
flatness at ss (2.48 dB to 2.81 dB at ss_0). The layout places the metal4
plate of ``s1`` over the metal3 plane of ``s2`` across the whole MIM array,
and the extracted netlist of the run holds 81 fF between ``s1`` and ``s2``.
This capacitance is in parallel with CS and lowers the zero. Added to CS
in the hand calculation, it raises the peaking at ff 85 C by 0.28 dB and the
flatness at ss 0 C by 0.19 dB, which is about half of the change that
extraction made. The rest of the change has not been traced.

The smallest margin of the run is 0.19 dB on the flatness row at ss_0. The
peaking row keeps 1.74 dB at ff_85 and the bandwidth row 1.42 GHz at ss_85.
The extracted bandwidth is about a third below the schematic figure at every
corner.
