Design review
=============

The plan was reviewed before any cell was built. Its findings D1 to D15, and D16 to D22 from later readings of the plan's detector quad, are kept here with the test or run that covers each in this project. A finding whose covering part is not built yet stays open, and its part stands in ``signoff/pending``. Later reviews of the plan and of changes to it are added below, with their own identifiers.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 22 8

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - D1
     - serious
     - At ff, 1.32 V, 125 C with bcs resistors the detector draws 30 to 34 uA against the 25 uA limit. RB falls to 0.6 times typical, and a diode MB at VDS = VGS makes M1 carry 1.45 times its current.
     - Corner ff_hot_high in the locked limits. MB runs at the drain voltage of M1, and the sizing code models the mirror at both drain voltages and the rhigh temperature coefficient, about 10 uA at tt.
     - ``current`` row at ff_hot_high, met after extraction at every corner (18.13 uA at ff_hot_high, from a ``signoff run`` of the four small-signal benches on the extracted layout of commit ae7462b); the sizing code's ``plain_diode_ratio`` (1.57 to 2.41 for a plain diode, in ``blocks/detector_quad.json``); ``tests/test_sizing_detector.py`` against the ``op`` bench at tt
     - closed
   * - D2
     - serious
     - At reltol 1e-5 the -60 dBm response reads 6400 to 7000 V/W against a true 4700 to 5000 V/W, so flatness reads 2 dB on a good design. A smaller time step doesn't show it.
     - Every RF transient at reltol 1e-7 and vntol 1e-9, the difference formed in one expression, and a guard that reruns -60 dBm at reltol 1e-8 within 1 %.
     - ``test_first_power_level_holds_at_a_tighter_tolerance`` in ``tests/test_detector_transient.py`` (reltol 1e-7 against 1e-8 within 1 % at -60 dBm, and 1e-6 shown to read 2.5 % high)
     - closed
   * - D3
     - serious
     - A quad transient at reltol 1e-7 costs 0.1 to 0.15 s of one core per simulated ns, which put CI past 60 minutes on two cores.
     - One stepped ``power`` transient, 100 ns ``response`` and ``mismatch`` runs, spread rows at tt and ff_cold_high only in CI, bench times measured on the extracted quad.
     - ``doc/ci_time.md``, from the clean-clone CI run at commit c462775 pinned to two cores (``taskset -c 0,1``), 49.6 minutes, every bench's core-seconds from ``benches/studies/detector_cost``. The transient benches were shortened by the design, not by a corner, row or sample: the cascoded quad settles with a time constant of about 5 ns, so the response runs 56 ns, each power level 50 ns and each mismatch sample 26 ns with a fitted final value (``benches/studies/detector_window``).
     - closed
   * - D4
     - serious
     - CI ran ``make test`` and ``make signoff`` only, so on a clean clone signoff found no GDS, the failures fell under pending rows, and CI was green. A patched generator with no rebuild changed no built file.
     - ``.ci/run`` runs ``make all`` first, the layout check fails for a configured cell with no GDS, and every ``[[fault]]`` has a ``build`` step.
     - clean-clone CI, ``tests/test_layout_check.py`` (missing GDS), ``build = "make cells"`` on every fault of ``signoff/primitives.toml``
     - closed
   * - D5
     - serious
     - A bare ``NAME:*`` row in the project's pending list covers nothing and fails the run, and later milestones' rows would block every tag.
     - The locked list keeps ``NAME:*`` as permission. The project's list names each miss as NAME:CHECK or NAME:CHECK:ITEM, milestones are proven by ``signoff run --release`` and recorded in ``doc/releases.md``.
     - ``signoff run signoff/primitives.toml`` ends SIGNOFF OPEN on exact rows in CI, and ``doc/releases.md`` records the ``--release`` runs. Milestone 0.1 is held back by the guard ring cells, which signoff's lvs can't judge.
     - open
   * - D6
     - serious
     - OUT - REF has 14 to 18 mV of offset sigma at zero drive, about 6 LSB at 3 sigma of a 128 mV converter, while the square-law range ends near 15 mV.
     - Ladder from REF + 64 mV to REF - 192 mV with a 16 mV LSB, and the system subtracts the zero-drive code. Reworked by the second review (C1, C3).
     - combined quad and converter bench at zero drive and at full scale (flash converter)
     - open
   * - D7
     - serious
     - The primitives did not fit their users: an NMOS-only pair, a four-port resistor array and a one-output mirror, while the converter needs a PMOS pair and 17 taps and the followers need their own mirror outputs.
     - Generators take device type, output count and taps. The signed-off cells include ``pair_large`` (PMOS), ``mirror_large`` (four outputs) and ``resistor_array_large`` (17 taps).
     - ``pair_large`` (PMOS in an ntap ring), ``mirror_large`` (four outputs) and ``resistor_array_large`` (17 taps) pass drc, lvs and pex in ``signoff/primitives.toml``
     - closed
   * - D8
     - minor
     - A 3 uA follower driving 15 comparator gates (about 1.1 pF) slews at about 1.9 V/us, short of full scale in a 50 ns clock.
     - Comparator input devices of about 2.4 um2, and follower current and input pair sized from a combined bench with a full-scale step and kickback.
     - combined bench (flash converter)
     - open
   * - D9
     - minor
     - A dummy rule that asked for gate, drain and source of each end dummy on the ring net passed only broken diffusion, which no longer evens out the edge.
     - A dummy is the outermost gate with its gate tied off and both diffusions on one net, and it may share its inner diffusion with the first active finger.
     - ``tests/test_layout_check.py`` on ABBA rows whose dummies share the source diffusion
     - closed
   * - D10
     - minor
     - RL mismatch was left out of the spread budget. rhigh adds about 0.9 % against the quad mean, which takes the -40 C spread to 0.76 dB before the error of a 40-sample sigma.
     - Sizing includes rhigh mismatch and targets 0.6 dB at -40 C.
     - ``spread_sigma_pct`` in ``modcellkit/sizing/detector.py`` (M1 and RL against the quad mean), and the ``spread_*`` rows at all six corners after extraction in the clean-clone CI run at commit c462775 pinned to two cores (``taskset -c 0,1``), 49.6 minutes: mean less and plus 3 sigma from -0.70 to +0.64 dB, widest at ss_cold_low
     - closed
   * - D11
     - serious
     - An end dummy that shares a drain diffusion and is only gated off leaks into that drain. At ff and 125 C it gave 11.3 mV of pair offset and 6.2 % of mirror error.
     - Rows end in a source diffusion, and a dummy's two diffusions share one net, so it is shorted or fully off. The layout check requires it.
     - ``pair_offset_*`` and ``mirror_ratio_*`` at every corner, including ff_hot_low and ff_hot_high, and the layout check with its tests of a dummy on a drain and of rows whose end gate is active
     - closed
   * - D12
     - serious
     - One figure name for three cells can't feed a sampled row, and one row over three cells lets a pending row hide a regression in another cell.
     - One figure and one row per cell.
     - ``benches/primitives/pair_dc.sp`` prints ``offset_small_uv`` and ``offset_medium_uv``, one value a sample
     - closed
   * - D13
     - serious
     - Nothing tells a common-centroid layout from a plain one, because the kit's models have no gradient and extraction none either. With "c" extraction the resistor row sees no wiring.
     - The layout check compares the centroids of every device in a cell within one grid step, a fault reorders ABBA to AABB, and the arrays are tried with "rc".
     - ``tests/test_layout_check.py`` (centroids of pairs, mirrors, resistor and capacitor arrays one grid step apart, in both orders) and the ``aabb_order`` fault. Every array is extracted with "rc", which Magic managed on all six.
     - closed
   * - D14
     - serious
     - No binding row holds the matching the converter relies on. A ``pair_large`` of half the planned area has about 2.8 mV of offset sigma and passes every systematic row.
     - Binding ``pair_sigma_large``, at most 2 mV from 40 samples.
     - ``pair_sigma_large``, compared with Pelgrom's law in ``tests/test_pelgrom.py``
     - closed
   * - D15
     - serious
     - The mirror row holds outputs at the reference's drain voltage, where the drain-voltage error is zero by construction.
     - The binding row stays a layout row. Each mirror's ratio error at 0.3 V and 0.6 V is a stretch row, and the drain-voltage error belongs to each user's rows.
     - stretch rows ``mirror_0v3_*`` and ``mirror_0v6_*`` in ``signoff/primitives.toml``. The detector's ``current`` row is met after extraction (D1).
     - closed
   * - D16
     - serious
     - The specification holds the quad spread at every corner, but the locked spread rows sampled only tt and ff_cold_high. A detector whose spread fails at 125 C with wcs resistors would have passed CI.
     - The four spread rows list all six corners, with 40 samples at each in CI, and a shorter ``mismatch`` window holds the cost (D17).
     - the locked spread rows at all six corners after extraction, 40 samples each, in the clean-clone CI run at commit c462775 pinned to two cores (``taskset -c 0,1``), 49.6 minutes; the fitted window compared with settled runs as D17 asks (``benches/studies/detector_window``)
     - closed
   * - D17
     - serious
     - The short ``mismatch`` window is not exact: each detector settles through its own poles, and a check without mismatch compares zero with zero.
     - The short window (56 ns) is compared with settled runs (251 ns) on the same 40 seeds, each detector's 3 sigma within 0.05 dB.
     - ``benches/studies/detector_window`` (``run.sh``, ``windows.py``), recorded in its README. On the extracted quad the 56 ns window was about 0.5 dB off, so the window grew to 161 ns, where every detector's mean less and plus 3 sigma holds within 0.05 dB at ss_hot_low (L16).
     - closed
   * - D18
     - serious
     - With the replica output shorted to the detector output, a responsivity read from OUT alone passes at every corner.
     - ``resp_m40``, ``power`` and ``mismatch`` read -Delta(V(OUT) - V(REF)) / P, and a post-script test in which REF follows OUT reads zero.
     - the ``replica_shorted`` fault of ``signoff/detector_quad.toml`` (caught), ``test_response_deck_with_reference_shorted_to_output_reads_zero``
     - closed
   * - D19
     - serious
     - The plan's OUT and REF range of 0.25 to 0.4 V is not what the kit gives.
     - ``op`` prints OUT and REF at every corner, the quad's document states the range from that run, and the converter's rules take it from there.
     - the ``op`` bench, ``doc/detector_quad.md`` (Output levels), ``doc/flash_adc.md``
     - closed
   * - D20
     - serious
     - With ``layout = ""``, signoff reads drc, lvs, pex and lef as not applicable, so pending rows for them cover nothing and fail the run.
     - The pending list names each extracted spec item (``detector_quad:spec:ROW``) with the missing layout as its reason. Items that signoff does not run while their part is missing stand as comments in the same list. With the layout built, drc, lvs, pex and the termination fault are judged, and only the LEF, the committed views and the receiver's stretch rows stay as comments.
     - ``signoff run signoff/detector_quad.toml`` ending SIGNOFF OPEN, recorded in ``doc/detector_quad.md``
     - closed
   * - D21
     - serious
     - CI has almost no margin once the detector's benches run.
     - Every bench's cost is measured, and the two-core total is kept in ``doc/ci_time.md`` with the converter's share left open.
     - ``doc/ci_time.md`` with every step's wall time from the clean-clone CI run at commit c462775 pinned to two cores (``taskset -c 0,1``), 49.6 minutes, and every bench's core-seconds on the extracted quad
     - closed
   * - D22
     - serious
     - The bare sizing formula leaves out M1's output resistance and read 1.8 times a transient.
     - The sizing code uses RL || rds, the model's own gm' and the gate amplitude from the input network at 5 GHz, each read from the kit model per corner.
     - ``test_sizing_agrees_with_the_benches_at_tt`` in ``tests/test_sizing_detector.py`` (within 25 %), and the predicted against simulated table of ``doc/detector_quad.md``
     - closed

Review of the landed primitives
-------------------------------

Two reviews read the primitives after they landed. The first (D16) restored the spread rows of the detector quad at every corner, and the project's copy of the locked limits was renewed with it. The second read the built GDS with its own geometry script and the extracted netlists, found every centroid, ring, dummy, segment order and checkerboard right and every binding row met, and raised four layout weaknesses and one bench defect (P1 to P5). Its figures are the review's. Ours after the fix come from ``signoff run signoff/primitives.toml`` at commit 1cd589d. ``doc/primitives.md`` now records the run at a25ebb4, whose figures for these cells are the same.

.. list-table::
   :header-rows: 1
   :widths: 5 8 34 27 18 8

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - P1
     - serious
     - The pair's Metal2 tracks ran S, DA, DB above the row, so DA lay beside S and DB's stubs crossed both. In pair_medium DA had 8.33 fF of wiring against 5.15 fF on DB, and GA had 21.3 um of Metal2 against 15.8 um on GB. A comparator on pair_large turns that into clocked offset.
     - The pair is wired as two mirror images, DA and GB above the row and DB and GA below it in the same places, every bus spans the whole row, and the supply pins sit on the ring's left and right sides. Binding rows of our own hold the extracted wiring capacitance of DA against DB within 0.05 % (A1 below) and of GA against GB within 2 % (``modcellkit/checks/wiring.py``).
     - rows ``pair_drain_cap_*`` (0.017 % or less) and ``pair_gate_cap_*`` (0.08 % or less), the ``old_track_order`` fault that must fail ``pair_drain_cap_medium``, ``tests/test_wiring.py`` with an ngspice .ac comparison
     - closed
   * - P2
     - serious
     - mirror_large nested each output in one pair of places around the reference, so it cancelled linear gradients only. The rms distance of the gates from the centre was 2.7 um for IREF and 7.2 to 21.5 um for IOUT1 to IOUT4, and IOUT4 alone sat beside the end dummies.
     - Every device has four units, spread by an exhaustive search (``modcellkit/sizing/placement.py``) that keeps every centroid on the row's centre and makes the largest difference of second moment between any two devices least. The layout check fails a pair or mirror where any two devices' second moments differ by more than 5 % of the squared half-length (A6 below), and prints each device's centroid and rms distance.
     - the layout check over every built cell (3.3 % at most, on mirror_large), ``tests/test_layout_check.py`` (nested orders fail, spread orders pass, the limit from both sides, the farthest devices in either order), ``tests/test_placement.py``
     - closed
   * - P3
     - minor
     - The capacitor arrays wasted about 40 % of their area. Two TopMetal1 buses ran in every channel between rows, for a pitch of 6.7 um by 13.26 um, and MIM covered 25 % of capacitor_array_large.
     - Units of 6.2 um on a square 8 um pitch, each active row with an A line and a B line on TopMetal2, the A lines on a spine over the left dummy column and the B lines over the right. The kit's cmim draws a top plate tall enough for both vias only from 6.2 um. MIM now covers 42 to 50 % of the cells (16, 36 and 64 units of 38.4 um2 against the areas of ``doc/primitives.md``).
     - drc, lvs and pex of the three arrays and rows ``capacitor_ratio_*`` in ``signoff/primitives.toml``, ``tests/test_layout_check.py`` (TopMetal2 wiring passes, a B unit on the A line fails)
     - closed
   * - P4
     - minor
     - Every ring was 0.4 um of Activ with one contact row, and each supply pin was one via.
     - The ring generator takes a width and a contact-row count. Device and array cells, which will sit beside the detector's RF inputs, get 1 um with two rows, and the ring cells 0.4, 1 and 2 um with one, two and three. Supply pins and the straps of a VSS source carry every Via1 that their pad holds.
     - ``tests/test_rings.py``, drc of every cell
     - closed
   * - P5
     - minor
     - ``mirror_dc.sp`` repeated its current in the control block, so at any ``iref`` but 10 uA it read about -70 % everywhere.
     - The deck reads the current from ``.param iref`` through ``.csparam``, and gm / I_D comes from operating points at plus and minus 1 % of it.
     - ``tests/test_benches.py`` at 30 uA on stand-in mirrors
     - closed

Review of the change to the primitives
--------------------------------------

The fixes of P1 to P5 changed the plan's primitives (spread orders in place of a reference in the middle, pairs wired above and below the row, capacitor units of 6.2 um wired on TopMetal2, wider rings), so the change had a review of its own. One reviewer was given the requirements, the locked limits and the change, read the built GDS and extracted netlists, and ran its own decks (a PMOS-input StrongARM on the extracted pair_large, gradients applied finger by finger, coupling benches). Its decks are not kept in the project, so its figures are quoted as the review's. The fixes were then made, and the figures after them come from ``signoff run signoff/primitives.toml`` at commit 1cd589d, the same as those of the run at a25ebb4 that ``doc/primitives.md`` records.

.. list-table::
   :header-rows: 1
   :widths: 5 8 34 27 18 8

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - A1
     - serious
     - A 2 % limit on the drain wiring passes a pair with millivolts of clocked offset. One 0.12 fF capacitor from DA to VSS added to the extracted pair_large read 1.87 % and passed, and in a PMOS-input StrongARM it moved the threshold from -8.9 uV to -1884 uV at tt and from -1.5 uV to -1627 uV at ss, 125 C, 1.08 V.
     - The drain rows hold 0.05 %, about 50 uV at that sensitivity and a quarter of the pair's 200 uV row. The gate rows keep 2 %, since the review measured only the drain side. The comparator's own clocked-offset rows come with the converter.
     - rows ``pair_drain_cap_*``, ``tests/test_wiring.py`` (cases at 0.049 % and 0.051 %)
     - closed
   * - A2
     - minor
     - The capacitor arrays' TA to TB coupling rose from 36.7 fF to 74.1 fF in the large array (6.8 % of C_A), because every TopMetal2 line crosses the other capacitor's plates, and the ratio bench holds TA and TB at one potential so it cannot see it.
     - ``capacitor_ac`` drives TA alone in a second run and prints the coupling, a stretch row per array, and the datasheet shows it. A circuit that drives TA and TB with different signals judges it in its own rows.
     - stretch rows ``capacitor_coupling_*`` (6.6, 31.4 and 74.1 fF), ``tests/test_benches.py`` on stand-ins
     - closed
   * - A3
     - minor
     - mirror_large's output buses ran the 100 um row 0.25 um apart, coupling each neighbour pair by 18.8 fF, and IOUT4 had a third less wiring than the other outputs.
     - Every output bus runs between two VSS shields.
     - extracted mirror_large of ``signoff run signoff/primitives.toml`` at commit 1cd589d: 0.09 fF between outputs, 40.5 to 42.0 fF of wiring each
     - closed
   * - A4
     - minor
     - With each gate on its own drain's side, the gate to drain wiring of pair_large grew from 0.20 fF to 1.36 fF and the kickback charge into GA for a 1.2 V step on DA from 11.6 fC to 13.0 fC.
     - Each gate is contacted on the side away from its own drain (DA and GB above, DB and GA below).
     - extracted pair_large of ``signoff run signoff/primitives.toml`` at commit 1cd589d: 0.20 fF from DA to GA, 0.10 fF from DA to GB; rows ``pair_drain_cap_*`` and ``pair_gate_cap_*`` still met
     - closed
   * - A5
     - minor
     - The spread mirror_large row is 93 um of gates long and cancels linear and nearly quadratic gradients but not cubic ones. A cubic gradient of 1 mV at 50 um gave -0.29 % on the worst output (the old nested order -0.0004 %), and a warm spot 60 um from the centre -0.46 % (old -0.15 %). The gradient sizes are the review's assumptions.
     - None yet. A row folded in two halves the span, which cuts a cubic term about eight times, and needs a row generator that draws two rows under one ring.
     - this entry; named in the closing note of the change
     - open
   * - A6
     - minor
     - The second-moment limit compared each device with the reference only, so an order with IOUT2 at +4.7 % and IOUT3 at -4.7 % passed while the two outputs were 9.4 % apart.
     - The limit holds the largest difference between any two devices, and the placement search minimises that. The limit stays a fraction of the squared half-length, because no gradient size is known from which to set an absolute one.
     - ``tests/test_layout_check.py`` (outputs 6 % apart with each within 3 % of the reference must fail)
     - closed

The review found sound: every centroid on the centre, pair A and B second moments equal, mirror second moments within 3.3 % (and the chosen order the best of all 6883 centred orders of mirror_large), pair offset 0 uV under linear and bowl gradients, the pairs' wire resistance equal on both sides with offset of -1 to -21 uV from 20 to 400 uA of tail, DA to DB coupling down from 1.8 fF to 0.001 fF, the rings closed with every via their pins hold, the capacitor ratio at 5 GHz within 0.002 %, and the mirror bench following ``iref``. It found nothing wrong with signoff. The change costs area. The pairs and mirrors grew from 66 to 394 um2 before it to 151 to 1102 um2 after it and the shields of A3, while the capacitor arrays shrank by a quarter and C_A rose by 43 %.

Second review of the plan
-------------------------

A second reading of the plan and the specification raised three cases against the converter, none simulated. Each held for the plan. The converter is not built, so its rules went into ``doc/flash_adc.md`` and each case stands in ``signoff/pending`` as a row of ``flash_adc``.

.. list-table::
   :header-rows: 1
   :widths: 5 8 34 27 18 8

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - C1
     - serious
     - No circuit makes VREFP and VREFN, which must sit at REF + 64 mV and REF - 192 mV. REF moves by 9 LSB over corners and differs between detectors, and its follower can neither drive a 16 uA ladder nor make a voltage above itself. The ramp bench drives the ladder ends from ideal sources, so its rows would pass on a converter that can't be connected to the quad.
     - The ladder ends are made inside flash_adc from REF, which becomes a port that draws no DC current, and the benches drive the converter through it.
     - ``flash_adc:spec:ref_tracking`` (converter not built yet)
     - open
   * - C2
     - serious
     - No row holds the converter's mismatch. A StrongARM's threshold includes its latch, and a 1 um x 0.13 um latch pair has 15.2 mV of offset sigma (``benches/studies/run_latch_pair_sigma.sh`` at commit bf07931, 40 seeds). Behind a preamplifier gain of 3 that is 5.5 mV at the input, neighbouring thresholds 16 mV apart swap with 1.9 % probability, and about one converter in four loses a code while every row passes.
     - A binding ``threshold_sigma`` row on the whole extracted comparator (at most 2 mV, 40 samples) and ``missing_codes_mismatch`` over 40 samples of the converter before every release.
     - ``flash_adc:spec:threshold_sigma`` and ``flash_adc:spec:missing_codes_mismatch`` (converter not built yet)
     - open
   * - C3
     - serious
     - The detector's specified range fits inside one LSB. At -25 dBm the output is 14.9 mV at 4700 V/W and 8.4 mV at 2660 V/W, against a 16 mV LSB, so every input from -60 to -25 dBm reads 0 or 1 above the zero-drive code, and the converter resolves power only above -25 dBm, where no row holds the detector to square law.
     - An offset-nulled gain stage of about 8 between OUT - REF and the comparators, and a combined bench that checks codes against power up to -25 dBm.
     - ``flash_adc:spec:square_law_codes`` (converter not built yet)
     - open

Review of the converter rules
-----------------------------

The rules that the second review put on the converter (``doc/flash_adc.md``) changed the plan, so they had a review of their own. It was given only the statement of work, the locked limits, the plan's converter section and the change, and it showed each finding with a calculation or a throwaway simulation of its own comparator, mirror and resistor decks (``benches/studies/converter_review`` at commit 360f89e, schematic only). Each fix is now a rule of ``doc/flash_adc.md`` and a row of ``flash_adc`` in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 8 34 27 18 8

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - R1
     - serious
     - A gain of about 8 fails the change's own ``square_law_codes`` row across the quad spread. At ss_hot_low and -25 dBm, 8.41 mV times 8 is 4.21 LSB, and a detector at the -1 dB edge of the locked spread reads 3.75 LSB. At ff_cold_high the ff/tt square-law ratio of 1.27 to 1.37 (``sqlaw.py``) leaves a gain window of 8.54 to about 10.5, which an open-loop stage whose gm / I_D moves by 1.39 times can't hold.
     - A closed-loop gain of 9.5 within 5 %, set by matched passives, and the row written for the weakest detector at ss_hot_low and the strongest at ff_cold_high, with the null placed 0.5 LSB past the first threshold.
     - ``flash_adc:spec:square_law_codes``
     - open
   * - R2
     - serious
     - The ladder span was undefined. A span current that does not follow rppd gives segments of 1098 ohm (tt), 1217 ohm (res_wcs, 125 C) and 990 ohm (res_bcs, -40 C) (``rppd.py``), so the LSB is 17.7 mV at ss_hot_low and no gain window is left.
     - The span current is a reference voltage across an rppd resistor matched to the ladder.
     - ``flash_adc:spec:ladder_span``
     - open
   * - R3
     - serious
     - With an inner tap held at REF = 0.25 V, the bottom tap sits at 58 mV or lower, where a 20 uA mirror sinks 8.5 uA at ss, 125 C (``sink.cir``), so the buffer must supply 11.5 to 18.3 uA and the lower LSBs shrink.
     - The zero tap is held at the gain stage's zero level, placed so that the ladder bottom stays at 0.15 V or more at every corner.
     - ``flash_adc:spec:ladder_sink``
     - open
   * - R4
     - serious
     - ``threshold_sigma`` named no input level. The review's comparator read 8.62 mV at 0.10 V, 4.16 mV at 0.35 V and 3.19 mV at 0.45 V at tt (``runcm.sh``, 40 instances, seed 7), so a comparator that passes mid-ladder is two to three times worse at the bottom tap. The project's runner (``benches/studies/converter_review/run.sh``, run in the working tree that commit eb44b86 took in) read 7.02 mV at 0.10 V over the 32 of 40 instances whose threshold its ramp of ±12 mV found; the review's 8.62 mV came from a wider ramp that found all 40. The two figures differ in their samples, and both are past 2 mV.
     - The row is measured at each comparator's tap level, at least at both ladder ends, at all three converter corners.
     - ``flash_adc:spec:threshold_sigma``
     - open
   * - R5
     - minor
     - A ramp of 240 cycles takes 15.2 s for one comparator, so 40 samples of 15 extracted comparators cost about 76 minutes on two cores, past the CI budget. A true sigma of 2.0 mV passes 40 samples only 53 % of the time (``stat40.py``).
     - Bisection on one extracted comparator (about 152 s for 40 samples), a separate row for the offset of each comparator in its place without mismatch, and a design target of 1.7 mV.
     - ``flash_adc:spec:threshold_sigma``, ``flash_adc:spec:threshold_position``
     - open
   * - R6
     - minor
     - The missing-code estimate depends on the logic and the ramp step. With 5.5 mV per comparator, 25.4 % of converters lose a code with AND logic and 2.1 % with majority logic, and 31 to 43 % at a step of one LSB (``bubble_mc.py``, 4000 converters). A full transient of 40 samples would take about 10.8 hours.
     - Three-input majority bubble correction, ramp steps of 0.25 LSB or less, and ``missing_codes_mismatch`` computed from sampled thresholds through a bit-exact model of the logic, with one full transient a corner.
     - ``flash_adc:spec:missing_codes_mismatch``
     - open
   * - R7
     - minor
     - "Zero-drive code unchanged" passes a shift of 15.9 mV and can fail on 0.1 mV, and says nothing of drift after the null, about 12 mV at the detector between corners for a 3 sigma detector.
     - Transitions move by at most 0.25 LSB over the REF range with one null, and the null is repeated at every calibration.
     - ``flash_adc:spec:ref_tracking``
     - open
   * - R8
     - minor
     - The gain stage in the signal path had no bandwidth or settling row. Keeping 2 MHz at a gain of about 9.5 needs a gain-bandwidth of at least 19 MHz.
     - A row for its bandwidth and for kickback settling within the 25 ns track phase.
     - ``flash_adc:spec:gain_bandwidth``
     - open

The review found sound: the latch-pair figure of C2 (15.3 mV from 3.9 mV um), its referral through the preamplifier and the neighbour statistics with AND logic, the detector figures at -25 dBm, REF as a port that draws no current, and the kT/C noise of 0.5 pF (0.05 LSB after the gain).

Review of the library change
----------------------------

Issue 9 made the primitives a library a designer can call. Sizes moved from the sizing tables and the committed parameter files into one hand-written description per cell (``cells/CELL.json``), validated by pydantic models in ``modcellkit/describe.py``, from which the netlist, the layout and every derived value come. The API (``modcellkit.pair(...)`` and the other primitives), the command ``modcellkit build`` and ``pyproject.toml`` came with it, the layouts are now drawn in the venv's Python with the kit's PCell library registered in the process, a pair of an odd unit count got a dummy unit in the middle of its row, and gates under 0.35 um are refused. The change had one review. The reviewer was given the statement of work, the issue and a description of the change, read the code at commit 3675acb, built its own descriptions and judged them with ``signoff run --only drc,lvs`` and the layout check. Its case files are not kept in the project, so its figures are quoted as the review's. The fixes are in commit 58cad1d, where ``signoff run signoff/primitives.toml`` judged 42 cells with DRC, LVS and extraction, 25 of them descriptions just inside each rule (``tests/cases/descriptions/built``), and passed everything but the three ring cells' lvs, which stand as ``tool:`` rows.

.. list-table::
   :header-rows: 1
   :widths: 5 8 34 27 18 8

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - L1
     - serious
     - Accepted ring sizes failed DRC. Rings of 0.305, 0.405 and 1.005 um with one row, 1.005 um with three rows and 1.33 um with four rows put contacts off the 5 nm grid (``cont_drw_Offgrid``) or within 70 nm of the Activ edge (``Cnt.c``), because the row pitch was rounded to the nearest grid step and the first row was not put on the grid. A sweep of ``contact_offsets`` found 100 to 134 bad widths for each row count except two.
     - The pitch and the first row are rounded down to the grid from the Activ enclosure. Rows are limited to 4, because five or more rows make contact arrays that need a wider space. The library's rings are unchanged.
     - ``tests/test_rings.py`` (every accepted width from the least to 3 um for 1 to 4 rows), the ``pair_ring_*`` cells in ``signoff/primitives.toml``
     - fixed
   * - L2
     - moderate
     - Capacitor units of 6.205, 6.215 and 12.345 um failed DRC (``topvia1_drw_Offgrid``, ``TV1.c``), because the PCell centres its plates on the unit.
     - ``unit_um`` is snapped to 10 nm.
     - ``capacitor_odd_unit`` in ``signoff/primitives.toml``, ``tests/test_describe.py``
     - fixed
   * - L3
     - serious
     - An 18-finger pair (9 units a device, order AABBBBAAB-ABAABABAB) passed the layout check, DRC and LVS but read C_DA / C_DB - 1 = 0.0525 % at 2 um fingers, past the 0.05 % of the pairs' drain rows, because B's places were not A's turned about the centre. No such order exists for 1, 2, 5 or 9 units.
     - A pair is built only from an order in which B is A turned about the row's centre, so 3, 4, 6, 7, 8, 10, 11 and 12 units a device are accepted and 18 fingers is refused with 16 or 20. The example pair got its own binding drain and gate rows, and read 0.028 % and 0.040 %.
     - ``pair_fingers_unturned`` in ``tests/test_describe.py``, ``pair_drain_cap_example``
     - fixed
   * - L4
     - serious
     - ``.ci/run`` still called ``make params-check``, whose target was gone, so CI stopped before the tests.
     - The step was removed in a later commit of the same change, before the review's report.
     - ``.ci/run`` on a clean clone
     - fixed
   * - L5
     - moderate
     - Odd finger counts were refused with neighbours that are refused too (3 gave 2 or 4, 9 gave 8 or 10).
     - An odd pair count names the nearest counts that build (3 gives 6, 9 gives 8 or 12).
     - ``pair_fingers_three``, ``pair_fingers_odd`` in ``tests/test_describe.py``
     - fixed
   * - L6
     - minor
     - A length of 1e400 (infinite once read) crashed in the snapping with ``decimal.InvalidOperation``.
     - Every size must be finite before it is snapped.
     - ``pair_length_infinite``
     - fixed
   * - L7
     - moderate
     - At commit 3675acb no test drove the descriptions, the README was unchanged and the API's docstrings used a refused length of 0.3 um.
     - The description tests, the README section with its test and the API tests were in later commits of the same change. The docstrings use 0.35 um.
     - ``tests/test_describe.py``, ``tests/test_readme.py``, ``tests/test_api.py``
     - fixed
   * - L8
     - moderate
     - A build that failed on the layout left the new netlist beside the older size's GDS.
     - Netlist and layout are both made before either is written, and a failure removes the cell's older files.
     - ``test_failed_build_leaves_no_older_files``
     - fixed
   * - L9
     - minor
     - A ``KLAYOUT_PATH`` of two folders was read as one, and a KLayout path of another kit hid a correct ``PDK_ROOT``.
     - Every entry of ``KLAYOUT_PATH`` is tried, then ``PDK_ROOT``, and the error names every folder tried.
     - ``test_pcells_found_in_the_second_entry_of_klayout_path``
     - fixed
   * - L10
     - minor
     - An rhigh segment of 0.5 um length was accepted, under the kit's least of 0.96 um.
     - Each resistor device has its own least length (rppd 0.5 um, rhigh 0.96 um).
     - ``resistor_rhigh_short``, ``resistor_rhigh_least``
     - fixed
   * - L11
     - moderate
     - The issue's own length of 0.3 um is refused. Forcing it past the rule, L 0.13 to 0.34 um failed ``M1.b`` for NMOS and PMOS pairs and the mirror.
     - Proposed, not built: on the side away from a unit's drain, its two gates joined across the drain with one contact and via there. A mirror's gates share the side of its drains, so it needs another arrangement.
     - ``tests/test_describe.py`` (0.305 and 0.304 um, listed misses)
     - open
   * - L12
     - minor
     - Under ``klayout -zz -r`` ``Cell.write`` writes nothing, because the netlist needs Hdl21, and the kit printed 12 warnings about psutil on standard output.
     - ``write_gds`` is the call there, as the README says. The warnings go to standard error.
     - ``test_klayout_writes_the_gds_the_venv_writes``, ``tests/test_readme.py``
     - fixed
   * - L13
     - minor
     - Nine outputs were refused without the limit of 8, and ``pair(name, primitive=...)`` raised a TypeError.
     - The message names the limit, and the call refuses the key.
     - ``mirror_nine_outputs``
     - fixed

The review found sound: the 15 library cells identical to the old flow in every layer, label and netlist; the issue's malformed inputs all refused with key, value and rule; a folder with one refused description writing nothing; snapping alike in netlist and layout (1.005 um and 0.455 um became 1.01 and 0.46 in both, and LVS passed); DRC and LVS clean for pairs of 0.3 and 10 um fingers, L 0.35 and 10 um, 24 fingers and PMOS with odd units, mirrors of two and three outputs, resistors of 0.5 um and ladders of 1 and 64 segments, and capacitors on a 10 nm grid from 6.2 to 30 um; 33 of 33 cells over L 0.35 to 0.45 um across the diode join; the centre dummy's drain balance within 0.05 % for 3, 7 and 11 units (0.007 to 0.033 %); four builds at once giving identical GDS; and the GDS from ``klayout -zz -r`` equal to the venv's. It found nothing wrong with signoff.

Review of the detector quad's layout
------------------------------------

Issue 11 laid the quad out (``modcellkit/layout/detector_quad.py``). The matched devices of the four detectors (M1, M1R and MB) sit in one array of three rows, each device one two-finger unit per row at places whose sum is zero, so that every centroid falls on the array's centre, with RG and RGR under their gates' Metal3 straps. The four inputs (RT and CC) enter from the four sides, the loads (nine rhigh resistors of two segments, each pair placed about the centre) sit top left, and the followers, sinks, MS and RBN top right, with a Metal4 channel between them and the array. Three sizing changes came with it, so that every MOS is drawn as source-drain-source units: the sinks and MN became two fingers of 1 um and MS two fingers of 0.3 um, and RL, RLR, RB and RBN became equal segments in series in the schematic as in the layout. The quad's rings have one contact row at a 2 um pitch, and the transient benches run with ``klu rshunt=1e12``, because the first extracted netlist (rings of two rows at 0.36 um) simulated 120 times slower than the schematic per simulated ns, most of it in factoring the VSS network, and KLU alone stalled on resistors of up to 1e15 ohm that Magic puts between device bulks and VSS. The change had one review. The reviewer was given the statement of work, the specification, the plan's detector sections and a description of the change, read the code at commit a6624a3, and ran its own scripts and decks on copies extracted with ``signoff extract``. They are not kept in the project, so its figures are quoted as the review's.

.. list-table::
   :header-rows: 1
   :widths: 5 8 34 27 18 8

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - L14
     - serious
     - Each RT returned its RF current through its input's ring, Metal1 bridges and the array's ring to one VSS pin on the loads' ring. 4 to 9 ohm of that path was shared with the sources of M1 and M1R, so the array's sources moved 0.24 V per volt of source EMF, and the extracted responsivity fell to 40 to 58 % of the schematic's. Detector 2, whose return skipped the array, read 2.2 to 2.5 dB under the quad mean, so spread_b and spread_d failed with no mismatch at all, and S11 rose to -14.8 dB.
     - VSS is a star on TopMetal2 whose centre carries the VSS pin. Each RT's lower head comes up to Metal4 along its whole length and to the star through arrays of vias on either side of its RFIN sheet, the array's VSS buses come up where they land on its ring, and the Metal1 bridges between rings are gone. The reviewer's own variant with each RT returned to the pin read 5547 to 5612 V/W at tt. Not built: an extracted check that the resistance shared by an RT return and the array's sources stays under 0.1 ohm.
     - ``resp_m40``, ``spread_*`` and ``s11`` after extraction at every corner; the response bench at commit ae7462b read 5596 to 5838 V/W at tt and 2708 to 2799 V/W at ff_hot_high
     - fixed
   * - L15
     - minor
     - The gate buses and straps run in the order GR1, GR2, G1, G2, VB, G4, G3, GR3, GR4, so every RF gate has a replica gate or VB beside it (G1 to GR2 17.3 fF, G3 to GR3 17.3 fF, G2 to VB 17.9 fF). Replica 2 takes 2.1 % of input 1's power, and with all four inputs in phase detectors 2 and 3 read 3 % under detectors 1 and 4. In the receiver, detector 2's output would carry 2.1 % of input 1's power.
     - Proposed here, built by the isolation change (R18 below): a VSS shield between every two gates of different detectors in the buses and straps, and GR1 to GR4 and VB kept apart from G1 to G4.
     - ``detector_quad:spec:rf_coupling`` at every corner, -34.98 dB at worst (ff_hot_high), and the fault ``vb_undecoupled_coupling``, in ``signoff run signoff/detector_quad.toml`` at commit c13e0ab; the largest gate-to-gate coupling between detectors fell from 17.3 fF to 0.63 fF
     - closed
   * - L16
     - serious
     - The windows were chosen on the schematic. After extraction the drain nodes carry about 65 fF and the video pole falls from 11 MHz to about 5 MHz, so at 145 ns the response was 1.1 to 1.8 % short of its final value, and at 55 ns the mismatch bench read each detector up to 0.5 dB away from its settled deviation, because the four detectors settle at different rates. D17 had compared only the 3 sigma, and only on the schematic.
     - Windows from the extracted quad's settling (``benches/studies/detector_window``): the response ends 285 ns after the RF starts (0.1 % reached in 120 to 260 ns over the six corners), each power level lasts 280 ns, and the mismatch bench ends 160 ns after the RF starts, where every detector's mean less and plus 3 sigma came within 0.05 dB of runs to 250 ns on the same seeds at ss_hot_low (``windows.py``).
     - ``settling.sh`` and ``run.sh ss_hot_low`` of ``benches/studies/detector_window`` at commit c462775 on the cascoded quad: the response within 0.089 % at its 56 ns end at every corner, every power level within 0.105 % at 50 ns, and the mismatch bench's fit within 0.021 dB of settled runs on the same 40 seeds at ss_hot_low
     - closed
   * - L17
     - serious
     - CI cannot end within 60 minutes on two cores. The extracted quad costs 0.6 to 0.7 s of one core per simulated ns against 0.15 s/ns assumed, so the detector's sign-off alone would take about 78 minutes on two cores with the old windows, and the longer windows of L16 add to it.
     - A faster detected path and a leaner extracted netlist: cascodes on M1 and M1R beside the loads, the cascodes' gates on a filtered VC, VB decoupled over the array, single-finger devices outside the matched array, and benches without the 0.5 pF loads whose windows follow the extracted settling. No corner, row or sample count was cut.
     - the clean-clone CI run at commit c462775 pinned to two cores (``taskset -c 0,1``), 49.6 minutes, green, with ``signoff run signoff/detector_quad.toml`` ending SIGNOFF PASS and every spread row from 40 samples at all six corners (``doc/ci_time.md``)
     - closed
   * - L18
     - minor
     - The video bench divides OUT - REF by the probed gate voltage, so on the extracted quad it also reads the supply bounce. Before L14's fix it read 35 to 42 MHz at tt where a current injected at the drain gives 5.0 to 5.3 MHz, and with the fix 7.6 to 8.7 MHz, still about 1.5 times high.
     - The ``video`` bench reads the bandwidth from a small current injected at each M1's drain against OUT - REF into 0.5 pF, with every input at rest, so nothing of the RF path or the supply enters it.
     - the ``video`` bench injects a current at each M1's drain (``xdut.d1`` to ``xdut.d4``) against OUT - REF into 0.5 pF, 10.15 MHz least (ss_hot_low) in the clean-clone CI run at commit c462775 pinned to two cores (``taskset -c 0,1``), 49.6 minutes; ``test_video_bandwidth_against_am_transient`` against an AM transient on the schematic at tt, and the review of the fast quad's AM transient on the extracted quad at ss_hot_low (10 MHz within 0.07 dB, R17 below); ``benches/studies/detector_video/am.py`` on the extracted quad at tt, whose AM transient at 1 MHz and 14.37 MHz reads the roll-off 0.072 dB deeper than the bench (study README)
     - closed
   * - L19
     - minor
     - Drain tracks and straps sit beside other detectors' replica drains (D1 to DR1 28.3 fF, DR1 to D2 28.3 fF, DR3 to D4 27.9 fF), so at a 10 MHz IF drain 2 appears on detector 1's OUT - REF at 21.5 %, against 0.5 % on the schematic.
     - Proposed here, built by the isolation change (R18 below): each D beside its own DR only, with a VSS shield between pairs, in the array's buses, its straps and the channel.
     - ``detector_quad:spec:if_crosstalk`` at every corner, -40.71 dB at worst (tt), and the fault ``drain_order_crosstalk``, which brings back the old order and reads -26.39 dB, in ``signoff run signoff/detector_quad.toml`` at commit c13e0ab; the largest drain-to-drain coupling between detectors fell from 28.3 fF to 0.52 fF
     - closed
   * - L20
     - minor
     - The layout check passed the layout with L14 and L15, applies no second-moment limit to the quad (M1_1 against M1_3 would fail the primitives' 5 % rule at 6.8 %, harmless at 0.017 dB per mV of bowl gradient), and passed the array's ring with 87 of its 88 contacts removed (DRC rule LU.d1 caught it).
     - Not built: checks on the extracted netlist for the shared return resistance and the gate-to-gate coupling. The second moments are reported, not judged.
     - ``tests/test_layout_check.py``
     - open
   * - L21
     - minor
     - ``doc/detector_quad.md`` still said the layout was not built and gave the old sizes.
     - The writer and its study notes follow the layout and the new windows (``modcellkit/views/detector.py``), and the floorplan figure is drawn again from the GDS. The document itself is not written again yet: its schematic runs were stopped to leave the cores to the extracted runs. Its schematic section says that its figures are of the quad before the cascodes, and gives the extracted quad's worst noise and spread from the run at commit 3851f14.
     - ``doc/detector_quad.md``, ``make detector-doc``
     - open

The review found sound: all nine centroids 0.0 nm from the array's centre, a bowl gradient moving the detectors against each other by 0.017 dB per mV at the outermost gate, the loads' nested order common-centroid with jumpers of 51 to 53 ohm against 227 kohm, 61 to 76 ohm from CC to the finger gates, the four gate amplitudes within 0.05 dB of each other with VSS ideal, 18.13 uA per detector at ff_hot_high, the mismatch deck with and without ``klu rshunt=1e12`` within 1e-6 dB, the 2 um ring contact pitch within LU.d1 and no NWell in the block, and the sizing code reproducing ``blocks/detector_quad.json``. It did not run the power bench, noise, the 40-sample sweeps, the faults or inductance and substrate coupling, which Magic's rc extraction does not give, and found nothing wrong with signoff.

Review of the fast quad
-----------------------

Issue 17 made the quad fast enough, and its extracted netlist lean enough, for CI to fit two cores. Each M1 and M1R sits under a cascode whose drain is the load node, beside its load resistor and follower in one block, so the long track from the matched array runs on the cascode's source. MB sits under a cascode of its own, so it still runs at M1's drain voltage. The cascodes' gates are X through a filter (RVC, about 100 kohm, and CVC, 18 um of cap_cmim), VB is decoupled by 22 um of cap_cmim drawn over the matched array, the array has two rows of two-finger units, and every device outside it is a single finger on its own diffusion. The transient benches leave the 0.5 pF loads off, the mismatch bench fits its final value, and the video bench injects a current at M1's drain. The plan's rows for this change are D27 to D31 (below). The change had one review. The reviewer was given the requirements, the plan's detector and verification sections, the issue and a description of the change, read the code, and ran its own decks on copies of the schematic and of the extracted netlist, first of the quad before the filter on the cascodes' gates (A), then of commit eb44b86 with it (B). Its scripts are not kept in the project, so its figures are quoted as the review's.

.. list-table::
   :header-rows: 1
   :widths: 5 8 34 27 18 8

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - R17-1
     - serious
     - The RF gates' Metal2 buses and straps in the array run beside replica gates and VB (G1 to GR2 11.5 fF, G3 to GR3 11.4 fF, G2 to VB 13.1 fF). With one input driven at 5 GHz, RFIN3 reaches GR3 at -17.8 to -19.5 dB and RFIN1 reaches GR2 at -18.3 to -20.2 dB over the six corners, against the plan's -30 dB. With -30 dBm on RFIN1 alone, detector 2 read -1.4 % of detector 1's responsivity (the schematic -0.07 %), and this coupling carries most of the systematic spread (+0.08, -0.12, -0.13, +0.16 dB).
     - No RF gate track beside a replica gate or VB, with a VSS shield between the groups, built by the isolation change (R18 below).
     - ``detector_quad:spec:rf_coupling``, -34.98 to -35.86 dB over the six corners at commit c13e0ab; L15
     - closed
   * - R17-2
     - serious
     - The drain buses run D1 DR1 D2 DR2 DB D3 DR3 D4 DR4 side by side (D4 to DR3 16.9 fF, D2 to DR1 15.4 fF). A current injected at D4 reaches detector 3's OUT - REF at -26.1 dB (ss_hot_low) to -31.8 dB (ff_hot_high), past -30 dB at four corners.
     - A VSS shield between the detectors' drain pairs, which at about 40 kohm on the cascodes' sources allows some 12 fF between drains, built by the isolation change (R18 below).
     - ``detector_quad:spec:if_crosstalk``, -40.71 to -46.10 dB over the six corners at commit c13e0ab; L19
     - closed
   * - R17-3
     - serious
     - On A the D nodes put carrier onto X, 13.6 dB under the gate, and after the RF started X fell 59 uV and VB 4 uV and recovered through the bias loop over some 100 ns, so OUT - REF carried a 0.2 to 0.5 % tail and reached 0.1 % only after about 150 ns. A capacitor on X alone made VB overshoot 22 % and settle over more than 1 us.
     - The filter on the cascodes' gates, found in this change's own runs before the review ended: X's carrier falls to 28 to 33 dB under the gate, and the response settles to 0.1 % within 50 ns at every corner.
     - ``benches/studies/detector_window`` (settling at all six corners at commit c462775)
     - closed
   * - R17-4
     - serious
     - On A the mismatch bench's fit read the bounds up to 0.058 dB off settled runs on 40 seeds at ss_hot_low, past D17's 0.05 dB. On B it agreed within 0.012 dB.
     - None beyond R17-3's: the fit holds because the bias no longer rings, which the window study records.
     - ``run.sh ss_hot_low`` of ``benches/studies/detector_window`` at commit c462775 (0.021 dB)
     - closed
   * - R17-5
     - serious
     - The step cost of B is 2.8 times the schematic's at 10 ps and 3.2 times at 5 ps against the 1.5 of the plan, and on the review's arithmetic with the plan's other lines CI would take about 68 minutes on two cores. Shorting the 410 VSS resistors of the extracted netlist took 40 ns of A from 26.9 s to 18.8 s, and shorting all 781 wire resistors to 12.9 s.
     - Measured rather than estimated: the clean-clone CI at commit c462775, pinned to two cores, took 49.6 minutes with every bench. The step cost stays about three times the schematic's (``doc/ci_time.md``); most of the rest is signoff's RC network of VSS, which the layout cut from 1267 to about 440 resistors (rings without inputs' taps, contacts at 4 um).
     - ``doc/ci_time.md``; ``benches/studies/detector_cost``
     - open: CI fits, the 1.5 step-cost target is not met
   * - R17-6
     - minor
     - The load node, read from its admittance at 20 MHz with the devices, is 17.6 to 20.9 fF over the corners, past 20 fF at ff_hot_low, ss_hot_low and ff_hot_high for the loads farthest from the centre of the resistor row (L4, LR3, LR4), so the detectors' unloaded poles run 31.1 to 26.9 MHz at tt, 13 % apart.
     - None yet. The wiring on each load node is 2.4 fF; the rest is the devices and the resistor, whose jumper grows with the span of its two segments. The time constant holds the 8 ns target (6.6 ns at worst).
     - this entry
     - open

The review found sound: every operating point with headroom at every corner (M1 0.16 V against 0.145 V of saturation at ff_hot_low, the tightest), MB's drain equal to M1's within 4 uV, 6.8 to 19.5 uA per detector, start-up from supply ramps of 10 ns and 1 us, responsivity of 4012 V/W or more after settling, the unloaded path at 24.2 MHz or more and the loaded video pole at 10.15 MHz or more, the video bench within 0.07 dB of an AM transient at 10 MHz on the extracted quad at ss_hot_low, the loads changing the settled response by 0.006 % on the extracted quad, S11 of -18.0 dB or less, VB 31 to 38 dB under the driven gate, every probed name present in the extracted netlist, the array's dummies fully on VSS, and the cascodes' mismatch adding 0.18 to 0.23 % of current sigma against 1.4 to 2.8 % from M1. It did not run the power bench, noise, the faults, or the spread at corners other than ss_hot_low, and found nothing wrong with signoff.

Found in this change's own runs and not by the review:

- At the kit's vntol of 1e-9 the -60 dBm level of the extracted quad read 3.7 % high at 5 ps and 40 % high at 1.25 ps, and reltol moved it irregularly, while D2's guard passed on the schematic. The transient benches run at vntol 1e-12, and the guard runs on the extracted quad too (``test_first_power_level_holds_at_a_tighter_tolerance``).
- On the schematic the response read with the 0.5 pF loads is 0.16 % under the unloaded one at tt, past D31's 0.1 %, because the schematic's load node carries more carrier and the follower rectifies it when OUT is held. On the extracted quad the two agree within 0.01 %. The schematic case stays as a listed miss (xfail) in ``test_loads_change_no_settled_value``.
- The kit's RF model (rfmode=1) does not start a transient at its operating point, and read -2066 V/W with the RF at 1 ns; with the RF at 6 ns it reads 15 % above the plain model (``benches/studies/detector_window``).
- CI fits 60 minutes on two cores (49.6 minutes at commit c462775), but the quad's transient lines of the plan's budget do not: response, power and faults take about 14 minutes against 10, and mismatch 24 to 26 against 15, at 11.8 to 12.9 s of one core a run against about 7.5 s. With the converter's 12 minutes CI would reach about 62 minutes (``doc/ci_time.md``). This is R17-5's miss seen in wall time, and stays open with it.
- The area row (stretch) reads 21232 um2 against 20000 um2: the block of loads, cascodes and followers is 57 um wide and stands out past input 1. Not yet redrawn.

The plan's rows for this change:

.. list-table::
   :header-rows: 1
   :widths: 8 50 34 8

   * - ID
     - Fix asked
     - Covered by
     - Status
   * - D27
     - The 8 ns target on the detected path that the DC benches simulate; the loaded video pole from the follower current that the current row leaves, the 2 MHz row binding and 10 MHz the aim.
     - unloaded time constant about 5 ns at every corner (``benches/studies/detector_window`` and the review's 6.6 ns at worst); ``video_bw`` 10.15 to 20.72 MHz and ``current`` 19.48 uA at most, in the CI run at commit c462775
     - closed
   * - D28
     - A cascode on M1 and M1R beside RL and the follower; the load node at 20 fF or less; RL about 200 kohm; the cascode's bias in the current row.
     - the cascodes are built; the load node carries 2.4 fF of wiring and 17.6 to 20.9 fF in all (R17-6). RL stays at 269 to 281 kohm at tt: the bias sets I RB to VDD - V(X), so a 200 kohm RL at the same drain level would draw 1.4 times the current, and the cascode already lifts responsivity by RL / (RL || rds). MCB is in series with MB, so the cascodes' bias adds no branch.
     - open (R17-6)
   * - D29
     - if_crosstalk driven by a current at one M1 drain at a time.
     - ``benches/detector_quad/isolation.sp`` drives D1 to D4 with every RFIN quiet; ``benches/studies/detector_isolation`` reads the same figure from an AM transient within 0.8 dB at tt. The premise that a real IF puts no 10 MHz voltage on a gate does not hold exactly (R18-2 below).
     - closed, R18-2 open
   * - D30
     - The budget in wall minutes on two pinned cores, kept in ``doc/ci_time.md``.
     - ``doc/ci_time.md`` from the CI run at commit c462775 pinned to two cores
     - closed
   * - D31
     - Probed and driven inner nets labelled at a device terminal, with a test; the load test at 0.1 % with both runs settled to ten time constants.
     - the labels (``modcellkit/layout/detector_quad.py``), ``tests/test_detector_labels.py``, and ``test_loads_change_no_settled_value`` (extracted quad met, schematic a listed miss)
     - closed on the extracted quad

Review of the isolated quad
---------------------------

Issue 18 made the four detectors deaf to each other. In the matched array every gate and every pair of drains has a shield on either side, in the Metal2 buses of both rows and in the Metal3 straps, and the channel holds a shield track between the drain pairs. GR1 to GR4 and VB lie apart from G1 to G4. The shields are VSS, joined to it at one via, so that they add no loops to the VSS network among the device terminals. The four RF gates run on 600 nm straps over the array's whole height, so that they see the same wiring. CVB sits below the G1 and G3 feeds over a Metal4 shield plate, and RG grew from 1.0 to 1.5 um so that CVB, not the gates, holds VB at 5 GHz at ff_hot_high as well. The ``isolation`` bench and its rows ``rf_coupling`` and ``if_crosstalk`` judge the result at every corner, with a planted fault for each. The change had one review. The reviewer was given the requirements and the change at commit fe5895f, built its own copy, and ran its own decks and geometry scripts. They are kept under no path of the project, so its figures are quoted as the review's. The fixes are in commit c13e0ab.

.. list-table::
   :header-rows: 1
   :widths: 5 8 34 27 18 8

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - R18-1
     - serious
     - The shields were tied to the sources' buses at every crossing. In the extracted netlist VSS then held 2045 resistors among 115 nodes, against 443 among 92, and the mismatch bench took 1.65 to 1.81 times as long, which would have put CI at about 68 to 75 minutes on two cores.
     - The shields are a net of their own in the layout code (``SHIELD``), joined to VSS at one via, which brought VSS back to 450 resistors. The mismatch bench still took 6144 steps against 4012 at ss_hot_low, because at 10 ps its step is held by the truncation error of the gates' RF currents into their shields, so it runs at trtol 30, where it takes 3847 steps.
     - ``benches/studies/detector_window``, ``run.sh ss_hot_low`` at commit fe5895f: each detector's deviation at trtol 30 against 2.5 ps at trtol 7 on 40 samples; the clean-clone CI run in ``doc/ci_time.md``
     - closed
   * - R18-2
     - moderate
     - The AM envelope moves M1's mean gate charge as well as its drain current, so a real IF also drives a 10 MHz current at the gate (omega C' / gm', 1.6 % of the drain's at tt), which reaches every detector through RG and VB. The bench drives the drain alone. The AM transient reads the far pairs 2.3 to 3.8 dB louder than the bench (about -52 to -55 dB), while the worst pair of each driven input agrees within 0.8 dB. With that gate current added, the reviewer's deck agreed with the transient within 0.5 dB on every pair.
     - Proposed, not built: a second source at Gk, leading the drain current by 90 degrees, at omega C' / gm' of a lone M1 at the corner's bias.
     - ``benches/studies/detector_isolation`` at commit fe5895f, inputs 1 and 4 at tt: both figures within 0.8 dB, the far pairs beyond 2 dB
     - open
   * - R18-3
     - moderate
     - ``rf_coupling`` reads gate voltages against ground, while each device rectifies its gate against its source, and the array's VSS carries -41 to -42 dB of the driven gate at tt (-39 to -40 dB at ff_hot_high). Gate minus source of a neighbour's M1 reads -42.9 to -43.6 dB where the bench reads -53.5 to -54.2 dB, and MB's reads -37.1 dB where VB reads -41.5 dB.
     - Proposed, not built: read gate minus source at a labelled source terminal of each matched device, or lower the array VSS's impedance to the star.
     - the isolation bench with source probes, not built
     - open
   * - R18-4
     - minor
     - CVB's VB plate lay over all four RF gate straps and the G1 and G3 feeds, 0.96 to 1.86 fF from each RF gate to VB.
     - CVB sits below the G1 and G3 feeds, over a Metal4 plate on the shields' net that is open only along VB's own strap. Each RF gate now sees 0.45 to 0.80 fF of VB.
     - the ``pair gk to vb`` lines of the isolation bench, -39.9 to -40.1 dB at ff_hot_high against -37.9 dB before
     - closed
   * - R18-5
     - minor
     - CVB was reached through single cuts, about 40 ohm in series with its 44 ohm at 5 GHz, and the sizing takes CVB as ideal.
     - VB now rises to CVB on a column of three cuts at each via level. The single via between the RG hub and VB's strap, and an ideal CVB in ``bias_node``, remain.
     - the ``pair gk to vb`` lines of the isolation bench
     - open
   * - R18-6
     - minor
     - The fault without CVB fails its row by a thin margin, and the sizing's ``replica_coupling_db`` (-52 to -67 dB) is far from the extracted replica pairs (about -35.5 dB, own replica through the D to DR wiring that the requirement allows).
     - The fault runs in every sign-off, so a change of RG or of VB's wiring that hides it is seen at once. The sizing figure counts the path through VB only, as its docstring says.
     - ``vb_undecoupled_coupling``: -27.62 dB at ss_cold_low, five of the six corners past -30 dB, at commit c13e0ab
     - closed
   * - R18-7
     - minor
     - Side effects went unrecorded. The longer RG raises ``noise_1mhz`` at tt from 298.6 to 313.8 nV/sqrt(Hz). The wider gate straps between shields carry 62 fF of wiring against 46 fF, which takes about 3.7 % off responsivity and moves S11 from -20.0 to -19.0 dB at tt.
     - Recorded here. Every row keeps its margin: ``resp_m40`` 3852 V/W at worst and S11 -17.17 dB at worst, at commit c13e0ab.
     - ``signoff run signoff/detector_quad.toml`` at commit c13e0ab
     - closed
   * - R18-8
     - minor
     - The comment of the rows said that -30 dB leaves 0.1 % of a neighbour's detected power, which holds for a replica gate or VB. On another RF gate, whose input carries the same carrier, the cross term reaches 6 %.
     - The comment in ``signoff/detector_quad.toml`` says both, and that both are linear and steady.
     - the comment
     - closed

The review found sound: the bench reads every pair the requirement lists, with 50 ohm at every input and 0.5 pF on every output, and a pair it cannot read leaves a failing figure; the RF pairs within 0.04 dB of an AM transient; both rows met at tt, ss_cold_low and ff_hot_high; every coupling between detectors at 0.43 fF or less; both faults failing their rows for the right reason, each patch touching only its own files; each detector's deviation with no mismatch within 0.032 dB at tt and ss_cold_low; the sizing's VB figures against a hand calculation; and current, video bandwidth and output levels unchanged. It did not run the isolation bench at ff_cold_high and ff_hot_low, the faults at corners other than tt, the AM transient for inputs 2 and 3, or the power bench's cost, and found nothing wrong with signoff.

Found in this change's own runs and not by the review:

- With shields in place the detectors still differed by up to 0.074 dB with no mismatch. The four gate routes had different series resistance (CC to the gate buses 36 ohm for G4 against 53 ohm for G2), and at 5 GHz each ohm in series with CC and the gate takes about 0.02 dB off a detector. The RF gates now run on 600 nm straps over the array's whole height, each between two shields.
- The first shielded layout left GR1 beside GR2 and GR3 beside GR4 (11.7 fF), which the requirement does not allow for a detector's gate. They have shields between them now.
- With RG at 1.0 um the sizing put VB at -34.6 dB of the driven gate at ff_hot_high, where rhigh is lowest, against its aim of -36 dB. RG is 1.5 um, and the sizing reads -37.7 dB.
- The area (stretch) grew from 21232 to 23905 um2 with the shields.
- On the isolated quad the power bench at 5 ps reads flat_db 0.0146 dB under its value at 2.5 ps at ss_hot_low (0.0069 against 0.0215 dB), past the window study's own 0.01 dB, where the quad before read 0.0060 dB. The row allows 1 dB and reads 0.061 dB at worst. The bench stays at 5 ps, and this stays a listed miss (``benches/studies/detector_window``, "Time step").

Each detector's deviation from the quad mean with no mismatch (``signoff sim signoff/detector_quad.toml mismatch --samples 0``), before the change at commit 68769f4 and after it at commit c13e0ab, beside the mean of the 40 samples of ``signoff run`` at c13e0ab (dB, detectors 1 to 4):

.. list-table::
   :header-rows: 1

   * - Corner
     - Before, no mismatch
     - After, no mismatch
     - After, mean of 40 samples
   * - tt
     - +0.085, -0.119, -0.117, +0.148
     - +0.017, -0.020, -0.028, +0.030
     - +0.000, +0.011, -0.033, +0.019
   * - ss_hot_low
     - +0.084, -0.120, -0.112, +0.145
     - +0.019, -0.020, -0.027, +0.028
     - +0.003, +0.006, -0.033, +0.021
   * - ff_cold_high
     - +0.075, -0.115, -0.114, +0.151
     - +0.017, -0.023, -0.030, +0.035
     - -0.000, +0.009, -0.035, +0.023
   * - ss_cold_low
     - +0.093, -0.130, -0.123, +0.156
     - +0.011, -0.019, -0.027, +0.034
     - -0.011, +0.022, -0.033, +0.015
   * - ff_hot_low
     - +0.071, -0.108, -0.110, +0.144
     - +0.027, -0.022, -0.031, +0.026
     - +0.030, -0.014, -0.039, +0.022
   * - ff_hot_high
     - +0.053, -0.105, -0.109, +0.158
     - +0.027, -0.029, -0.035, +0.037
     - +0.017, -0.012, -0.042, +0.035
