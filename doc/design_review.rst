Design review
=============

The design review of the stage plan found fourteen faults in the plan of the stage. Five concern ordinary operation, five concern limits and mode changes, and four concern the budgets. Two of them are critical: the ff drain-to-well current of the PMOS cascodes and the CI time. A second review of the stage's build plan found five more (S1 to S5), two of them critical: the CI time of the stage benches and the next stage's load memory. The plan was changed for each one, as stated in the architecture of the stage. The figures in the Failing case column are the reviews' own, from reading, hand calculation and short ngspice runs on single devices and on the bare sampling network. None of them comes from a run of this project.

The six primitives are built and signed off alone, the sizing script exists, and the OTA exists as a schematic that meets its own rows. Nothing else of the stage is built. The test that covers most findings is therefore not built yet, and the table names the pending rows that hold it. We update a row when its test lands. Case 7.1 comes from an issue filed against the plan.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 27 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - O1
     - At ff the drain-to-well current of pfet_g5v0d10v5 (0.4 % to 5 % of the drain current at 1.2 V to 2.0 V source-drain) bypassed cascodes whose wells were on VDD. At ff_hot (Vin = +1.0 V, D = +1) the upper branch fell to 0.07 to 0.19 Mohm, a gain limit near 47 dB and 9 to 11 mV of residue error, and a 1:1 PMOS cascode mirror read +6.2 % (ff_hot) and +8.6 % (ff_cold) against 1 %.
     - critical
     - Each PMOS cascode sits in its own n-well tied to its source (3.4 to 5.8 Mohm at both ff corners). ``current_mirror`` gets a body option, and the PMOS mirror range is 0.8 V to 2.2 V below VDD. ``guard_ring`` already draws an n-tap ring on a named net.
     - The ``mirror_ratio`` row at ff_cold and ff_hot on the three PMOS mirrors, whose cascodes have own wells: -0.08 % to -0.10 % at ff_cold and -0.30 % to -0.37 % at ff_hot (whole primitives run of 2026-12-20). A copy with the wells on VDD read +0.54 % at ff_hot, which does not reproduce the review's +6.2 % (primitive notes, current_mirror). The OTA's cascodes have own wells, and its gain at the swing ends reads 78.28 dB at ff_cold and 74.23 dB at ff_hot on the schematic (row ``ota_gain``, whole ``signoff run signoff/mdac.toml``, 2026-12-20). ``loopgain.dc_gain_db`` and ``residue.error_mv`` at ff wait on ``mdac:spec:phase_margin`` and ``mdac:spec:residue_error``.
   * - O2
     - In P2 the loop passes only OUTP and OUTN among the reachable nets of the flat extracted stage, and a deck can't split an inner net for a probe. Static P2 has no DC path at the summing and CMFB nodes, so AC and noise would run at an arbitrary operating point.
     - major
     - The feedback side of the flip switches comes out as ports FBP and FBN, joined to OUTP and OUTN except in the loop-gain bench. AC and noise benches tie the summing nodes to VCM through 1 Tohm and close an ideal common-mode loop on the CMFB node. The result is compared once with the step response.
     - In part. The OTA's own loop-gain testbench (ota_loop) breaks the loop at the output side of each Cf with a Tian probe and holds the DC point through 1e14 H and a bounded search: 72.87 deg (ss_cold) to 75.54 deg on the schematic (whole ``signoff run signoff/mdac.toml``, 2026-12-20). The stage's ``loopgain.phase_margin_deg`` waits on ``mdac:spec:phase_margin`` and ``plan:stage:layout``.
   * - O3
     - The residue terms summed to exactly 2.0 mV. At tt with Vin = +0.2625 V, D = +1 and Cs/Cf 0.1 % high, the ratio term alone gives 0.74 mV against its 0.3 mV.
     - major
     - The budget keeps a 0.3 mV reserve and takes the sum at the worst input point. The stage's own ratio is held to 0.04 % (with B3).
     - The sizing script keeps the reserve and sums the terms at every input point of the ramp. With the random Cs/Cf term of S4 the worst point is Vin = ±0.20 V with D = ±1, at 1.684 mV, and 1.984 mV with the reserve (``tclsh sizing/size_stage.tcl``, 2026-12-20, with the OTA's measured output capacitance). With the clock generator's measured delay from CLK to P2 it is 1.693 mV, and 1.993 mV with the reserve (``tclsh sizing/size_stage.tcl``, 2026-12-21). The stage ratio check reads the stage's extracted netlist and waits on ``plan:checks:stage_capacitor_ratio`` and ``plan:stage:layout``. The array itself is built (see B3).
   * - O4
     - Removing one contact of a multi-strip tail leaves the net whole. Widening one finger of ten by 0.5 um moves the merged width by 0.5 %, inside the 1 % that LVS allows.
     - minor
     - ``tail_contact_open`` removes every contact and via between the pair's common source and the tail sink. ``device_width_changed`` widens a whole device by at least 5 %.
     - Not built yet. The two faults wait on ``plan:faults:tail_contact_open`` and ``plan:faults:device_width_changed``.
   * - O5
     - signoff renumbers the extracted devices, so the on-switches stay in the .noise analysis. The kit reads 16 % to 77 % of their true power, and -0.2 of it at ff_cold for a CMOS switch at 1.15 V.
     - minor
     - The figure is built from ngspice's per-device contributions. Saturated devices are kept, each on-switch is replaced by 4kT Ron from its extracted on-resistance, and the total is compared once with a hand calculation (with B4).
     - The OTA's own testbench ``ota_noise`` keeps the saturated devices of ``ota`` from ngspice's per-device contributions and leaves out its CMFB switches, dummies and the long devices of its cascode bias, which are not saturated. ``noise.input_uv`` with the on-switches' 4kT Ron terms waits on ``mdac:spec:input_noise``.
   * - R1
     - A stepped ramp that holds each level for 100 ns kept switch tracking error out of ``sndr_db``. A 10/20 um CMOS switch into 2 pF at ss, -40 C with a 4.69 MHz full-scale input gave HD5 of -59 dBc at 3.3 V (SNDR about 57 dB) and HD3 of -39 dBc at 3.0 V.
     - major
     - The SNDR comes from a conversion bench that runs the extracted stage on a coherent sine (61 cycles in 128 samples) as the first stage of the pipeline model. The input switch is sized for HD3 below -70 dBc at ss_cold.
     - The input switch (switch_cmos_w40, 40/100 um) reads HD3 of -82.0 dBc at ss_cold and -71.9 dBc at worst (ss_hot) into 2 pF at 4.77 MHz, extracted with "rc" (``signoff sim signoff/primitives.toml switch_distortion``, 2026-12-20). ``conversion.sndr_db`` at five corners waits on ``mdac:spec:sndr`` and ``plan:proof:behavioural_pipeline``, and the 3.0 V crossing on ``plan:crossings:stage``.
   * - R2
     - With the OTA open loop in P1, a full-scale sample after 1.5 times full scale started P2 from a clipped +2.0 V and ended 3.1 mV off at 50 ns (5.7 mV from the swing limit). An integrated 3-sigma offset can swing the outputs by 0.5 V during P1.
     - major
     - OUTP and OUTN are shorted during P1 and released on P1E.
     - Not built yet. The locked row ``overload_recovery`` (``residue.recovery_error_mv`` at most 2 mV) waits on ``mdac:spec:overload_recovery`` and ``plan:stage:clock_phases``.
   * - R3
     - Settling was sized at 27 C. With a constant IBIAS, gm/Id of the input device falls from 15 at -40 C to 9.6 at 125 C, so at ss, 125 C with high MIM capacitance tau grows to 6.4 to 6.9 ns and the error to 2.2 to 2.7 mV.
     - major
     - gm is sized at 125 C with high capacitance and the real Cp (about 1.6 mS, 170 uA per input device). The crossings add ss and ff at 125 C, 3.0 V, high capacitance.
     - The sizing script sizes gm at 125 C with the high MIM corner and the pair's own Cp, now 2.00 mS and 200.1 uA per input device after S2 and the OTA's measured output capacitance (``tclsh sizing/size_stage.tcl``, 2026-12-20). With the clock generator's measured delay from CLK to P2 (6.79 ns) it asks 2.29 mS and 229.3 uA (``tclsh sizing/size_stage.tcl``, 2026-12-21), and with the comparator's measured decision time 228.6 uA (the same command, later on 2026-12-21), and the OTA has not been resized for that. The OTA as designed carries 194 uA per input device, and its own step row, read 40.21 ns after the step since the clock was measured, gives 0.537 mV at ss_hot and 0.475 mV at ff_hot against 1.0 mV (``signoff sim signoff/mdac.toml ota_step --schematic``, 2026-12-21). ``residue.error_mv`` at ss_hot and ff_hot waits on ``mdac:spec:residue_error``. The crossing runs wait on ``plan:crossings:stage``.
   * - R4
     - The CMFB node touches only capacitors and gates, so ngspice finds no operating point and the node starts at 0 V with the sinks off. With Cr/Cc of 1/4 the common mode needs 23 to 25 cycles, so the first 8 to 25 ramp levels and most of a 20-cycle supply average would measure start-up.
     - major
     - Benches set ``.options rshunt`` and run warm-up cycles. A startup bench ramps VDD with the clock running.
     - In part. Every OTA testbench holds its DC point through 1e14 H and a bounded search on the CMFB node, and voids its run when the search fails. The locked row ``startup`` (at most 30 cycles to within 10 mV) waits on ``mdac:spec:startup``.
   * - R5
     - signoff takes 3 sigma about the sample mean and the nominal rows allow 50 mV of mean, so together they accept up to 100 mV. A comparator with +40 mV nominal error and 45 mV at 3 sigma would pass every row.
     - minor
     - An own check holds the worst nominal error plus 3 sigma to 50 mV, from the run's values.
     - The check is written (checks/comparator_offset.py). It reads the mdac run's spec/values.csv, takes sigma from the pair of values that signoff prints for a 3sigma row (the mean less and plus 3 sigma), and holds the largest nominal error of the five corners plus 3 sigma to the 50 mV of the locked offset rows, for each comparator. Its tests cover a case 0.01 mV past the limit for each comparator and 0.01 mV inside it for the upper one, the worst corner first and last, a hand case of 40 samples with a known mean and sigma, and missing or garbled values and limits. On the schematic the sums are 22.67 mV for the upper and 21.89 mV for the lower comparator (``signoff run signoff/mdac.toml --only spec -j 3`` and the check on its folder, 2026-12-21; Comparator, Threshold and offset). CI runs the check after the mdac run. The drawn comparator waits on ``plan:stage:comparators``.
   * - B1
     - The plan gave 45 minutes on 8 cores, but one-thread runs scale with the core count, so about 320 core-minutes take about 160 minutes on 2 cores against a limit of 60. Eight fault rebuilds with a full ``make`` used most of the stage's time.
     - critical
     - CI is budgeted at about 100 core-minutes. Faults rebuild only the touched cell, the stage keeps "c" parasitics unless "rc" moves a figure, searches are bounded and CI runs the short forms.
     - The measured CI time of every landing, kept in the CI budget note (doc/ci_budget.rst) from the first landing on.
   * - B2
     - At ff, 125 C with every length at 1 um the OTA gives 69.6 dB at the quiescent point and 65 dB at the swing end (0.92 mV of residue error from gain alone) against 76 dB. The 0.5 um pair needed for Cp of 0.2 pF has gm/gds of only 36.
     - major
     - The pair is 1 um long (about 200 um wide, Cp about 0.3 pF, f about 0.43), and sinks, sources and cascodes are 2 um. The gain is stated at the swing ends (72 dB in the plan) with the residue budget rebalanced. The second pole near 120 MHz means the margin must be shown at every corner with drawn parasitics.
     - In part. The OTA's own rows on its schematic, with an estimate of the cascode wells and wiring in the testbenches: gain at the swing ends 74.03 dB (ss_hot) to 78.28 dB against 72 dB, phase margin 72.87 deg (ss_cold) to 75.54 deg, folding node 1.71 pF to 1.75 pF with its pole at 194 MHz to 259 MHz (whole ``signoff run signoff/mdac.toml``, 2026-12-20). The PMOS cascodes are 1.5 um long, a design study having found the kit's drain-to-well current near 2 um (OTA notes). The margin with drawn parasitics waits on ``mdac:spec:ota_phase_margin`` and ``plan:stage:layout``, the stage's rows on ``mdac:spec:phase_margin``.
   * - B3
     - The locked ``capacitor_ratio`` row allows 0.1 %, which costs 0.74 mV of residue error on the ramp against a share of 0.3 mV. That share is 0.04 %, about 0.4 fF on 1 pF or two to four asymmetric metal crossings.
     - minor
     - An own check holds the stage's extracted Cs/Cf to 0.04 %. The top-plate routes are kept symmetric to both banks.
     - The ``capacitor_ratio`` row holds on the stage's own array (cap_stage) at -0.007 % to -0.001 % (whole primitives run of 2026-12-20). The sizing script has since halved the systematic allowance to 0.02 % to make room for the random term of S4, and cap_stage is inside that too. The own check on the stage's extracted netlist waits on ``plan:checks:stage_capacitor_ratio`` and ``plan:stage:layout``, and the residue agreement on ``plan:proof:residue_agreement``.
   * - B4
     - .noise on an nfet_g5v0d10v5 switch into 1 pF gave 40.6 uV at tt and 16.8 uV at ss_cold against 64 uV and 57 uV for kT/C, so the P2 on-switches nearly vanish from the figure.
     - minor
     - The noise bench adds their noise by hand from the extracted on-resistance. The OTA term is compared once with .noise on the ``ota`` cell alone.
     - The OTA term was compared once on the schematic, with the ``ota_noise`` testbench against the sizing script's hand term, and the hand term was mended (Stage sizing, Noise, supply and offset). ``noise.input_uv`` with the switches' hand terms waits on ``mdac:spec:input_noise``.
   * - S1
     - A one-thread probe of 270 thick-oxide transistors took 4.2 s per clock cycle at default tolerances and 8.6 s at reltol = 1e-4. The stage benches as written simulate about 265 cycles per corner, so the five corners alone need 90 to 190 core-minutes against the 40 budgeted, and every spec fault that reruns the residue costs 5 to 10 more per corner.
     - critical
     - The stage issue measures the schematic stage's cost per cycle first and rebuilds the budget from it. CI runs short forms: the CMFB node pre-settled, a residue form with the levels that carry the budget and the over-range pair, the shortest coherent record that judges the SNDR, and the spec faults on the short residue deck. The comparator rows stay on the ``comparator`` cell and the logic cells get their own line. A measured total past 60 minutes on 2 cores cuts bench work, never a limit.
     - The CI budget note (doc/ci_budget.rst), measured at every landing. The OTA's five row testbenches take about 5 core-minutes at five corners. The stage's own cost per cycle waits on ``mdac:spec:residue_error`` and ``plan:stage:layout``.
   * - S2
     - At the start of P2 the next stage's input switches close onto OUTP and OUTN while its Cs and Cf still hold our previous residue, and charge sharing (1.97 pF against 0.94 pF) starts our output at about 0.68 times it. In the over-range row at ss_hot (previous +2.0 V, next -1.0 V) the output must move 2.36 V, slewing takes 19.7 ns and the error at 45.5 ns is 1.70 mV, 2.27 mV with the gain term. A fixed capacitor load has no memory, so no planned run could see it.
     - critical
     - Every stage bench loads the outputs with a copy of the stage's own input network clocked in the opposite phase. The sizing's slewing model starts from 0.68 times a previous residue of opposite sign, and from the clip level for the over-range case. ``ota_step_error`` runs from -0.75 V to +1.1 V.
     - The sizing script derives the start fraction from its own capacitances, (Cs + Cf) / Ceff = 0.644 at the high MIM corner, and sizes the OTA for the largest step, 2.287 V after an over-range input. With the OTA's measured output capacitance the input device current is 200.1 uA against 149.9 uA for a start from zero (+33.5 %), and the OTA 0.900 mA. The recovery sample sums to 1.301 mV, 1.601 mV with the reserve (``tclsh sizing/size_stage.tcl``, 2026-12-20). With the clock generator's measured delay from CLK to P2 these are 229.3 uA against 171.8 uA (+33.5 %), 1.032 mA, and 1.314 mV, 1.614 mV with the reserve (2026-12-21), and with the comparator's measured decision time 228.6 uA against 171.3 uA, 1.029 mA, 1.314 mV and 1.614 mV (2026-12-21). The drawn OTA carries 194 uA per input device, the nearest whole mirror ratio (OTA notes). The OTA's ``ota_step_error`` runs from -0.75 V to +1.1 V at the high capacitors and reads at most 0.537 mV (ss_hot) 40.21 ns after the step against 1.0 mV on the schematic (``signoff sim signoff/mdac.toml ota_step --schematic``, 2026-12-21). ``residue.error_mv`` and ``residue.recovery_error_mv`` with the real load wait on ``mdac:spec:residue_error`` and ``mdac:spec:overload_recovery``.
   * - S3
     - The comparator starts deciding when P1 falls and needs about 3 ns, and until then its SR latch shows the old decision, so logic that latches at the end of P1 applies the previous D for the whole of P2. After an over-range +1 a new -1.0 V input targets -3.0 V and clips, about 1 V of error, and at 4.77 MHz the SNDR collapses. The stepped ramp hides it, because its levels are 52.5 mV apart.
     - major
     - The comparator gets a ready output (both latch outputs have left reset). The decision logic connects Cs across from the start of P2, applies the code when ready is asserted, holds it to the end of P2 and clears it in P1.
     - The decision logic is built on its schematic to this interface. Its testbench drives ideal comparator stand-ins through every decision after every previous one, a previous +1 followed by -1 and the reverse among them, with ready at 0.5, 3 and 10 ns after P1 falls, and reads 0 code errors and 0 overlapping sub-DAC controls at all five corners (rows ``decision_code_errors`` and ``decision_overlaps``, ``signoff run signoff/mdac.toml --only spec``, 2026-12-21; Clock phases and decision logic). The comparator's ready rises only once its latched pair shows the new decision, and its testbench, driven by the clock generator at 1 mV from each threshold, counts no ready ahead of its pair and no wrong decision at any corner (row ``comparator_ready_order``, ``signoff run signoff/mdac.toml --only spec -j 3``, 2026-12-21; Comparator). The two cells have not been run together yet. The drawn cells wait on ``plan:stage:comparators`` and ``plan:stage:decision_logic``.
   * - S4
     - The kit gives cap_mim_m3_1 a random mismatch of 4.7e-3 / sqrt(W L), 0.060 % per 7.7 um unit and 0.030 % on an 8-unit Cs/Cf. At 3 sigma and \|Vin - D Vref\| = 0.80 V this adds 0.72 to 0.79 mV, and the worst point of the budget rose from 1.16 mV to 2.18 to 2.25 mV with the reserve.
     - major
     - The sizing script adds the 3-sigma random ratio from the kit's coefficient and the drawn unit at every input point, and re-closes by tightening its own allowances or adding units, never by moving 2 mV. The stage's own Cs/Cf check holds the systematic ratio plus the random term to the share. ``make characterise`` runs the residue near the thresholds on mismatch samples at tt.
     - The sizing script reads the coefficient (4.7e-3 um) from the kit's model files and adds 3 sigma = 0.0909 % (sigma 0.0303 % at the low MIM corner), 0.727 mV at the worst point. A 200-sample fixed-seed ngspice run of two 8-unit banks gives sigma 0.0295 % against the script's 0.0299 % nominal (``ngspice -b sizing/mim_mismatch.sp``, 2026-12-20). The budget re-closes at 1.984 mV with the reserve by halving the systematic allowance to 0.02 % (``tclsh sizing/size_stage.tcl``, with the OTA's measured output capacitance), and at 1.993 mV with the clock generator's measured delay (2026-12-21). The stage check waits on ``plan:checks:stage_capacitor_ratio`` and the mismatch residue run on ``plan:crossings:stage``.
   * - S5
     - The common-mode loop lies wholly inside ``ota``, so no net of it can be split for a probe on the extracted cell, and an ideal loop forced onto the CMFB node returns the bench's loop. The row named no phase, yet P1 (outputs shorted, about 0.3 pF per side) has 8 to 10 times less load than P2, which pushes the crossover toward the pole at the sinks' cascode node near 400 MHz.
     - major
     - The CMFB control node leaves ``ota`` as two ports, CMFB_OUT and CMFB_IN, joined in mdac_stage and in every bench but the common-mode loop-gain bench, whose DC point is held by a servo acting below about 1 Hz. The margin is measured in P2 at the low load and in P1 with the outputs shorted and the P1 load, and compared once with the overshoot of a common-mode step with the SC CMFB.
     - CMFB_OUT and CMFB_IN are ports of ``ota``. The common-mode margin is 90.75 deg to 91.72 deg in P2 at the low load and 92.82 deg to 94.77 deg in P1 with the outputs shorted and 0.3 pF per side, on the schematic (rows ``ota_cm_phase_margin_amplify`` and ``ota_cm_phase_margin_sampling``, whole ``signoff run signoff/mdac.toml``, 2026-12-20). The comparison with a common-mode step is in the OTA notes.
   * - 7.1
     - The 3.6 V end of the supply range is never simulated. Every crossing with a stated supply is at 3.0 V and every locked corner at 3.3 V, yet the ff drain-to-well current (0.4 % to 5 % over 0.8 V of source-drain voltage) grows about 2.6 times for 0.3 V. With own wells the upper branch is as low as 3.4 Mohm at ff, and 72 dB at 1.6 mS needs 2.5 Mohm for both branches in parallel.
     - not stated
     - The crossings now list ff at 3.6 V, at -40 C and 125 C, with the loop-gain bench (gain at the swing ends), the residue bench and the conversion bench.
     - The OTA's gain testbench on its schematic at ff, 3.6 V reads 78.77 dB (-40 C) and 75.80 dB (125 C) at the swing ends against the 72 dB of ``ota_gain`` (``signoff sim signoff/mdac.toml ota_gain --schematic --corner ff_cold --at vdd=3.6``, and ``ff_hot``, 2026-12-20), above its 78.28 dB and 74.23 dB at 3.3 V in the whole run of ``signoff run signoff/mdac.toml`` of the same day. The drain-to-well current of the 1.5 um cascode at the 1.1 V output is 0.30 % and 0.10 % of its current there (``ota_operating_point`` at the same points, Crossings, OTA gain at ff, 3.6 V). The stage's loop-gain, residue and conversion runs are not built yet and are held by ``plan:crossings:stage``, and the gain must be read again on the drawn OTA. Before the OTA existed, the mirror testbench on the three PMOS mirror primitives with the output walked to 2.5 V below VDD read at worst +0.42 % (mirror_p_three, ff_hot, ``signoff sim`` on a copy of the testbench with the wider walk, 2026-12-20, not committed).
   * - L1
     - Short cascodes left the BIAS label off its bus, and a via4 erased the top contact of 2 um units.
     - major
     - BIAS labelled on its bus, via4 beside the contact.
     - lvs of mirror_n_long, cap_pair_minimum and the stage parts.

Budgets that held
-----------------

The review recomputed the remaining budgets by hand, and they held: settling with slewing modelled (0.1 to 0.3 mV at 48.5 ns), noise (about 110 uV against 200 uV), reference kickback (3.75 mV, recovering with 5 ns), comparator offset (3 sigma of about 18 to 30 mV with the network's real attenuation of 0.69), SNDR with 2 mV of gain error in all eight stages (60.0 dB) and area (about 0.04 mm2). The supply current of about 1.0 mA was taken before the resizing for R3, and the plan's budget now gives about 1.2 mA against the 1.5 mA row. We have not rerun any of these figures. The comparators' offset has since been measured on their schematic, 22.6 mV and 21.8 mV at 3 sigma over 40 samples and within 0.06 mV of the thresholds without mismatch (Comparator).
