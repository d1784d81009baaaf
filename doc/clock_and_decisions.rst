Clock phases and decision logic
===============================

The stage's clock generator (``clock_phases``, schematics/clock_phases.spice) makes the sampling phase P1, its early copy P1E, the amplifying phase P2, the complement of each and the comparators' latch clock LATCH from the one clock input CLK. It holds only cells of the logic family (inverter_x1, inverter_x2, inverter_x4, nor2_x1, nor2_x2 and sr_latch_x2), and ``make layouts`` puts their subcircuits in front of it in build/stage/clock_phases.spice. The cell is not drawn yet. Its three rows are held on the schematic (items ROW/schematic).

Design
------

Phases
~~~~~~

CLK high is the sampling phase P1, and the falling edge of CLK starts P2, 50 ns before the residue is read (the architecture of the stage, Stage operation). P1E opens the top-plate switches and releases the OTA's output short ahead of P1, so the input switches open onto an isolated top plate. Every switch is a CMOS switch and takes a phase and its complement. LATCH is low during P1, while the StrongARM latches reset, and rises only once the P1 pair is off, so no comparator decides while its sampling switches conduct.

Generator
~~~~~~~~~

The generator is a cross-coupled NOR non-overlap generator in which each phase pair comes from its own SR latch:

- P2's latch is set by a NOR of CLK and P1B delayed by 33 inverters, and reset by CLK.
- P1's and P1E's latches are set together by a NOR of the inverted clock and P2B delayed by 33 inverters. P1E's latch is reset by the inverted clock. P1's latch is reset by P1EB delayed by 8 inverters (the lead chain), so P1 starts to fall only after the P1E pair is off.
- LATCH is a NOR of CLK and the seventh stage of the P1B chain, driven by an inverter_x1 and an inverter_x4.
- Each latch output drives two inverter_x4 in parallel, which drive eight inverter_x4 in parallel for P1, P1B, P2 and P2B and four for P1E and P1EB.

The chains start from P1B and P2B at the output pins, so each gap is counted from the real edge under the real load. The clock enters the NOR at the far end of each chain, so a set ends at once when the clock turns. An SR latch takes one output low before it takes the other high, and both outputs of a pair have the same drivers and the same load, so a phase and its complement are never high together.

The chain lengths set the gaps at ff_cold, the fastest corner. The delays at ss_hot, the slowest corner, are about 1.56 times those at ff_cold. Temperature moves them most, and ss is only 15 % to 17 % slower than ff at the same temperature. Every nanosecond of gap at ff_cold therefore costs about 1.6 ns of settling time at ss_hot, and the chains give only the margin that the rows need.

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - CLK
     - input
     - 10 MHz, 50 % clock. High is P1
   * - P1, P1B
     - output
     - sampling phase and its complement, input switches, CMFB refresh and comparator sampling
   * - P1E, P1EB
     - output
     - early sampling phase and its complement, top-plate switches and output short
   * - P2, P2B
     - output
     - amplifying phase and its complement, flip switches, CMFB and comparator reset to VCM
   * - LATCH
     - output
     - comparators' latch clock, low during P1
   * - VDD, VSS
     - supply
     - 3.3 V and ground

Edge order
~~~~~~~~~~

When CLK falls:

#. P1E falls, then P1EB rises.
#. P1 falls, then P1B rises.
#. LATCH rises.
#. P2B falls, then P2 rises.

When CLK rises:

#. P2 and LATCH fall, then P2B rises.
#. P1EB and P1B fall.
#. P1E rises.
#. P1 rises, once the fall of P1EB has run through the lead chain.

Loads
-----

The stage's switches are not drawn yet, so the testbench loads each output with a fixed capacitor. We estimated the gate capacitance from the switches that the architecture of the stage lists, at about 2 fF per um of gate width for L = 0.5 um (Cox of 2.98 fF/um2 over 0.5 um plus both overlaps), and counted each switch's half-size dummies on the opposite phase. The sizes of all but the input switch are our assumptions: the flip switches as large as the input switch (switch_cmos_w40, NMOS 40 um, PMOS 100 um), the comparators' switches 5/10 um, the top-plate switches 10/25 um and the output short 20/50 um. Wiring adds 0.1 pF on each main phase and 0.05 pF on the others.

.. list-table::
   :header-rows: 1

   * - Output
     - Switches
     - Gate width (um)
     - Estimate (pF)
     - Testbench load (pF)
   * - P1
     - two input switches, four CMFB switches, eight comparator sampling switches, logic
     - 290
     - 0.7
     - 1
   * - P1B
     - the same switches' PMOS devices and NMOS dummies
     - 350
     - 0.8
     - 1
   * - P2
     - two flip switches, four CMFB switches, twelve comparator switches to VCM, logic
     - 330
     - 0.8
     - 1
   * - P2B
     - the same switches' PMOS devices and NMOS dummies
     - 400
     - 0.9
     - 1
   * - P1E
     - two top-plate switches, the output short
     - 90
     - 0.25
     - 0.5
   * - P1EB
     - the same switches' PMOS devices and NMOS dummies
     - 120
     - 0.3
     - 0.5
   * - LATCH
     - clock devices of two StrongARM latches, logic
     - 40
     - 0.1
     - 0.2

The testbench loads are generous, 5.2 pF in all against our estimate of about 3.9 pF, because the switch sizes are not known yet.

Testbench
---------

benches/clock_phases.sp runs the cell with the loads above and an ideal CLK with 0.2 ns edges at 10 MHz. CLK starts high, in P1, so the first edge starts P2, and the run covers two periods, whose four edges are all measured. The transient runs with reltol 1e-4 and a step of at most 0.5 ns. At tt the same testbench with a step of at most 10 ps read the gaps 6 ps to 8 ps shorter, the lead 2 ps shorter and the delay to P2 12 ps shorter (a scratch copy run with ngspice, 2026-12-21). A pair is off once the phase is below 10 % of VDD and its complement above 90 %, and starts on (or off) once either has left that level. The figures are the worst over both periods:

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - nonoverlap_ns
     - smallest gap from one pair being off to the next starting on, P1 to P2, P1E to P2, P2 to P1 and P2 to P1E
   * - p1e_lead_ns
     - from the P1E pair being off to the P1 pair starting off
   * - complement_overlap_ns
     - longest time a phase and its complement are both above half VDD, every phase on both edges, zero when the complement crosses first
   * - clk_to_p2_ns
     - from CLK falling through half VDD to P2 rising through half VDD
   * - latch_violations
     - edges on which LATCH leaves 10 % before the P1 pair is off, or is not below 10 % when the P1 pair starts on
   * - p1_edge_ns
     - slower of P1's fall and P1B's rise from 10 % to 90 %
   * - supply_ma
     - average current from VDD over one period

The testbench also prints every gap, both LATCH margins and the delay from each clock edge to each output's half VDD crossing. It checks what it expects to find and voids the run otherwise:

- each load is fed through a 0 V source, and its capacitance is read back from the charge of one edge over the voltage that the edge moved, to within 2 % of the element's own value
- every output must stay below 10 % or above 90 % from 15 ns to 45 ns after each clock edge
- every crossing is searched only in the 15 ns after its clock edge, and a crossing that is not found fails its measure, which voids the run

tests/clock_phases.test runs the testbench on stand-ins in tests/cases, whose outputs are ideal 0.5 ns ramps at set times, and compares every figure with its hand value. The cases hold phases that overlap, a gap of 1.49 ns on each of three edges and 1.51 ns on one, a P1E that falls after P1, leads of 0.49 ns in each period and 0.51 ns, a complement that lags by 0.3 ns, overlaps on each of the six edges of a pair, 0.21 ns and 0.1 ns in both orders and 0.19 ns, a late P2 in each period, a LATCH that rises early and one that falls late, a phase that decides each pair's change in place of its complement, and a stuck P2, a glitch in P2 and a source line without its value, which must void the run. A load line that ngspice drops and one left without its value must void it as well, with and without the dropped-line check.

One run takes about 45 s on one core, about 4 core-minutes for the five corners.

Timing
------

Every figure in this section comes from ``signoff run signoff/mdac.toml --only spec`` on the schematic, 2026-12-21, unless it names another run. Times are in ns from the clock edge's half VDD crossing to the output's.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - CLK falling to P1E falling
     - 0.71
     - 0.68
     - 0.90
     - 0.59
     - 0.77
   * - to P1EB rising
     - 0.96
     - 0.91
     - 1.22
     - 0.79
     - 1.05
   * - to P1 falling
     - 2.16
     - 2.05
     - 2.76
     - 1.77
     - 2.35
   * - to P1B rising
     - 2.38
     - 2.25
     - 3.04
     - 1.95
     - 2.60
   * - to LATCH rising
     - 3.39
     - 3.22
     - 4.32
     - 2.77
     - 3.69
   * - to P2B falling
     - 5.08
     - 4.82
     - 6.51
     - 4.16
     - 5.57
   * - to P2 rising (clk_to_p2_ns)
     - 5.30
     - 5.02
     - 6.79
     - 4.34
     - 5.81
   * - CLK rising to P2 falling
     - 0.63
     - 0.61
     - 0.81
     - 0.52
     - 0.69
   * - to LATCH falling
     - 0.58
     - 0.56
     - 0.74
     - 0.48
     - 0.63
   * - to P2B rising
     - 0.86
     - 0.82
     - 1.10
     - 0.71
     - 0.94
   * - to P1EB falling
     - 3.50
     - 3.32
     - 4.49
     - 2.87
     - 3.84
   * - to P1B falling
     - 3.57
     - 3.38
     - 4.58
     - 2.93
     - 3.92
   * - to P1E rising
     - 3.74
     - 3.53
     - 4.79
     - 3.06
     - 4.10
   * - to P1 rising
     - 4.66
     - 4.42
     - 5.97
     - 3.82
     - 5.10
   * - Gap P1 to P2
     - 2.29
     - 2.18
     - 2.95
     - 1.89
     - 2.51
   * - Gap P1E to P2
     - 3.71
     - 3.53
     - 4.77
     - 3.04
     - 4.07
   * - Gap P2 to P1
     - 2.30
     - 2.19
     - 2.95
     - 1.89
     - 2.52
   * - Gap P2 to P1E
     - 2.25
     - 2.13
     - 2.88
     - 1.85
     - 2.47
   * - nonoverlap_ns (row: at least 1.5)
     - 2.25
     - 2.13
     - 2.88
     - 1.85
     - 2.47
   * - p1e_lead_ns (row: at least 0.5)
     - 0.79
     - 0.76
     - 1.01
     - 0.65
     - 0.85
   * - complement_overlap_ns (row: at most 0.2)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - LATCH after the P1 pair is off
     - 0.51
     - 0.50
     - 0.66
     - 0.43
     - 0.56
   * - LATCH off before the P1 pair starts on
     - 2.55
     - 2.42
     - 3.24
     - 2.10
     - 2.78
   * - latch_violations
     - 0
     - 0
     - 0
     - 0
     - 0
   * - p1_edge_ns
     - 0.42
     - 0.39
     - 0.54
     - 0.34
     - 0.46
   * - supply_ma (mA)
     - 0.25
     - 0.25
     - 0.25
     - 0.25
     - 0.26

The three rows hold at every corner. The smallest gap is 1.85 ns (P2 to P1E at ff_cold) against 1.5 ns, and the smallest lead 0.65 ns against 0.5 ns. No phase is above half VDD together with its complement at any corner. The gap from P1E to P2 is larger than from P1 to P2 by the lead and the edge of P1, so P1E never comes near P2.

We ran the two supply ends of the crossings once with ``signoff sim signoff/mdac.toml clock_phases --schematic --corner ff_cold --at vdd=3.6`` and ``--corner ss_hot --at vdd=3.0`` (2026-12-21). At ff_cold and 3.6 V, the fastest case, the gap is 1.72 ns and the lead 0.60 ns, so both rows still hold. At ss_hot and 3.0 V, the slowest case, P2 rises 7.50 ns after CLK falls.

The stage sizing takes the worst clk_to_p2_ns of the five corners, 6.79 ns at ss_hot, as its input ``timing nonoverlap_ns``, in place of the former 1.5 ns (Stage sizing, Derived values). The residue budget still closes, at 1.993 mV with the reserve, and the input device current rises from 200.1 uA to 229.3 uA. The 7.50 ns at 3.0 V is not in the sizing, whose corners are the five locked ones.

The generator draws 0.25 mA to 0.26 mA with the testbench loads. Charging 5.2 pF to 3.3 V at 10 MHz takes 0.17 mA of it, and the drivers and chains the rest. With our estimated loads it would be about 0.21 mA. The architecture's supply estimate gave 0.10 mA to clock phases, switch drivers and decision logic together. The sizing now takes the measured 0.32 mA of the generator and the decision logic (0.262 mA and 0.058 mA at ff_hot) and with the comparators' measured 0.036 mA gives the stage 1.495 mA against its 1.5 mA row (Stage sizing).

Not met or not done
~~~~~~~~~~~~~~~~~~~

- The cell is not drawn. Its rows are met on the schematic only, and the drawn cell's wiring will slow every path a little, which lengthens the gaps and the delay to P2.
- The loads are estimates, because the stage's switches are not drawn yet.
- With the measured currents of the generator, the decision logic and the comparators, the sizing's supply estimate is 1.495 mA against the 1.5 mA row, a margin of 0.005 mA (Stage sizing). The generator's loads are generous estimates, and a drawn stage with its real switch gates will move it.
- P1 and P1B take 0.54 ns from 10 % to 90 % at ss_hot into 1 pF, against the 0.5 ns or faster at which the input switch's pedestal stays at its reference figures (Primitive notes, sampling_switch). With the estimated 0.7 pF to 0.8 pF they would be faster. The pedestal with the generator's own edges has not been run.
- The OTA has not been resized for the delay from CLK to P2. Its step row now reads the error 40.21 ns after the step and holds (OTA notes, Results), but the OTA carries less current than the sizing asks (Stage sizing, Derived values).

Decision logic
--------------

The decision logic (``decision_logic``, schematics/decision_logic.spice) turns the decisions of the two comparators into the stage's code D1 D0 and into the three sub-DAC controls PLUS, MINUS and ZERO, each with a complement for a CMOS switch. It is built only from the library's logic family (inverter, NAND2, NOR2 and SR latch in thick oxide, L = 0.5 um) and holds 380 devices, half of them in the six output drivers. ``make layouts`` puts the family's subcircuits in front of the cell in build/stage/decision_logic.spice. The cell is not drawn yet, and its two rows are held on the schematic (items ROW/schematic).

Each comparator gives its decision as a latched pair and a ready output. Until ready rises the pair still shows the previous decision (finding S3 of the design review of the stage plan), so the cell takes nothing from a pair before its ready. The Cs bottom plates are joined by ZERO from the start of P2, each decision is applied as soon as its own comparator is ready, the code is held to the end of P2, and it is cleared in P1.

Design
~~~~~~

We set one SR latch from each comparator:

- The plus latch is set when HIGH is 1, HIGHB is 0 and HIGH_READY is high. A NAND2 takes HIGH with HIGH_READY, and a NOR2 takes its output with HIGHB.
- The minus latch is set when LOWB is 1, LOW is 0 and LOW_READY is high, through the same two gates.
- A pair that is not complementary sets nothing.
- P1 resets both latches (sr_latch_x2), so each holds from its set through the rest of P2 and the gap after it.

The comparator changes its pair on the ready edge. The NOR2 sees the pair at once and ready only through the NAND2, so a stale decision can't pulse a set input. That one gate delay is the only setup margin, and the comparator must have its pair settled when ready rises.

The plus code is the plus latch's Q with the minus latch's QB, and the minus code the reverse. A third gate marks that either code is true. D1 is the plus code and D0 the inverse of the third gate, which gives the codes of Table 4-1 of the pipeline thesis. A bubble (HIGH = 1 with LOW = 0) sets both latches, neither code is then true, and it reads as D = 0. When both latches are set in the same instant, QB falls one stage before Q rises, so neither code pulses. In P1, and in P2 before a decision, D1 D0 read 01.

A control is enabled only during P2, only while its code is true, and only while the other two controls are low. Each enable is a NOR2 of the code's inverse and a NAND2 of P2 with a NOR2 of the other two controls. The complement is driven straight from the enable (three inverter_x4), and the control through one more inverter (one inverter_x4, then four inverter_x4). The control is therefore the last of its pair to turn off, and it is the node that the other enables sense. This makes every handoff break before it makes, and it needs no delay chain.

P2 gates every control directly, so the controls fall after P2 does. They are off within the 1.5 ns gap that follows, before the next P1 begins to close the input switches.

.. list-table:: Decisions
   :header-rows: 1

   * - HIGH
     - LOW
     - D
     - D1 D0
     - Control on in P2
   * - 0
     - 0
     - -1
     - 00
     - MINUS
   * - 0
     - 1
     - 0
     - 01
     - ZERO
   * - 1
     - 1
     - +1
     - 10
     - PLUS
   * - 1
     - 0 (bubble)
     - 0
     - 01
     - ZERO
   * - 1
     - not ready yet
     - +1
     - 10
     - PLUS
   * - not ready yet
     - 0
     - -1
     - 00
     - MINUS
   * - 0, or not ready yet
     - 1, or not ready yet
     - 0
     - 01
     - ZERO

A value counts from its comparator's ready on. HIGH = 1 applies +1 at once, without waiting for the lower comparator, and LOW = 0 applies -1 at once. A second ready that completes a bubble takes the code back to 0.

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - HIGH, HIGHB
     - input
     - latched pair of the upper comparator (+Vref/4), HIGH = 1 above its threshold
   * - HIGH_READY
     - input
     - the upper comparator's pair holds its new decision, low in P1
   * - LOW, LOWB
     - input
     - latched pair of the lower comparator (-Vref/4), LOW = 1 above its threshold
   * - LOW_READY
     - input
     - the lower comparator's pair holds its new decision, low in P1
   * - P1, P2
     - input
     - sampling and amplifying phases from ``clock_phases``
   * - D1, D0
     - output
     - decision code, held from the decision to the next P1, 01 in P1
   * - PLUS, PLUSB
     - output
     - D = +1, positive Cs bottom plate to VREFP and negative to VREFN, with complement
   * - MINUS, MINUSB
     - output
     - D = -1, the reverse, with complement
   * - ZERO, ZEROB
     - output
     - D = 0, the two Cs bottom plates joined, with complement
   * - VDD, VSS
     - supply
     - 3.3 V and ground

Testbench
~~~~~~~~~

The testbench (benches/decision_logic.sp) drives the cell from ideal sources. The clock generator is not in the loop yet.

- P1 and P2 are 10 MHz pulses with 0.2 ns edges. P1 is high for 46 ns, and P2 rises 1.5 ns after P1 has fallen and falls 1.5 ns before P1 rises.
- Each comparator is a PWL stand-in with 0.1 ns edges. Its ready rises 0.5 ns, 3 ns or 10 ns after the middle of P1's falling edge and falls 0.5 ns after P2's, and its pair changes on the same edge as ready. The 0.5 ns case decides before P2 starts.
- The pairs step through a cyclic de Bruijn sequence of the four states (-1, 0, +1 and the bubble), so every state follows every state, itself included. The ready delays of the upper and lower comparator cycle through (0.5, 10), (3, 3) and (10, 0.5) ns. Because 3 and 16 are coprime, 48 cycles meet each of the 48 combinations once, and every decision is applied at every ready delay after every previous decision. benches/decision_stimulus.py holds this schedule and writes the deck's stimulus section.
- Each control and each complement is loaded with 0.25 pF. The sub-DAC switches are not sized yet, and we take two switch_cmos_w40 per control, whose gates take 0.10 pF (NMOS side) and 0.09 pF (PMOS side) each at tt, and about 50 fF of wiring. D1 and D0 carry 50 fF each.
- The deck reads each load back and voids the run when one differs from the value written. The post script checks the pairs and readies against the schedule and fails the run when they differ.

The post script (benches/decision_codes.py) reads the waveforms that the deck writes to the run folder. It makes 160 checks of three kinds:

- For each decision and for the ZERO that precedes it, the expected control from its ready, or from P2's start (the middle of its rising edge) when ready came first, plus an allowance of 3 ns, until the next change or until P2 falls through 90 % of VDD. The control must be above 90 % of VDD and its complement below 10 %, and the other two controls below 10 % with their complements above 90 %. There are 64 such windows.
- D1 D0 against Table 4-1 of the pipeline thesis as P2 falls through 90 %.
- Every control below 10 % and every complement above 90 % while P1 is above 90 %.

code_errors counts the checks that fail. A switch is taken to conduct while its control is above 10 % of VDD or its complement below 90 %. overlaps counts the times that two switches conduct together, and the times that a switch conducts before P2 has risen above 10 % or after the next P1 has risen above 10 %. The script also prints the worst gap between one switch ending and the next beginning, the worst delay from ready (or from P2's start) to the applied control, the smallest margin between the last switch ending and the next P1, and the supply current over whole cycles with the loads' charge.

Results
~~~~~~~

.. list-table:: Decision logic on its schematic, ``signoff run signoff/mdac.toml --only spec -j 3``, 2026-12-21
   :header-rows: 1

   * - Corner
     - Code errors
     - Overlaps
     - Worst gap (ns)
     - Worst ready to control (ns)
     - Off before P1 (ns)
     - Supply (uA)
   * - tt
     - 0
     - 0
     - 0.284
     - 2.214
     - 0.817
     - 55.3
   * - ss_cold
     - 0
     - 0
     - 0.262
     - 2.058
     - 0.869
     - 53.4
   * - ss_hot
     - 0
     - 0
     - 0.351
     - 2.857
     - 0.593
     - 55.7
   * - ff_cold
     - 0
     - 0
     - 0.224
     - 1.798
     - 0.966
     - 55.4
   * - ff_hot
     - 0
     - 0
     - 0.290
     - 2.471
     - 0.740
     - 58.2

Both rows are met at every corner. The slowest corner is ss_hot, where the cell applies a decision 2.86 ns after ready, 0.14 ns inside the allowance. A change from ZERO passes fourteen stages, nine until ZERO is off and five more until the new control is on, and two of them swing 0.25 pF.

Not met or not done
~~~~~~~~~~~~~~~~~~~

- The cell is not drawn, and both rows must be run again on its extracted layout.
- The stage sizing now takes the measured decision time, 2.89 ns from P2 rising to the applied control, from the comparator's ready at 1 mV of overdrive and this cell's 2.857 ns at ss_hot (Comparator, Decision time). It was 3.0 ns before, assumed.
- The supply current of 53 uA to 58 uA, with the sub-DAC gates' charge, is more than half the 0.10 mA that the architecture of the stage (Budgets, supply current) gave to clock phases, switch drivers and decision logic together. The sizing now takes the measured currents (Stage sizing).
- The pair's setup margin is one gate delay. The comparator's own testbench drives it from the clock generator and finds no ready that rises before its pair shows the decision at any corner (row ``comparator_ready_order``, Comparator), but the two cells have not been run together yet.
- Each corner of the testbench costs about 45 s of one core on an idle machine and 70 s to 80 s in a run of three corners in parallel, so the five corners add about 4 to 6 core-minutes to the mdac sign-off.
