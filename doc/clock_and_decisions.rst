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

The generator draws 0.25 mA to 0.26 mA with the testbench loads. Charging 5.2 pF to 3.3 V at 10 MHz takes 0.17 mA of it, and the drivers and chains the rest. With our estimated loads it would be about 0.21 mA. The architecture's supply estimate gives 0.10 mA to clock phases, switch drivers and decision logic together, and the sizing still uses that input.

Not met or not done
~~~~~~~~~~~~~~~~~~~

- The cell is not drawn. Its rows are met on the schematic only, and the drawn cell's wiring will slow every path a little, which lengthens the gaps and the delay to P2.
- The loads are estimates, because the stage's switches are not drawn yet.
- The sizing's current input for clock phases, drivers and logic (0.10 mA) has not been replaced by the measured 0.25 mA. The stage's supply would then be about 1.41 mA against its 1.5 mA row.
- P1 and P1B take 0.54 ns from 10 % to 90 % at ss_hot into 1 pF, against the 0.5 ns or faster at which the input switch's pedestal stays at its reference figures (Primitive notes, sampling_switch). With the estimated 0.7 pF to 0.8 pF they would be faster. The pedestal with the generator's own edges has not been run.
- The OTA has not been resized for the delay from CLK to P2. Its step row now reads the error 40.21 ns after the step and holds (OTA notes, Results), but the OTA carries less current than the sizing asks (Stage sizing, Derived values).

Decision logic
--------------

This section is written with the decision logic.
