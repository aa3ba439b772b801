CTLE hand sizing for SKY130
===========================

The CTLE is a resistively loaded NMOS differential pair with one tail source
per side and RC degeneration between the two source nodes (``s1`` and
``s2``). The pair M1 and M2 sets the gain. The loads RD1 and RD2 set the
output common mode and the output pole. RS and CS between the sources set the
zero and the amount of peaking. M5 takes the reference current at ``ibias``
and the tails M3 and M4 mirror it. M1 (gate ``inp``) drives ``outn`` and M2
(gate ``inn``) drives ``outp``, so ``outp`` is in phase with ``inp``.

This guide sizes the stage from its small-signal equations in closed form,
without the sizer. Those sizes are kept in
``tests/cases/ctle_hand.sizes.toml``. It shows why those sizes met the
specification and where the calculation is weakest. The block in
``design/sky130/ctle.sizes.toml`` is now the sizer's (user guide "CTLE
sizer"), which also compares the two. The figures below are those of the
hand-sized block and its layout before the re-sizing.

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
M3, M4  sky130_fd_pr__nfet_01v8          8.0      0.5      28 fingers each
M5      sky130_fd_pr__nfet_01v8          8.0      0.5      2 fingers
MD2     sky130_fd_pr__nfet_01v8          8.0      0.5      2 fingers
RD1     sky130_fd_pr__res_high_po_5p73   5.73     12.3     2 units
RD2     sky130_fd_pr__res_high_po_5p73   5.73     12.3     2 units
RDD     sky130_fd_pr__res_high_po_5p73   5.73     12.3     2 units
RS      sky130_fd_pr__res_high_po_5p73   5.73     5.7      1 unit
CS      sky130_fd_pr__cap_mim_m3_1       12.5     12.5     4 units
======  ===============================  =======  =======  ================

The load row is drawn as RDD, RD1, RD2, RD2, RD1, RDD, so the two loads
share one centroid and a dummy strip closes each end. The section "Design
history" gives the sizes of the first cut and why they changed.

How the figures were obtained
-----------------------------

The device values at the operating point come from the kit model at one
point only (tt, 27 C, 1.8 V). They were printed by the ngspice run
``tests/cases/ctle_hand_tt.sp`` on the schematic netlist
``build/netlist/ctle.spice`` with the models of
``$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice``. The headroom at
ss 85 C comes from a second run, ``tests/cases/ctle_hand_ss85.sp``, on the
same netlist with the ss, high-resistor and high-capacitor files. Everything
else in this guide is hand calculation from those values and from the kit's
model files.

To repeat a run, build the netlist with ``make netlist`` and start the deck
from an empty folder of your own, because it writes its data to the current
folder::

    OMP_NUM_THREADS=1 ngspice -b <repository>/tests/cases/ctle_hand_tt.sp

Bias
----

M5 has 2 fingers and each tail has 28 fingers of the same 8 um by 0.5 um
finger, so each tail carries 14 times the 100 uA reference, or 1.4 mA, by
ratio. The supply current is both tails plus the reference branch, which
gives 2.9 mA by ratio against the 4 mA limit.

The run gives 1.300 mA per tail, 7 percent below the ratio, because the
tails work at a VDS of 0.32 V while the diode sits at 0.76 V. The supply
current in the run is 2.700 mA. The rest of this guide uses the tail current
of the run.

Operating point
---------------

.. table:: Operating point at tt 27 C

   ===============================  =======
   Quantity                         Value
   ===============================  =======
   Pair drain current (mA)          1.300
   Pair gm (mS)                     15.25
   Pair gmb (mS)                    2.816
   Pair gds (mS)                    0.2521
   Pair VGS (V)                     0.8756
   Pair VSB (V)                     0.3244
   Pair VDS (V)                     0.9736
   Pair VDSAT (V)                   0.1324
   Pair drain capacitance (fF)      46.95
   Tail gm (mS)                     15.35
   Tail gds (mS)                    0.3737
   Tail VDS (V)                     0.3211
   Tail VDSAT (V)                   0.1362
   Supply current (mA)              2.700
   Output common mode (V)           1.300
   ===============================  =======

The pair's drain capacitance is the sum of the gate-drain overlap (23.65 fF),
the drain junction (23.66 fF) and the intrinsic drain term (-0.35 fF). The
pair works at gm/ID = 11.7 /V, so ID/gm = 85.2 mV. The gds of a 0.25 um
device is not small (RD gds = 0.097), and the source node moves while the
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
769.5 ohm, and the two units of RD in parallel give 384.7 ohm. The body of
RS (l = 5.7 um) is 56.64 ohm per um of ``l + 0.247`` at 27 C, so RS is
58.8 + 336.8 = 395.6 ohm. The run agrees, because
(1.8 V - 1.2998 V) / 1.3001 mA is 384.7 ohm.

The MIM subcircuit ``sky130_fd_pr__cap_mim_m3_1`` in ``models_capacitors.spice``
of the same folder has an area term only::

    C = sw_cap_mim_ca * (w + sw_cap_mim_dw) * (l + sw_cap_mim_dw)

With ``sw_cap_mim_ca`` = 2.0 fF/um2 and ``sw_cap_mim_dw`` = 0.15 um from
``parameters_cap_nom.spice``, one 12.5 um by 12.5 um unit is 320.0 fF and the
four units of CS are 1.280 pF.

Each resistor also carries its own capacitance to the substrate, half at each
end, from ``sky130_fd_pr__model__parasitic__cap_p2ps`` at 0.106 fF/um2 over
``weff`` times ``l + 2.08``. One load unit has 8.7 fF, so the two units of
RD place 8.7 fF on the output at tt. The factor ``sw_fox_poly_cap`` of the
corner's capacitor file scales this capacitance.

Gain, zero and poles at tt
--------------------------

In the form of the plan, with D = 1 + gm RS/2:

* D = 1 + 15.25 mS x 197.8 ohm = 4.02
* DC gain gm RD / D = 5.87 / 4.02 = 1.46, or 3.29 dB
* zero 1/(2 pi RS CS) = 314.3 MHz
* degeneration pole D times the zero = 1262 MHz
* output pole 1/(2 pi RD Cout) = 3.92 GHz, with Cout = 50 fF + 46.95 fF +
  8.7 fF = 105.65 fF

Three effects that the plan's form leaves out are large enough to matter
here. The pair's gds loads the output. The body effect adds gmb to the
degeneration because the source moves. The tail's gds (0.3737 mS, or
2.68 kohm) is in parallel with each half of RS, so each source node sees
Rs' = 197.8 ohm || 2.68 kohm = 184.2 ohm. The half circuit then gives::

    A0 = gm RD / (1 + RD gds + (gm + gmb + gds) Rs')
    D  = 1 + (gm + gmb + gds) Rs' / (1 + RD gds)
    fz = 1 / (2 pi Rs' 2CS)
    fp = D fz
    fo = 1 / (2 pi (RD || 1/gds) Cout)

At tt this gives A0 = 5.87 / 4.47 = 1.31 (2.36 dB), D = 4.08,
fz = 337.5 MHz, fp = 1375 MHz and fo = 4.30 GHz. The high-frequency gain is
gm RD / (1 + RD gds) = 14.6 dB. These values go into the results below.

The peaking at 1 GHz is the gain at 1 GHz over the DC gain::

    |1 + j f/fz| / (|1 + j f/fp| |1 + j f/fo|) = 3.13 / (1.24 x 1.03) = 2.46

This is 7.83 dB. The same expression, evaluated on a fine frequency grid,
reaches its maximum at 2.37 GHz and falls 3 dB below it at 6.47 GHz, which
is the bandwidth.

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
12.5 percent and one MIM unit by 12.3 percent. At 0 C RD is 325.3 ohm, RS is
335.5 ohm and CS is 1.122 pF. The zero rises by 33 percent to 449.2 MHz and D
falls from 4.08 to 3.67. The peaking at 1 GHz falls from 7.83 dB to 6.23 dB,
which leaves 0.23 dB above the 6 dB row in this calculation. This is the case
of row R2 of "Design review", worked for these sizes. The
simulated figures below keep more, because the devices are faster at ff than
the tt values used here.

The device values stay at their tt 27 C values in every column of the
results, and only the passives, their temperature and the supply change.

Headroom
~~~~~~~~

Headroom is lowest at ss with the 1.71 V supply and high resistors, and the
tail is the tight side. The run ``tests/cases/ctle_hand_ss85.sp`` gives the
margins at ss 85 C with high passives, at the input common mode of the
specification and 100 mV either side:

=========  ===============  ===============  ===============  ===============  ==========
vcm (V)    Pair VDS (V)     Pair VDSAT (V)   Tail VDS (V)     Tail VDSAT (V)   Tail margin
=========  ===============  ===============  ===============  ===============  ==========
1.1        0.900            0.161            0.237            0.164            0.073
1.2        0.801            0.164            0.317            0.164            0.152
1.3        0.707            0.166            0.398            0.164            0.233
=========  ===============  ===============  ===============  ===============  ==========

The output common mode is 1.142, 1.123 and 1.110 V at the three points. With
the first cut's 4 um tail fingers the same run gave a tail VDSAT of 0.218 V,
so a margin of 0.098 V at 1.2 V and 0.020 V at 1.1 V (the first version of
this guide gave 0.13 V, from the tt VDSAT). At 1.1 V the tail's gds then rose
from 0.556 mS to 1.244 mS, which took 1 dB of peaking at ss 85 C with low
passives. The 8 um fingers lower VDSAT by 54 mV at the same current.

The channel
-----------

The reference channel is one real pole at fc = 434 MHz, which gives 8 dB of
loss at 1 GHz. The CTLE's zero sits near that pole and its degeneration pole
above 1 GHz. The table gives the CTLE's rise over its DC gain, the channel's
loss and their sum at tt.

=========  ============  ==========  =========
f (MHz)    Channel (dB)  CTLE (dB)   Sum (dB)
=========  ============  ==========  =========
100        -0.22         0.34        0.12
200        -0.84         1.21        0.37
300        -1.70         2.31        0.61
434        -3.01         3.78        0.77
600        -4.64         5.35        0.71
800        -6.43         6.79        0.36
1000       -8.00         7.83        -0.17
=========  ============  ==========  =========

The spread of the sum from 100 MHz to 1 GHz is 0.95 dB at tt against the
3 dB of the project's ``flatness`` row. At ss with high passives the zero
falls to 268 MHz at 0 C and 259 MHz at 85 C, and the spread grows to 1.75 dB
and 1.94 dB. At ff with low passives the CTLE falls short of the channel and
the spread is 1.74 dB at 0 C and 1.53 dB at 85 C.

Design history
--------------

The first sizing used RS with l = 4.0 um and four MIM units of 21 um by
21 um, which placed the zero at 158.6 MHz at tt and over-equalised the
reference channel (3.50 dB of spread at ss 0 C and 3.61 dB at ss 85 C by this
calculation). The first cut that was signed off used RS with l = 6.0 um,
four 13.5 um MIM units and tails of 4 um fingers. Its seven corners passed,
but the crossings of the specification's ranges that the corners do not name
showed two faults. At ff, 0 C, 1.89 V with high passives the flatness was
3.037 dB on the extracted netlist, because fast devices raise D on top of
the low zero of high passives, and six more high-passive crossings came
within 0.3 dB. The least peaking, 7.37 dB, was at ss, 85 C, 1.71 V with low
passives, so there was room to trade. And at an input common mode of 1.1 V
the tails left the saturation region at ss 85 C, as the headroom section
shows.

The present sizes come from the crossings run ``python3 -m tayfin.crossings
--at vcm=1.1,1.2,1.3`` on the extracted netlist, with each candidate drawn.
The 8 um tail fingers keep the tails saturated at 1.1 V but raise the tail's
output resistance and with it D, so the peaking rises. RS and CS then trade
the two binding rows against each other:

===========  ===========  ==========  ====================  ====================
RS l (um)    CS unit      Tail w      Least peaking (dB)    Most flatness (dB)
===========  ===========  ==========  ====================  ====================
6.0          13.5         4           6.35                  3.21
6.0          12.5         8           6.97                  3.02
6.0          12.0         8           6.39                  2.42
5.5          12.5         8           6.31                  2.38
5.7          12.5         8           6.45                  2.44
===========  ===========  ==========  ====================  ====================

Each figure is the worst over the 18 crossings at vcm = 1.1, 1.2 and 1.3 V,
on the layout of the first cut except the last row, which is the present
layout. The first row is the first cut. The present
sizes leave about 0.45 dB on the peaking row and 0.56 dB on the flatness row,
and the window between the two is about 1 dB wide, because both rest on the
spread of RS times CS over the passive corners.

Offset
------

The offset is predicted in three terms, referred to the input ("Design
review", row R1)::

    pair  sigma(dVT)
    load  sigma(dR/R) (ID/gm) D
    tail  sigma(dI/I) (ID/gm) (D - 1)

D is 4.08 from the gain section, and ID/gm is 85.2 mV.

The threshold mismatch of ``sky130_fd_pr__nfet_01v8`` is set in its
subcircuit in ``models_fet.spice``::

    swx_vth = {... + sw_mm_vth0_sky130_fd_pr__nfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult) + ...}
    delvto = {swx_vth*(0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999)}

with ``sw_mm_vth0_sky130_fd_pr__nfet_01v8`` = 3.356e-3 (V um) in
``models_global.spice``. Here ``w`` is the width of the instance, which is
the whole device on the schematic and one finger after Magic extracts it.
Each pair device (W = 96 um, L = 0.25 um) has
3.356 mV / sqrt(24) x 1.248 x 0.968 x 1.001 = 0.828 mV, and the pair
difference is 1.17 mV. Each tail (W = 224 um, L = 0.5 um) has 0.343 mV, a
difference of 0.485 mV, and at the tail's gm/ID of 11.8 /V this is a current
mismatch sigma(dI/I) of 0.573 percent. M5 feeds both tails, so its own
mismatch does not reach the difference. The wider tail halves its threshold
mismatch, but its gm/ID rises from 8.5 to 11.8 /V, so the current mismatch
and the tail term stay near those of the first cut.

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
Load (mV)                    1.05         1.05
Tail (mV)                    1.50         1.57
Total in quadrature (mV)     2.18         2.27
===========================  ===========  ==================

The second column treats each finger as its own instance with its own
mismatch, as the extracted netlist does (finding R5). A 6 um pair finger has
3.56 mV, and 16 of them average to 0.891 mV per device. An 8 um tail finger
has 1.90 mV, and 28 of them average to 0.358 mV per tail. Because the
fingers are wide, the estimate for the extracted netlist is only 4 percent
above the schematic estimate.

The design target is 4.0 mV sigma, which leaves room for a 40-sample draw to
pass the 5 mV limit. The estimate is 2.27 mV finger by finger, and three
times that is 6.8 mV against the 15 mV of the 3sigma row.

Each load is two units of 12.3 um in parallel, drawn in the widest cell of
the kit (5.73 um), because the head mismatch shrinks with width but not with
length. The head is then 7.6 percent of a unit, and the two heads of a load
average. An earlier design with one 5.5 um unit per load had a hand estimate
of 3.29 mV finger by finger, with a load term of 2.53 mV, most of it from the
head. No sign-off run of that design is kept.

Results
-------

The columns hold the device values of the tt 27 C run. Only the passives,
their temperature and the supply follow the corner.

.. table:: Hand-calculated figures

   =============================  =======  =======  =======  =======  =======  =======
   Figure                         tt 27 C  ff 0 C   ff 85 C  ss 0 C   ss 85 C  Limit
   =============================  =======  =======  =======  =======  =======  =======
   RD (ohm)                       384.7    325.3    339.4    431.6    450.3
   RS (ohm)                       395.6    335.5    348.8    443.8    461.5
   CS (pF)                        1.280    1.122    1.122    1.449    1.449
   Degeneration factor D          4.08     3.67     3.76     4.39     4.49
   DC gain (dB)                   2.36     1.93     2.06     2.63     2.75     >= -6
   Zero (MHz)                     337.5    449.2    433.1    268.0    258.5
   Degeneration pole (MHz)        1375     1650     1630     1175     1162
   Output pole (GHz)              4.30     5.09     4.89     3.81     3.67
   Peaking at 1 GHz (dB)          7.83     6.23     6.45     9.08     9.31     >= 6
   Bandwidth (GHz)                6.47     7.68     7.45     5.69     5.52     >= 2
   Flatness with channel (dB)     0.95     1.74     1.53     1.75     1.94     <= 3
   Supply current (mA)            2.70     2.70     2.70     2.70     2.70     <= 4
   Output common mode (V)         1.300    1.467    1.449    1.149    1.125
   Offset sigma (mV)              2.18                                         <= 5
   =============================  =======  =======  =======  =======  =======  =======

The RS values at the corners follow from the load values: the head and the
body per um of one unit are solved from RD and the first cut's RS at each
corner, and RS is the head plus 5.947 um of body.

Check against the netlist
-------------------------

The same run ``tests/cases/ctle_hand_tt.sp`` also sweeps the differential
gain from 1 kHz. It gives 2.31 dB at 1 kHz and 7.83 dB of peaking at 1 GHz.
A fit of the response from 1 MHz to 3 GHz to one zero and two poles places
the zero at 317.6 MHz, the degeneration pole at 1185 MHz and the output pole
at 4.41 GHz. The hand figures are 0.05 dB away in gain, 6.3 percent high in
the zero, 16 percent high in the degeneration pole and 2.5 percent low in the
output pole.

``tests/test_hand_calc.py`` repeats this run on every ``make test``. It fails
when the DC gain in the results table is more than 0.5 dB from the run, when
the zero or either pole is more than 20 percent from the fit, or when any row
of the operating point table differs from the run by more than 2 percent.

Where the calculation falls short
---------------------------------

* Device values are those of tt 27 C in every column. The temperature and
  process shift of gm, gds and the capacitances at ff and ss is not in the
  calculation, which is why its 6.23 dB of peaking at ff 0 C lies 0.8 dB
  below the simulated figures.
* The response has one zero and two poles. The source node's own
  capacitance (the pair's source junction and the tail's drain junction),
  the gate-source feed-through and the distributed capacitance of the
  resistors are left out. The fitted degeneration pole of the run is
  14 percent below the hand figure.
* The smallest margins that the sizes were chosen for are those of the
  extracted netlist at the crossings, in the section "Design history", not
  those of this table.

Sign-off figures
----------------

The figures in this section come from the sign-off run
``signoff run signoff/ctle_sky130.toml`` of the committed design
(SIGNOFF PASS). The rows were measured on the netlist that Magic extracts
from the layout with RC parasitics. ``polarity``, ``flatness``, the ``_vcm``
rows, ``offset_systematic`` and ``common_mode`` are the project's own, and
the others are those of the specification. Besides the specification's seven
corners, the configuration holds seven crossings of its ranges as project
corners ("Crossings").

.. table:: Sign-off figures on the extracted netlist, specification corners

   ========================  =======  =======  =======  =======  =======  =======  =======  =======
   Row                       tt_27    tt_0     tt_85    ss_0     ss_85    ff_0     ff_85    Limit
   ========================  =======  =======  =======  =======  =======  =======  =======  =======
   DC gain (dB)              2.324    2.392    2.212    2.632    2.457    2.086    1.894    >= -6
   Peaking at 1 GHz (dB)     8.210    8.285    8.085    9.197    8.877    7.051    6.954    >= 6
   Bandwidth (GHz)           4.071    4.134    3.935    3.624    3.444    4.804    4.586    >= 2
   Supply current (mA)       2.676    2.665    2.695    2.651    2.681    2.677    2.709    <= 4
   Polarity                  1        1        1        1        1        1        1        >= 0.5
   Flatness (dB)             1.349    1.299    1.528    2.250    2.221    1.248    1.437    <= 3
   Offset, no mismatch (mV)  0.160    0.157    0.164    0.153    0.160    0.162    0.169    +-0.5
   Common mode (dB)          -53.97   -53.62   -54.66   -52.98   -54.22   -54.38   -55.23   <= -40
   ========================  =======  =======  =======  =======  =======  =======  =======  =======

.. table:: Sign-off figures on the extracted netlist, project corners

   ========================  ==========  ==========  ==========  ==========  ==========  ==========  ==========
   Row                       ff_0 1.89   ff_0 1.71   ff_85 1.71  ff_85 1.89  ss_0 1.89   tt_27       ss_85 1.71
                             high        high        high        high        high        high        low
   ========================  ==========  ==========  ==========  ==========  ==========  ==========  ==========
   DC gain (dB)              2.730       2.693       2.517       2.570       2.665       2.614       1.750
   Peaking at 1 GHz (dB)     9.470       9.396       9.113       9.212       9.271       9.237       6.764
   Bandwidth (GHz)           3.724       3.725       3.547       3.541       3.631       3.616       4.465
   Supply current (mA)       2.676       2.674       2.705       2.707       2.653       2.675       2.682
   Flatness (dB)             2.355       2.322       2.309       2.352       2.282       2.294       1.601
   Offset, no mismatch (mV)  0.151       0.151       0.159       0.159       0.153       0.155       0.169
   Common mode (dB)          -51.98      -52.07      -53.16      -53.05      -52.91      -52.89      -56.18
   ========================  ==========  ==========  ==========  ==========  ==========  ==========  ==========

The ``_vcm`` rows repeat the gain, peaking, bandwidth, supply and flatness
rows at vcm = 1.1 V and 1.3 V at every corner. Their worst figures are
6.449 dB of peaking at ss_85_1p71v_low and 1.1 V, 2.438 dB of flatness at
ff_0_1p89v_high and 1.3 V, 3.427 GHz of bandwidth at ss_85 and 1.1 V,
2.759 mA at ff_85 and 1.3 V, and 1.672 dB of DC gain at ss_85_1p71v_low and
1.3 V.

.. table:: Smallest margin of each row over every corner

   =====================  =============  ==============================  ==========
   Row                    Worst          Where                           Margin
   =====================  =============  ==============================  ==========
   dc_gain                1.750 dB       ss_85_1p71v_low                 7.750 dB
   peaking                6.764 dB       ss_85_1p71v_low                 0.764 dB
   bandwidth              3.444 GHz      ss_85                           1.444 GHz
   supply_current         2.709 mA       ff_85                           1.291 mA
   polarity               1              every corner                    0.5
   flatness               2.355 dB       ff_0_1p89v_high                 0.645 dB
   dc_gain_vcm            1.672 dB       ss_85_1p71v_low, 1.3 V          7.672 dB
   peaking_vcm            6.449 dB       ss_85_1p71v_low, 1.1 V          0.449 dB
   bandwidth_vcm          3.427 GHz      ss_85, 1.1 V                    1.427 GHz
   supply_current_vcm     2.759 mA       ff_85, 1.3 V                    1.241 mA
   flatness_vcm           2.438 dB       ff_0_1p89v_high, 1.3 V          0.562 dB
   offset_systematic      0.169 mV       ss_85_1p71v_low, ff_85          0.331 mV
   common_mode            -51.98 dB      ff_0_1p89v_high                 11.98 dB
   offset_sigma           2.302 mV       tt_27, 40 samples               2.698 mV
   offset_3sigma          -7.177 mV      tt_27, 40 samples               7.823 mV
   =====================  =============  ==============================  ==========

Offset over samples
~~~~~~~~~~~~~~~~~~~

The offset rows use 40 fixed-seed mismatch samples at tt_27. The sign-off run
gives 2.302 mV sigma and a 3sigma span of -7.177 to 6.637 mV.

Draws of 500 samples with a seed other than the one the sign-off run uses
give a closer ratio of the two netlists:

==========  ============  ======================  ==============  ========================================================
Netlist     Sigma (mV)    3sigma span (mV)        Hand estimate   Command
==========  ============  ======================  ==============  ========================================================
Extracted   2.382         -7.056 to 7.234         2.27            ``signoff sim signoff/ctle_sky130.toml offset
                                                                  --samples 500 --seed 20261225 --corner tt_27``
Schematic   2.371         -7.097 to 7.129         2.18            the same with ``--schematic``
Limit       5             -15 to 15
==========  ============  ======================  ==============  ========================================================

The extracted sigma is 1.005 times the schematic sigma, where the hand
estimate gives 1.04. The first cut's 40-sample figures gave a ratio of 1.28.
The first review of the block drew 500 samples of that design (seed
20261224) and found 2.518 mV extracted and 2.227 mV on the schematic, a ratio
of 1.13, so most of the 1.28 was the sampling noise of 40 samples, whose
sigma has a standard error of about 11 percent. The mean of the present
extracted draw, 0.09 mV, lies within one standard error (0.11 mV) of the
offset without mismatch, 0.16 mV.

Layout symmetry
~~~~~~~~~~~~~~~

The two halves of the block are drawn to see the same parasitics. A vss
shield in metal2 closes each stack of source, output and tail buses, so
``s1`` and ``s2``, ``outn`` and ``outp`` and the two tail buses each have one
shield and each other as neighbours. ``inp`` enters on the left and ``inn``
on the right, and both input buses cross the block, so each source line
crosses both inputs. Every MIM unit has ``s1`` on its top plate, as in the
schematic, and a metal1 shield split into an ``s1`` half and an ``s2`` half
lies under the array, so each source node takes the same capacitance to the
substrate. Each neighbouring RD1 and RD2 share one supply tap, ``vss`` is
labelled in the middle of the tail's vss bus, the right half of the tail row
mirrors the left with M3 and M4 exchanged, and the reference current enters
the tail gate strap at M5. Each RS pad carries a row of vias, because single
cuts added several ohms to the degeneration (about 0.2 dB of DC gain).

The first cut's layout gave +1.74 mV of offset without mismatch at tt_27 and
-34.7 dB of common-mode to differential gain at 1 GHz. The vdd feed at the
centre of the load bus took 0.89 mV of it, the vss drops along the tail row
0.47 mV and the source wiring 0.40 mV. The present layout gives 0.15 to
0.17 mV and -52.0 to -56.2 dB over every corner. The rest of the offset
comes from the B units' source stripes, which reach the farther source bus
over 1.3 um more metal1 each (about 0.10 mV), and from the source buses fed
from one end (about 0.07 mV).

======================  ===============  ===============
Extracted pair          First cut (fF)   Present (fF)
======================  ===============  ===============
s1 to vss, s2 to vss    27.8, 40.6       54.3, 53.4
inn to s1, inp to s2    2.57, 0.18       0.48, 0.40
outn to s2, outp to s1  3.36, 0.77       1.30, 0.85
s1 to s2                81.3             107.1
======================  ===============  ===============

The run also passed the remaining checks:

* DRC with the KLayout deck and with the full Magic rules
* LVS with Netgen, 18 devices and 7 ports
* parasitic extraction
* the rebuilt schematic, held to the committed one
* the area row, a stretch row, at 5015 um2 against 20000 um2
* the six planted faults of ``signoff/ctle_sky130.toml``

The run did not measure the ``noise`` and ``eye_height`` rows (stretch rows
without a bench yet), ran no antenna rules and no density rules (the block
is not a finished tile), and had no LEF to check. These are written in its
notes.

Margins after extraction
~~~~~~~~~~~~~~~~~~~~~~~~

The schematic AC figures come from ``signoff sim signoff/ctle_sky130.toml ac
--schematic``. Over the corners the schematic gives 6.28 dB (ss_85_1p71v_low)
to 9.18 dB (ff_0_1p89v_high) of peaking, 5.14 GHz (ss_85) to 8.00 GHz (ff_0)
of bandwidth and 1.10 dB (tt_0) to 1.94 dB (ff_85_1p89v_high) of flatness.

=========================  =========================  =========================
Figure                     Schematic                  Extracted
=========================  =========================  =========================
Least peaking (dB)         6.28 at ss_85_1p71v_low    6.76 at ss_85_1p71v_low
Least bandwidth (GHz)      5.14 at ss_85              3.44 at ss_85
Greatest flatness (dB)     1.94 at ff_85_1p89v_high   2.36 at ff_0_1p89v_high
=========================  =========================  =========================

Extraction raises the peaking by about 0.5 dB and the flatness by about
0.4 dB at every corner, and takes about a third off the bandwidth. The
107 fF between ``s1`` and ``s2`` lies in parallel with CS and lowers the
zero, which accounts for part of the rise. The sizes were therefore chosen on
the extracted netlist.
