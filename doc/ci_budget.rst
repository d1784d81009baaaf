CI budget
=========

CI must end within 60 minutes on a machine with 2 cores. Every bench, corner, sample and fault is a one-thread run, so we keep the budget in core-minutes (processor time of the step and all its children) and project the wall time on 2 cores as core-minutes divided by 2. The budget of the whole project is about 100 core-minutes.

Measured
--------

The figures come from ``.ci/run`` on a clean clone with an empty HOME, on this machine with 8 cores. ``.ci/run`` prints the same table at its end (wall and processor seconds of each step, from ``/usr/bin/time``). The install step (apt and pip) is not timed by ``.ci/run``. For the second landing we also timed the whole of ``.ci/run`` with ``/usr/bin/time``, which includes it.

.. list-table:: Landing of issue 2 (guard ring and differential pair), 2026-12-20
   :header-rows: 1

   * - Step
     - Budget (core-minutes)
     - Wall, 8 cores (s)
     - Processor (s)
     - Core-minutes
     - Projected wall, 2 cores (min)
   * - Build all layouts and netlists
     - 5
     - 1.7
     - 1.7
     - 0.03
     - 0.03
   * - Unit tests and own checks (109 tcltest cases)
     - 5
     - 3.1
     - 3.1
     - 0.05
     - 0.05
   * - signoff primitives (12 cells, pair_offset at 5 corners)
     - 20
     - 12.1
     - 42.6
     - 0.71
     - 0.36
   * - Total
     - 100
     - 16.9
     - 47.4
     - 0.79
     - 0.44

The projection assumes that signoff keeps both cores busy. A step that runs on one core takes its processor time as wall time, which for every step above is still far inside the limit.

.. list-table:: Landing of issues 3, 4 and 5 (all six primitives, ring check, sizing), 2026-12-20
   :header-rows: 1

   * - Step
     - Budget (core-minutes)
     - Wall, 8 cores (s)
     - Processor (s)
     - Core-minutes
     - Projected wall, 2 cores (min)
   * - Build all layouts and netlists (27 cells)
     - 5
     - 4.6
     - 4.6
     - 0.08
     - 0.08
   * - Unit tests and own checks (ring checks, 481 tcltest and 25 pytest cases, sizing)
     - 5
     - 33.7
     - 40.4
     - 0.67
     - 0.56
   * - signoff primitives (27 cells, 5 rows at 5 corners, 1 fault)
     - 20
     - 29.8
     - 169.4
     - 2.82
     - 1.41
   * - Whole ``.ci/run``, install included
     - 100
     - 75.2
     - 221.3
     - 3.69
     - 2.0

.. list-table:: Landing of issue 9 (testbench self-checks, pedestal attempts, sizing terms, two mirror options), 2026-12-20
   :header-rows: 1

   * - Step
     - Budget (core-minutes)
     - Wall, 8 cores (s)
     - Processor (s)
     - Core-minutes
     - Projected wall, 2 cores (min)
   * - Build all layouts and netlists (29 cells)
     - 5
     - 3.0
     - 3.0
     - 0.05
     - 0.05
   * - Unit tests and own checks (ring checks, 607 tcltest and 76 pytest cases, sizing)
     - 5
     - 54.6
     - 60.0
     - 1.00
     - 0.91
   * - signoff primitives (29 cells, 5 locked and 5 own rows at 5 corners, 1 fault)
     - 20
     - 37.9
     - 161.6
     - 2.69
     - 1.35
   * - Whole ``.ci/run``, install included
     - 100
     - 99.8
     - 228.8
     - 3.81
     - 2.1

The tests grew by the pedestal attempts' whole runs, the mirror extractions and the sizing's kit files, and now take a core-minute. The whole run was timed with ``/usr/bin/time`` on a clean clone with an empty HOME, while a design study ran ngspice on up to three other cores of the same machine.

.. list-table:: Landing of issue 10 (OTA schematic with its benches and rows, mdac configuration in CI), 2026-12-21
   :header-rows: 1

   * - Step
     - Budget (core-minutes)
     - Wall, 8 cores (s)
     - Processor (s)
     - Core-minutes
     - Projected wall, 2 cores (min)
   * - Build all layouts and netlists (29 cells, 10 OTA parts, the OTA schematic)
     - 5
     - 7.2
     - 7.2
     - 0.12
     - 0.12
   * - Unit tests and own checks (ring checks, tcltest and pytest, 804 cases, sizing)
     - 5
     - 262.5
     - 271.1
     - 4.52
     - 4.5
   * - signoff primitives (29 cells, 5 locked and 5 own rows at 5 corners, 1 fault)
     - 15
     - 43.2
     - 222.5
     - 3.71
     - 1.9
   * - signoff mdac: the OTA's six rows on its schematic at 5 corners
     - 40
     - 83.4
     - 589.3
     - 9.82
     - 4.9
   * - Whole ``.ci/run``, install included
     - 100
     - 403.1
     - 1096.8
     - 18.28
     - 11.5

The unit tests now take four and a half core-minutes, nearly their whole budget of five. Most of it is the OTA testbenches run on their stand-ins and the operating-point testbench run on the OTA itself, each of which loads the kit. The mdac configuration runs the OTA's five row testbenches at five corners on one thread each, about 10 core-minutes. The whole run was timed with ``/usr/bin/time`` on a clean clone with an empty HOME, with no other work on the machine.

The test step runs mostly in one Magic process, so on 2 cores its wall time stays near its processor time. signoff's two command-only benches (switch_resistance and switch_distortion) are not run by ``signoff run``, because no row uses them. switch_distortion costs about 8.6 core-minutes at five corners when it is run by hand with ``signoff sim``.

.. list-table:: Landing of issue 11 (logic family, clock phases and decision logic), 2026-12-21
   :header-rows: 1

   * - Step
     - Budget (core-minutes)
     - Wall, 8 cores (s)
     - Processor (s)
     - Core-minutes
     - Projected wall, 2 cores (min)
   * - Build all layouts and netlists (41 cells, 10 OTA parts, three stage schematics)
     - 5
     - 8.5
     - 8.5
     - 0.14
     - 0.14
   * - Unit tests and own checks (ring checks, tcltest and pytest, 967 cases, sizing)
     - 8
     - 302.0
     - 304.4
     - 5.07
     - 5.1
   * - signoff primitives (41 cells, 5 locked and 7 own rows at 5 corners, 1 fault)
     - 15
     - 47.3
     - 254.3
     - 4.24
     - 2.1
   * - of which the twelve logic cells (drc, lvs, pex and the logic testbench at 5 corners)
     -
     - 10.4
     - 43.5
     - 0.73
     - 0.4
   * - signoff mdac: the OTA's six rows, the clock generator's three and the decision logic's two, on their schematics at 5 corners
     - 37
     - 195.1
     - 1143.2
     - 19.05
     - 9.5
   * - Whole ``.ci/run``, install included
     - 100
     - 559.6
     - 1717.0
     - 28.62
     - 14.3

The line for the logic cells comes from a separate ``signoff run --only drc,lvs,pex,spec`` on a configuration that held only the twelve cells, the logic testbench and its two rows (2026-12-21, not committed). The clock and decision testbenches add about 9 core-minutes to the mdac configuration, about 55 s per corner each. The unit tests grew by the testbenches of the logic family, the clock generator and the decision logic on their stand-ins and passed the five core-minutes that we had given them, so we moved three core-minutes to them from the mdac step, which uses half of its share. The whole run was timed with ``/usr/bin/time`` on a clean clone with an empty HOME, while a design study ran ngspice on three other cores of the same machine, so the wall times are longer than on an idle machine.

.. list-table:: Landing of issue 12 (comparator on its schematic), 2026-12-21
   :header-rows: 1

   * - Step
     - Budget (core-minutes)
     - Wall, 8 cores (s)
     - Processor (s)
     - Core-minutes
     - Projected wall, 2 cores (min)
   * - Build all layouts and netlists (41 cells, 21 stage parts, four stage schematics)
     - 5
     - 9.4
     - 9.4
     - 0.16
     - 0.16
   * - Unit tests and own checks (ring checks, tcltest and pytest, 1008 cases, sizing)
     - 8
     - 283.4
     - 289.4
     - 4.82
     - 4.8
   * - signoff primitives (41 cells, 5 locked and 7 own rows at 5 corners, 1 fault)
     - 15
     - 45.6
     - 233.0
     - 3.88
     - 1.9
   * - signoff mdac: the OTA's, clock generator's and decision logic's rows, and the comparator's four locked rows (40 samples) and its ready order row, on their schematics at 5 corners
     - 37
     - 435.0
     - 2982.8
     - 49.71
     - 24.9
   * - Comparator offset check
     -
     - 0.1
     - 0.1
     - 0.00
     - 0.00
   * - Whole ``.ci/run``, install included
     - 100
     - 780.1
     - 3521.0
     - 58.68
     - 31.8

The comparator's two testbenches cost about 30 core-minutes of the mdac step. One run of the offset testbench takes 38 s of one core at tt on an idle machine, and 45 runs (five corners and 40 samples) take about 28 core-minutes. The decision testbench takes 132 s a corner with the clock generator in it (Comparator, Run time). The mdac step now uses 49.7 core-minutes against the 37 we gave it, and the whole run 58.7 against 100, 31.8 minutes projected on 2 cores (the test step runs in one process and is counted whole). The stage's benches and its two faults must fit in the rest. The whole run was timed with ``/usr/bin/time`` on a clean clone with an empty HOME, while other work ran on two cores of the same machine.

.. list-table:: Landing of issue 13 (behavioural pipeline, FFT figures and histograms), 2026-12-21
   :header-rows: 1

   * - Step
     - Budget (core-minutes)
     - Wall, 8 cores (s)
     - Processor (s)
     - Core-minutes
     - Projected wall, 2 cores (min)
   * - Build all layouts and netlists (41 cells, 21 stage parts, four stage schematics)
     - 5
     - 8.5
     - 8.5
     - 0.14
     - 0.14
   * - Unit tests and own checks (ring checks, tcltest and pytest, 1121 cases, sizing)
     - 8
     - 266.7
     - 276.2
     - 4.60
     - 4.6
   * - of which the 112 pipeline cases (tests/test_pipeline*.py, timed alone)
     -
     - 13.4
     - 14.2
     - 0.24
     - 0.24
   * - signoff primitives (41 cells, 5 locked and 7 own rows at 5 corners, 1 fault)
     - 15
     - 38.9
     - 217.0
     - 3.62
     - 1.8
   * - signoff mdac (as for issue 12)
     - 37
     - 406.9
     - 2735.8
     - 45.60
     - 22.8
   * - Whole ``.ci/run``, install included
     - 100
     - 726.0
     - 3242.4
     - 54.04
     - 29.4

The pipeline's tests add 14 s of processor time. The landing adds no testbench, row or configuration to ``signoff``, and ``make characterise`` (about 4 s of processor time) is not part of CI. The whole run was timed with ``/usr/bin/time`` on a clean clone with an empty HOME while other work ran on the same machine, and its mdac step took 8 % less processor time than the run of issue 12 on the same benches.

.. list-table:: Landing of issues 23 and 24 (mended mirror and array, stage parts in the primitives sign-off), 2026-12-21
   :header-rows: 1

   * - Step
     - Budget (core-minutes)
     - Wall, 8 cores (s)
     - Processor (s)
     - Core-minutes
     - Projected wall, 2 cores (min)
   * - Build all layouts and netlists (43 sizes, 24 stage parts, four stage schematics)
     - 5
     - 7.4
     - 7.3
     - 0.12
     - 0.12
   * - Unit tests and own checks (ring checks, tcltest and pytest, 1291 cases, sizing)
     - 8
     - 295.4
     - 305.5
     - 5.09
     - 5.1
   * - signoff primitives (67 cells, 5 locked and 7 own rows at 5 corners, 1 fault)
     - 15
     - 58.7
     - 326.9
     - 5.45
     - 2.7
   * - signoff mdac (as for issue 12)
     - 37
     - 507.1
     - 3659.6
     - 60.99
     - 30.5
   * - Comparator offset check
     -
     - 0.1
     - 0.1
     - 0.00
     - 0.00
   * - Whole ``.ci/run``, install included
     - 100
     - 873.6
     - 4304.3
     - 71.74
     - 38.4

The 26 cells that joined the primitives sign-off (the two edge sizes and the 24 stage parts) add about 110 s of processor time to it, mostly drc and extraction. The mdac step runs the same testbenches as for issue 13, and its processor time moves with the machine's load, from 2735.8 s on the quieter machine of issue 13 to 3659.6 s here, where nothing else of ours ran. The whole run was timed with ``/usr/bin/time`` on a clean clone with an empty HOME, on the last commit of the code (ab76f56).

Parallel fingers in the simulated netlists
------------------------------------------

The library writes every finger as its own device, which LVS wants. ngspice then evaluates the kit's model and expands the kit's device subcircuit once per finger, and the stage with its next-stage load holds 3,171 transistors (2,251 in the stage, 920 in the load, 646 of each in the clock generators). We tried assembling build/stage/ with the identical fingers of each part written once, with m and the kit's mult, which scales the device's mismatch as the sum of the fingers would (on 30 fixed seeds one W = 2 um device with m = 4 and mult = 4 spread 2.66 % in drain current against 2.34 % for four separate fingers and 5.09 % for m = 4 without mult; a single device of W = 8 um with nf = 4 drew 4.5 % less current, so nf is not equivalent). All runs were ``ngspice -b`` on decks that signoff wrote, 2026-12-21, with the netlist rewritten and not committed.

- The offset testbench at tt took 12.7 s in place of 38 s and printed the same trip points and network ratio. The OTA's step testbench at tt printed the same figures in 7.2 s.
- A whole ``signoff run signoff/mdac.toml --only spec -j 4`` took 20.5 processor-minutes in place of about 46 and gave every other nominal figure within 0.05 % (the OTA loop testbench failed, below). The comparators' 3 sigma moved by 10 % to 15 %, as a new set of 40 draws does.
- The stage with its load, on the deck of its cost measurement at tt, spent about 6 minutes in set-up before its transient (55 s for 2.6 clock cycles). With only the logic cells' fingers merged the set-up fell to about 2 minutes and the transient to 27 s, with the same residue to 0.01 mV.
- With every part merged, the OTA loop testbench's operating point at ff_cold failed. Its Newton iterations left the tail mirror's reference node at -2.9 V, and a run with a larger iteration limit converged but its search did not find the held point. We read this as a second solution reached from another starting point, which we have not shown. The stage's own deck failed its first operating point in the same way.

The change is not adopted. It waits on operating-point searches that start from node sets near the right solution, and the stage's benches are costed on the finger-by-finger netlist meanwhile.

Stage benches and CI
--------------------

The stage schematic with its next-stage load holds 3,171 transistors, and every run of it begins with minutes of netlist set-up before its first time point (previous section). On the schematic, one corner of each stage testbench took the processor time below (``signoff sim`` runs of 2026-12-21 on a machine busy with other runs, from the run folders' file times).

.. list-table:: One corner of each stage testbench on the schematic
   :header-rows: 1

   * - Testbench, form
     - Corner
     - Wall (s)
   * - residue, short form (the levels of the budget and the over-range pair)
     - tt
     - 619
   * - conversion, short form (17 samples, 8 cycles)
     - tt
     - 1098
   * - loopgain
     - ff_hot to ss_hot
     - 134 to 1018

Five corners of the five stage testbenches and the two faults on the short residue come to roughly 200 to 300 core-minutes, against the 48 to 66 core-minutes that the 120 of two cores for 60 minutes leave beside the present 54 to 72. The stage's testbenches and faults are therefore kept in signoff/stage.toml, which includes signoff/mdac.toml and is run by ``signoff sim`` and outside CI, and the stage rows stay on signoff/pending. They return to CI when a stage run costs a fraction of this, for which the merged fingers of the previous section and operating points that start near their solution are the first steps.
