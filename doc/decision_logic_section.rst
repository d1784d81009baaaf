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
- The decision time of the stage sizing (3.0 ns after the non-overlap gap, for regeneration, decode and sub-DAC drive) does not hold. The cell alone takes up to 2.86 ns from ready, before any comparator regeneration, and the residue budget must be closed again with the measured delay (``plan:stage:decision_logic``).
- The supply current of 53 uA to 58 uA, with the sub-DAC gates' charge, is more than half the 0.10 mA that the architecture of the stage (Budgets, supply current) gives to clock phases, switch drivers and decision logic together.
- The pair's setup margin is one gate delay. The comparator (issue 12) must hold its pair settled when ready rises.
- Each corner of the testbench costs about 45 s of one core on an idle machine and 70 s to 80 s in a run of three corners in parallel, so the five corners add about 4 to 6 core-minutes to the mdac sign-off.
