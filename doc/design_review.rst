Design review
=============

Each row below is a failing case of the sizing tool, its tests or the
block, with its severity, the fix and the test or run that covers it. Where
that test is not built yet, the row names the key in ``signoff/pending``
that holds the case open. R1 to R10 are cases of the sizing method and its
tests. C1 to C3 are cases that the specification left open, and they carry
no severity. D1 to D5 are design cases and K1 to K5 code and test cases of
the landed block, found by running it outside its seven corners. The second
table holds the cases of the sized block under numbers of its own, so its
D5 is not the D5 of the first table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Offset grows with the degeneration factor D = 1 + gm RS/2, because the
       load term scales with D and the tail term with D - 1. The head
       mismatch of res_high_po dominates the load term and does not shrink
       with length. A 40-sample draw passes the 3sigma row reliably only
       below about 4.0 mV sigma.
     - high
     - Each load is two units of 12.3 um in parallel, drawn 5.73 um wide.
       The head is then a smaller share of each unit, and two heads average.
       The offset is predicted in three terms with the resistor head and
       body apart, and the design target is 4.0 mV sigma while the limit
       stays 5 mV. With one 5.5 um unit per load the hand estimate was
       3.29 mV finger by finger, with a load term of 2.53 mV.
     - "CTLE hand sizing for SKY130", section "Offset" (2.18 mV predicted on
       the schematic, 2.27 mV finger by finger). The ``offset_sigma`` and
       ``offset_3sigma`` rows of every ``signoff run`` (40 samples at
       tt 27 C), with the figures recorded below. The ``resistors`` table of
       the characterisation holds the head and body parts of dR/R apart
       ("Characterisation", section "Mismatch"). The sizer predicts the three
       terms with the stage's own gmb and gds in the weights ("CTLE sizer",
       section "Rows, corners and margins"), 3.585 mV for the committed design
       against 3.478 mV over the 40 samples of its sign-off run. ``make
       check-offset`` holds the terms against 40 schematic samples at D = 2.5
       and D = 4 ("CTLE sizer", section "Figures of the offset check"). D = 4
       keeps every limit; D = 2.5 misses the load weight and the total sigma
       (-25.6 %), a listed miss as ``tayfin:offset_check_d2p5``.
   * - R2
     - A candidate judged at tt only can lose its peaking margin at ff, where
       low resistors and a low MIM raise the zero by about 30 percent and
       lower D.
     - high
     - Every candidate is evaluated at every corner of the specification,
       with passives scaled by the corner's files, and ranked by its
       smallest margin.
     - "CTLE hand sizing for SKY130", section "Corners" (7.13 dB of peaking at ff 0 C
       with low passives). The ``peaking`` row at ``ff_0`` and ``ff_85`` in
       every ``signoff run``. The sizer judges every candidate at 42 points
       (14 corners, each at three vcm values), and
       ``tests/test_sizer.py`` rejects the hand sizing with 11.5 um MIM units,
       whose peaking holds at tt 27 C and misses at ff_0.
   * - R3
     - On 2 cores the ngspice stages take about four times as long, and one
       run per AC bias point would cost thousands of runs for the short
       characterisation alone.
     - high
     - The budget is kept as run counts with a 2-core column. One ngspice
       process serves a kit, length and split, with the bias loop inside
       ``.control``. The transient bench is bounded to one PRBS7 period plus
       settling.
     - ``taskset -c 0,1 make test`` once per issue that adds a bench or a
       corner, with the time recorded below. The characterisation runs one
       ngspice process per kit, corner and length (and per split as drawn
       and as the model-only instance, finger width and resistor width), with
       the bias loops inside ``.control``: 223 runs for SKY130 and 222 for
       IHP in full, 11 per kit in the short form that CI runs ("Characterisation", section "Run time"). The
       transient bench runs one settling interval of 20 bits and one PRBS7
       period at a fixed 5 ps maximum step, about 100 s a corner on one
       thread ("Benches", section "Transient bench").
   * - R4
     - VIP3 = sqrt(24 gm/gm3) is not finite wherever gm3 is negative, which
       is most of the sweep and the pair's own bias, so a strict non-finite
       rule fails every table.
     - high
     - gm3 is stored signed. VIP3 is computed from abs(gm3) with a sign
       column, and points where abs(gm3) is below the fit's noise are
       flagged unresolved. Any other NaN still fails.
     - ``tests/test_derivative.py`` (a synthetic ID(VGS) with a known gm3
       zero, flagged unresolved there and signed either side),
       ``tests/test_characterise.py`` (the short characterisation of each kit
       through the sweet spot, and the limit of the unresolved flag) and
       ``tests/test_tables.py`` (a table with one NaN fails to load and to
       save).
   * - R5
     - The sky130 threshold mismatch scales with the instance's own width,
       and Magic extracts each finger as its own device. Narrow fingers
       therefore match worse after extraction than on the schematic.
     - high
     - Offset is predicted from per-finger instances at the candidate's own
       finger width. The finger width has a lower bound from matching, and
       candidates stay off the model's bin edges.
     - "CTLE hand sizing for SKY130", section "Offset" (2.27 mV finger by finger against
       2.18 mV on the schematic, 6 um pair fingers). Offset sigma over 500
       samples on the schematic and on the extracted netlist, recorded below
       with their ratio of 1.005. The ``mismatch`` table of the characterisation
       is drawn as single-finger instances at each candidate finger width
       ("Characterisation", section "Mismatch"). The sizer predicts the pair
       term at the split's own finger width, keeps splits within the table's
       1.5 to 12 um and 0.05 um off the bin edges, and ``tests/test_sizer.py``
       holds that 32 fingers of 1.5 um predict more sigma than 4 of 12 um at
       the same width (1 um is a SKY130 bin edge below the table).
   * - R6
     - The fault that drops the 1/N_F term cannot change the chosen split,
       because fmax rises with the finger count on both models.
     - high
     - The split objective includes the gate strap resistance, the drawn
       capacitance per finger and the drain capacitance. The split check
       first holds that the clean optimum is interior and prints both
       rankings.
     - ``make check-split`` on the committed case
       ``tests/cases/split_sky130.toml``: fmax of the drawn SKY130 splits
       rises to the end of the range (1.5x48), while the stage bandwidth,
       which carries Rg with its strap, the drawn Cgs and Cgd and the drawn
       Cdd on the output node, picks 2x36 inside it. With the 1/N_F term
       dropped the choice moves to 1.5x48, and the ``[[fault]]``
       ``drop_nf_term`` catches it ("Gate resistance and the RF figures",
       section "Choosing the split"). Unit tests fail a best split at either
       end of the range in both orders. The sizer chooses the committed
       design's split the same way among the drawable splits of its 192 um
       (2x96 inside 12x16 to 1.5x128), and ``make check-split`` holds it too:
       with the 1/N_F term dropped the choice moves to 1.5x128.
   * - R7
     - The VIP3 cross-check would expect a gap of sqrt(3), because
       sqrt(24 gm/gm3) is the single-tone intercept and a two-tone run lands
       at sqrt(8 gm/gm3).
     - medium
     - VIP3 is held against a single-tone transient, and gm3 is stated as
       the third derivative of ID with respect to VGS.
     - ``tests/test_crosscheck.py`` holds VIP3 against a single-tone
       transient at one bias point per kit within 15 percent
       ("Characterisation", section "Second simulations"). The ``[[fault]]``
       entry ``gm3_times_4`` of ``signoff/ctle_sky130.toml`` plants a gm3
       four times too large and ``make check-vip3`` must fail on it.
   * - R8
     - A poly comb compared at k = 1 never tests the tool's own Rg. It passes
       a slip from k = 12 to k = 3, hides a doubled contact resistance, and
       Magic may not extract a cell without MOS.
     - medium
     - The test structure is real MOS fingers with the block's own gate
       contacts, segmented so that extraction returns a ladder, compared
       within 30 percent on Re(Zin).
     - ``tests/test_gate_magic.py`` and ``make check-gate-magic`` extract
       segmented gates of the block's arrangement with Magic and hold Re(Zin)
       at 10 MHz within a factor of 1.3 of the tool's Rg: a long finger at one
       head and at two heads (sheet term) and a short finger (contact term),
       ratios 1.008, 1.032 and 1.060. The planted k = 3 variant gives 0.338 on
       the two-head case and the doubled contact 0.683 on the short case, and
       both are ``[[fault]]`` entries (``gate_k3``, ``gate_rcon_double``). An
       extraction with no resistor on the gate net fails ("Gate resistance
       and the RF figures", section "Check against Magic's extraction").
   * - R9
     - Kit values can be misread. The sky130 Magic tech file holds each
       extraction key for three variants, the IHP ITF has ``ContIntActiv``
       ahead of ``Cont``, and the units differ.
     - medium
     - Readers select the typical variant, require exactly one value, match
       whole names and convert units.
     - ``tests/test_gate.py``: typical values on both kits (48.2 ohm/sq,
       152 ohm and 0.125 ohm/sq from milliohm on SKY130, ``Cont`` read as
       15.0 ohm past ``ContIntActiv``), the variant blocks swapped giving the
       same values, a duplicated or removed key, a garbled number, a missing
       file and ``nokit`` failing with the file and key named.
   * - R10
     - The IHP split table has no drawing route in the first release, so
       the sizer would pick the most fingers from model data alone.
     - medium
     - IHP splits are drawn and extracted with Magic, and the sizer refuses
       a split table without drawn parasitics.
     - Both kits' split tables are drawn and extracted with Magic
       (``layout/test/split_ihp.tcl`` uses the kit's generator), with
       ``drawn = true`` in the header. ``tayfin.split`` refuses a split table
       without drawn parasitics. The CI short form draws 2x36 and 8x9 of each
       kit ("Characterisation", section "Splits"). The sizer refuses it
       too, through ``tayfin.split``, and ``tests/test_sizer.py`` holds that.
   * - C1
     - Nothing stops the sizer from putting the zero far too low to
       equalise the channel.
     - not graded
     - The project's own ``flatness`` row holds the spread of the
       channel-plus-CTLE gain from 100 MHz to 1 GHz to 3 dB at every corner.
       The first hand sizing (RS 4.0 um long, four 21 um MIM units) failed
       that row at ss, with 3.61 dB predicted at ss 85 C for the present
       loads. RS was lengthened to 6.0 um and each MIM unit reduced to
       13.5 um by 13.5 um, which raises the zero and keeps the peaking at ff
       above 6 dB. The crossings of finding D1 then moved the design to RS of
       5.7 um and 12.5 um MIM units.
     - The ``flatness`` row on the ``ac`` bench in every ``signoff run``. The
       row is met after extraction at every corner, with 2.36 dB at
       ff_0_1p89v_high as recorded below. "CTLE hand sizing for SKY130",
       section "The channel", predicts 0.95 dB at tt and 1.94 dB at ss 85 C
       with high passives for the hand sizes. The sizer holds the row at every
       point it judges, and ``tests/test_sizer.py`` rejects the hand sizing
       with 20 um MIM units, whose spread passes 3 dB. On the sizer's block
       of e69b661, judged in both views, the row's worst was 2.732 dB at
       ff_0_1p89v_high at vcm 1.2 and 1.3 V in its sign-off run. On the
       interleaved block it is 2.574 dB at ss_85_1p89v_high, 2.631 dB there
       at vcm 1.3 V ("CTLE sizer", section "Against the block").
   * - C2
     - The output polarity was undefined, and every row passes with the
       outputs swapped.
     - not graded
     - ``outp`` is in phase with ``inp``. M2 (gate ``inn``) has its drain on
       ``outp``.
     - The project's own ``polarity`` row checks the sign of the 1 kHz
       differential gain, and ``tests/test_hand_calc.py`` checks it at tt.
       The row is met at every corner on the extracted netlist in the
       sign-off run ``signoff run signoff/ctle_sky130.toml`` of the
       committed design (SIGNOFF PASS). The sign of the Verilog-A model is
       pending as ``tayfin:verilog_a``.
   * - C3
     - The split is chosen from minimum-length data even when the sizer
       picks a longer device.
     - not graded
     - The sizer must refuse split data whose length differs from the
       candidate's.
     - The split table holds 0.15, 0.18 and 0.25 um (IHP 0.13, 0.18 and
       0.25 um), the sizer searches exactly these pair lengths, and
       ``tayfin.split`` refuses any other (``tests/test_sizer.py`` at
       0.35 um, ``tests/test_split.py``).
   * - D1
     - Flatness misses at a crossing that the corners do not name: 3.037 dB
       at ff, 0 C, 1.89 V with high passives, and six more high-passive
       crossings within 0.3 dB.
     - high
     - The tails were widened to 8 um fingers, RS shortened to 5.7 um and the
       MIM units reduced to 12.5 um, chosen on the extracted netlist over
       every crossing at vcm 1.1, 1.2 and 1.3 V ("CTLE hand sizing for
       SKY130", section "Design history"). The failing crossing, the six
       near ones and the crossing with the least peaking are project
       corners.
     - ``make crossings`` writes "Crossings" (every crossing met, least
       margin 0.76 dB of peaking and 0.64 dB of flatness at vcm 1.2 V). The
       seven crossings are ``[[corner]]`` entries of
       ``signoff/ctle_sky130.toml``, so every ``signoff run`` holds them.
   * - D2
     - The tails had 0.096 V of headroom at ss 85 C and 0.018 V at
       vcm 1.1 V, where the peaking fell to 6.35 dB. The hand sizing gave
       0.13 V from the tt VDSAT.
     - medium
     - 8 um tail fingers lower the tail VDSAT by 54 mV. The headroom table of
       the hand sizing comes from a run at ss 85 C.
     - The rows ``dc_gain_vcm``, ``peaking_vcm``, ``bandwidth_vcm``,
       ``supply_current_vcm`` and ``flatness_vcm`` at vcm 1.1 V and 1.3 V at
       every corner (least margin 0.449 dB of peaking at ss_85_1p71v_low and
       1.1 V). ``tests/cases/ctle_hand_ss85.sp`` gives the headroom table.
   * - D3
     - The extracted block had +1.74 mV of offset without mismatch, from the
       vdd feed at the centre of the load bus, the vss drops along the tail
       row and the source wiring.
     - medium
     - The load row is RDD, eight units of RD1 (A) and RD2 (B) in ABBABAAB
       order, and RDD. Each of its four supply taps sits midway between two
       neighbouring units, one RD1 and one RD2, and the taps hang from a
       metal3 strap that a metal4 trunk from the ``vdd`` port feeds at the
       mean position of each half's taps. The right half of the tail row
       mirrors the left with M3 and M4 exchanged, and ``vss`` is labelled at
       its middle. The source buses are drawn in metal2 and metal3, joined by
       a via2 row along their length.
     - The row ``offset_systematic`` (offset bench without samples, within
       0.5 mV at every corner): 0.151 to 0.169 mV.
   * - D4
     - The halves were not mirror images, and a common-mode input gave
       -34.7 dB of differential output at 1 GHz.
     - medium
     - A split metal1 shield under the MIM array gives both source nodes the
       same substrate capacitance, the inputs enter from both sides and every
       bus stack is closed by a vss shield.
     - ``benches/sky130/cm.sp`` and the row ``common_mode`` (at most -40 dB
       at every corner): -51.98 dB at worst. ``tests/test_benches.py`` holds
       the bench within 0.01 dB of the closed form of a stand-in whose RD2
       lies 20 ohm above and 40 ohm below RD1.
   * - D5
     - The documents disagreed with the runs: a 1.28 sigma ratio from
       40 samples, a 4.24 mV figure with no design named, and checks not made
       were not said.
     - low
     - The 500-sample figures are recorded with their command, the 4.24 mV
       figure is removed, and the hand sizing lists the checks that the
       sign-off run did not make.
     - Recorded figures below, and "CTLE hand sizing for SKY130", section
       "Sign-off figures".
   * - K1
     - ``tayfin/layout_sizes.py`` repeated LVS.
     - low
     - Removed with its tests.
     - LVS of every ``signoff run``.
   * - K2
     - The schematic test could not fail, because ``make netlist`` rewrote the
       committed schematic first.
     - medium
     - The schematic is written to ``build/schematic/`` and netlisted there.
     - A ``[[rebuilt]]`` entry holds the committed ``design/sky130/ctle.sch``
       to the built one. ``tests/test_schematic.py`` keeps the determinism
       test.
   * - K3
     - The layout let M2 be narrower than M1, a switch that only a fault used.
     - medium
     - The layout requires equal widths, and the ``half_width_m2`` patch
       carries the relaxation.
     - The ``[[fault]]`` ``half_width_m2``, caught by ``offset_3sigma``.
   * - K4
     - Hand figures were never compared: the poles, the drain capacitance and
       most operating-point rows, with no just-past cases and a fit that
       accepted a lag response.
     - medium
     - Every operating-point row is compared at 2 percent, the zero and both
       poles at 20 percent, and the fit refuses a lag.
     - ``tests/test_hand_calc.py``, with just-past cases on both sides of each
       limit.
   * - K5
     - Smaller repairs: a fault patch that applied with an offset, limits in
       seconds, untested error paths and a pending list that read as if parts
       existed.
     - low
     - ``cs_short.patch`` regenerated, the ``timeout=300`` limits of the tests
       dropped, error paths tested, ``sizes.read`` refuses unknown keys,
       ``.ci/run`` calls ``make test``, pending rows reworded.
     - ``tests/test_schematic.py``, ``tests/test_kits.py``,
       ``tests/test_sizes.py`` and the faults of ``signoff run``.

Review of the sized block
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D5
     - The sizer's block met peaking after extraction (7.29 dB at ff_0) but
       missed it on its schematic: 5.904 dB at ff_0 and 5.818 dB at ff_0 with
       vcm 1.1 V in ``signoff sim signoff/ctle_sky130.toml ac --schematic``.
       About 1.4 dB came from 374 fF of source-node wiring a half circuit,
       which no corner moves. The sizer judged the layout view only, and its
       schematic view overstated the junctions of the multi-finger devices by
       about 30 %, so the peak frequency was predicted 8.3 to 12.9 % low.
     - high
     - The sizer judges every candidate at every corner and vcm point in two
       views, without wiring and with the drawn wiring, and keeps the
       smallest margin of both. The ``junctions`` table gives the model's
       own junction capacitance of the fingers as drawn. The block was
       re-sized (20 tail fingers, RS 6.5 um, MIM units of 17.25 um), laid out
       and signed off. ``tests/cases/ctle_d3c5e4a.sizes.toml`` keeps the old
       block as a case the sizer must reject.
     - ``make check-schematic`` in ``make test``: on the block of e69b661
       the least schematic peaking was 6.689 dB at ff_85 and 6.655 dB there
       at vcm 1.1 V, every row met; on the interleaved block it is 6.898 dB
       at ff_85 and 6.841 dB at ss_85_1p71v_low at vcm 1.1 V.
       ``tayfin predict`` in ``tests/test_prediction.py``: both views against
       ``signoff sim``, on e69b661 peak frequency -1.7 to +1.7 % on the
       schematic and -5.0 to -1.1 % after extraction, now -1.7 to +2.3 %
       and +1.2 to +5.3 %. ``tests/test_sizer.py`` rejects the
       old block in the schematic view. ``python3 -m tayfin check --check
       junctions`` holds the table within 2 %.
   * - P1
     - ``signoff sim`` reads neither the pending list nor ``out_of_reach``, so
       a schematic row shown out of reach would hold CI red for ever, and
       nothing in CI ran the schematic.
     - high
     - ``make check-schematic`` runs ``signoff sim ... BENCH --schematic`` for
       ``ac``, ``offset`` (the row's 40 samples) and ``cm`` after the
       sign-off run and fails on a non-zero exit, with the command's own row
       lines as the verdict. No schematic row is out of reach, so no 'tool:'
       row was needed. ``noise`` and ``tran`` carry stretch rows only and
       stay on the extracted netlist.
     - ``make test``, whose fourth stage is ``make check-schematic``. The
       IHP part waits for the IHP schematic and benches
       (``tayfin:ihp_benches``).
   * - P2
     - Crossings were screened after extraction only. ff_0_1p71v_low
       (7.215 dB extracted) and ss_0_1p71v_low at vcm 1.1 V (7.021 dB) lay
       below every listed point and would be lower on the schematic.
     - high
     - ``make crossings`` runs both views, each at the specification's vcm
       and 100 mV either side, keeps every crossing within 0.3 of a row in
       either view, and fails when such a crossing is not a project corner.
       On the re-sized block the low-passive crossings keep 0.60 dB of
       peaking on the schematic (ff_85_1p71v_low at vcm 1.1 V).
       ss_85_1p89v_high came within 0.3 dB of flatness after extraction and
       is a project corner now.
     - ``make crossings`` and "Crossings"; the eight crossings held as
       ``[[corner]]`` entries of ``signoff/ctle_sky130.toml``, so every
       ``signoff run`` and ``make check-schematic`` hold them.
   * - D6
     - The systematic offset after extraction was 0.482 mV at
       ss_85_1p71v_low against its 0.5 mV limit, and -0.024 mV with the s1
       and s2 wiring shorted. The pair row was A, B, A in units of 48, 96 and
       48 fingers, with each source bus tapped at one end, so A's and B's
       sources lay 1.917 and 2.123 ohm from the RS tap.
     - medium
     - The pair and the loads are interleaved so that the row's mirror image
       swaps the two devices, with s1 tapped on the left and s2 on the right,
       so both sources have the same paths along the buses. The source buses
       are not crossed over, because a crossover gave 0.70 to 0.76 mV. The
       tail buses stack at the source buses' pitch. The design target is
       0.15 mV at every corner; the row stays at 0.5 mV.
     - ``offset_systematic`` in the sign-off run, 0.077 to 0.097 mV at every
       corner, and a ``[[goal]]`` of ``signoff/ctle_sky130.toml`` that holds
       it within 0.15 mV (figures in "CTLE layout, SKY130").
   * - D7
     - The pair was A48-B96-A48. Its centroids agreed, but its second moments
       of x were 1117 and 157 um2, so a quadratic gradient of 1 mV at the row
       ends gave 0.514 mV of offset. The loads were grouped above their
       pair units, so every RD2 unit faced a 15 um gap on one side. Half the
       source-node wiring of a half circuit (417 fF) was Magic's count of
       metal4 over the MIM bottom plate, the split shield across the whole
       block and the three-layer source buses.
     - medium
     - Units of four fingers in ABBABAAB order with a dummy unit at each end
       and one in the middle; the loads in the same order at one pitch with a
       dummy at each end; the MIM top plates contacted by metal4 strips; the
       shield over the array only; two-layer source buses. Interleaving gave
       each device's units the lower bus track, so the extracted block's
       common-mode figure fell to -38 dB at ff_0_1p89v_high. The output,
       input and tail buses now cross over in the middle of the row. The block
       was re-sized through the sizer against the new wiring, whose pair row
       is now drawn as islands, and whose pair counts are multiples of 16.
     - ``make gradient`` and ``tests/test_gradient.py`` (the built pair within
       one finger pitch in centroid and a tenth of the old quadratic offset;
       the old quadratic case held against a simulation with a threshold
       shift on every finger); ``common_mode`` in the sign-off run.
   * - D8
     - The offset check passed a factor of 2 in its pair term. The pair was
       predicted finger by finger, 1.590 mV, and measured 1.001 mV in the
       D 4 case (-37 %, limit 40 %); with the prediction halved the same
       measurement gave +26 %. The schematic draws each device as one
       instance of all its fingers, and SKY130 takes its width factors at
       that instance's whole width (192 um), which gives 1.33 times less
       than at one 2 um finger.
     - medium
     - The sizer reads the schematic view's pair and tail terms from an
       instances table (one instance of 8 to 128 fingers a side, 200 pairs a
       point) and the layout view's from the single-finger table, and each
       view's offset row takes its own. The check holds the pair residual
       within 25 % with 200 samples of the D 4 case. The D 2.5 case keeps
       its 40 samples and its listed miss.
     - ``make check-offset``: pair residual 1.199 mV against 1.119 mV
       predicted (+7.2 %). ``tests/test_offset_check.py`` holds a case just
       past 25 % on each side and fails the D 4 case's pair prediction
       doubled (-46 %) and halved (+114 %) by three standard errors or more.
       ``tests/test_offset.py`` holds the instances table against the kit's
       formula and against a second draw of 96 x 2 um (figures in "CTLE
       sizer", section "Offset check").
   * - P3
     - The wiring file ``design/sky130/ctle.parasitics.toml`` fed the sizer
       with nothing to hold it to the layout as drawn, and a missing file
       read as zero wiring, so the layout view became the schematic view.
     - medium
     - ``make parasitics`` runs ``signoff extract`` and writes the wiring
       into ``build/parasitics/`` before the sign-off run, and the committed
       file is written by the same command. The sizer fails on a missing or
       garbled wiring file for a kit with a layout.
     - A ``[[rebuilt]]`` entry of ``signoff/ctle_sky130.toml``;
       ``tests/test_parasitics.py`` and ``tests/test_sizer.py`` with a
       missing and a garbled file.
   * - D10
     - The middle pair dummy floated on a net of its own, which LVS drops.
     - low
     - A metal1 stub ties it to the vss shield under the row.
     - ``make check-dummies`` in ``make test``; the ``[[fault]]``
       ``middle_dummy_floating``.

Review of the tool's checks
---------------------------

These cases were found by reading the sizer, the offset check, the
crossings, the 500-sample run and their tests, each shown by a run or a
concrete input. D8 and P3 of the table above came from the same reading.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - One strict xfail covered both cases of the offset check, so a new
       miss of the D 4 case would still have read "xfailed".
     - medium
     - One test a case. The D 4 case gates, and the D 2.5 case is the
       listed miss.
     - ``tests/test_offset_check.py`` and ``tayfin:offset_check_d2p5``.
   * - T2
     - Tests repeated the sign-off. ``tests/test_split.py`` and
       ``tests/test_gate_magic.py`` applied the ``drop_nf_term``,
       ``gate_k3`` and ``gate_rcon_double`` patches, which the
       ``[[fault]]`` entries apply. ``tayfin.mc500`` failed unless its sigma
       equalled the one ``signoff sim`` printed. ``tests/test_benches.py``
       judged the common-mode figure against the row's limit.
     - medium
     - The patch tests are removed and the tests of each check's own logic
       kept, with made-up cases on the split hold. ``tayfin.mc500`` prints
       its own summary. The common-mode bench is held to its closed form.
     - The ``[[fault]]`` entries; ``tests/test_benches.py`` holds the bench
       within 0.01 dB of the closed form with RD2 20 ohm above and 40 ohm
       below RD1 (-40.762 and -34.681 dB, 1e-4 dB apart), and the closed
       form against its low-frequency hand value.
   * - T3
     - ``tayfin predict`` and ``tayfin.mc500`` took a non-zero exit of
       ``signoff sim`` as a missed row whenever "Not a sign-off" was printed,
       and the crossings ignored the exit. The command exits 1 both on a
       missed row and on a failed run. The offset check's probe could read
       a deck left in ``build/`` by an earlier run.
     - high
     - One caller of ``signoff sim`` (``tayfin/signoff_sim.py``). It empties
       its folder, keeps the command's output, and fails on a run whose log
       is missing or carries an ngspice error or a void mark, on a missing
       or garbled ``spec/values.csv`` or ``spec/table.md``, on a non-finite
       value, on a row not measured and on an exit that does not match the
       rows it reports missed. A missed row alone is returned.
     - ``tests/test_signoff_sim.py``, on the fixture folders of
       ``tests/cases/signoff_sim/`` and three
       one-corner runs (a missed row passes, a deck line ngspice ignored
       fails, a place not run fails).
   * - T4
     - ``crossings.worst`` passed over a NaN or took it as the worst,
       depending on the order of the crossings' names.
     - medium
     - A non-finite figure fails.
     - ``tests/test_crossings.py``, with the NaN first and last.
   * - T5
     - The test of ``design/ihp/ctle.sizes.toml`` read its header and
       finger count only, so M1 w changed from 4.5 to 9.0 passed.
     - medium
     - The sizer is run for IHP and the whole file compared.
     - ``tests/test_ihp_sizes.py``, which also tells the changed copy
       apart.
   * - T6
     - Tests set wall-clock limits of 2 to 300 s.
     - low
     - The tests set none. Magic, xschem and ngspice runs keep a hang
       guard of an hour, which no normal run reaches, and a time-out is
       shown to fail with a runner that raises it.
     - ``tests/test_characterise.py``, ``tests/test_gate_magic.py`` and
       ``tests/test_gradient.py``.
   * - T7
     - The corners were read in four places, TOML by five readers, ngspice
       run by four runners and ``signoff sim`` called from three places
       with three kinds of exit handling. Margins were computed twice, the
       sizer's rows came from the crossings script, and the half circuit
       parsed the command's output.
     - low
     - One configuration reader (``tayfin/config.py``), one ngspice runner
       (``tayfin/spice.py``) and one caller of ``signoff sim``. The sizer is
       split into its candidates, the offset model, the search, the writer
       of the sizes file and the prediction check.
     - ``tests/test_config.py``. Before the offset model took its two
       views, the split sizer wrote both kits' sizes files byte for byte
       as committed.

Recorded figures
----------------

Each figure below names the run that made it.

.. list-table::
   :header-rows: 1
   :widths: 10 50 40

   * - Finding
     - Figure
     - Value and run
   * - R5
     - Offset sigma over 500 samples at tt 27 C, schematic netlist
     - 2.371 mV (3sigma span -7.097 mV to 7.129 mV), from
       ``signoff sim signoff/ctle_sky130.toml offset --samples 500 --seed 20261225 --corner tt_27 --schematic``
   * - R5
     - Offset sigma over 500 samples at tt 27 C, extracted netlist
     - 2.382 mV (3sigma span -7.056 mV to 7.234 mV), from the same command
       without ``--schematic``
   * - R5
     - Ratio of the extracted to the schematic sigma
     - 1.005, from the two figures above. The hand estimate is 1.04. The
       40 samples of the sign-off run give 2.302 mV extracted.
   * - R3
     - Wall time of ``taskset -c 0,1 make test``, with the time of each stage
     - 1933 s: netlist and layout 1 s, pytest 631 s (unit tests, the short
       characterisation of both kits with its drawn splits, junctions and
       instances, the second simulations, the Magic gate extraction, the
       split stage, the hand sizing runs, the offset check with 200 samples
       of its D 4 case, the noise and eye second calculations, the gradient
       study with its per-finger simulation, ``tayfin predict`` in both
       views and the IHP sizer), sign-off run 1282 s (the sizer's rebuilt
       sizes, the wiring written from ``signoff extract``, DRC, LVS, PEX,
       15 corners of five benches with the vcm points and 40 offset samples
       in 942 s, most of it the transient bench, the goal and six faults in
       86 s), schematic rows 19 s. Measured with ``HOME=<empty folder>
       taskset -c 0,1 make test JOBS=2`` on a clean clone of 9c78dc8. The
       interleaved block before the offset model took its two views
       (981fbf0) took 1541 s, with pytest 426 s and the sign-off run
       1097 s.
   * - C1
     - Largest flatness spread over the corners, extracted netlist, with its
       corner
     - 2.355 dB at ff_0_1p89v_high (limit 3 dB), 2.438 dB there at vcm 1.3 V,
       from the sign-off run ``signoff run signoff/ctle_sky130.toml`` of the
       hand-sized design (SIGNOFF PASS). The sizer's block of e69b661
       judged in both views: 2.732 dB at ff_0_1p89v_high, 2.732 dB there at
       vcm 1.3 V, and 2.265 dB at ss_85_1p89v_high on its schematic. The
       interleaved block: 2.574 dB at ss_85_1p89v_high, 2.631 dB there at
       vcm 1.3 V, and 2.289 dB there on its schematic (``make
       check-schematic``), from the runs named in "CTLE sizer".
   * - C1
     - Smallest peaking at 1 GHz over the corners, extracted netlist, with its
       corner
     - 6.764 dB at ss_85_1p71v_low (limit 6 dB), 6.449 dB there at vcm 1.1 V,
       from the same sign-off run. The schematic gives 6.28 dB at
       ss_85_1p71v_low. The sizer's block of e69b661 judged in both views:
       7.193 dB at ss_85_1p71v_low, 7.113 dB there at vcm 1.1 V, and
       6.689 dB at ff_85 on its schematic. The interleaved block: 7.216 dB at
       ss_85_1p71v_low, 7.062 dB there at vcm 1.1 V, and 6.898 dB at ff_85 on
       its schematic, from the runs named in "CTLE sizer".
