Comparator
==========

The stage decides where its input lies against +Vref/4 and -Vref/4 with two instances of one cell, ``comparator`` (schematics/comparator.spice). Each is a dynamic latch behind a capacitive threshold network, so the threshold is set by a ratio of matched capacitors and not by the devices. The upper comparator takes VREFN on its positive side and VREFP on its negative side, and the lower one the reverse. The cell holds only parts that the primitives draw (cells/stage_parts.tcl) and cells of the logic family, and ``make layouts`` puts their subcircuits in front of it in build/stage/comparator.spice. Every part is drawn and matches its subcircuit in lvs, but the cell itself is not drawn. Its five rows are met on the schematic only (items ROW/schematic). Built from its drawn parts, the comparator fails the threshold and offset rows: without mismatch both trip points lie below their thresholds, so the upper threshold row fails at tt, ss_hot and ff_hot and the lower one at ss_hot and ff_hot, and the worst error plus 3 sigma of both offset rows lies above 50 mV. The cause lies in the drawn comparator_pair, whose lower buses run in the order S, DA, DB. Its extracted DA has 2.71 fF to S against 1.43 fF for DB (whole run of ``signoff run signoff/primitives.toml``, 2026-12-21), and the double-tail first stage, whose drains discharge into small loads, turns that imbalance into a large offset.

Design
------

Threshold network
~~~~~~~~~~~~~~~~~

Each side has four units to its input and one to its reference, all on the side's gate node. In P1 the gates are held at VCM while the bottom plates follow the input and the reference, so each side samples the charge 4 C (VIN - VCM) + C (VREF - VCM). When P1 falls the gates are let go first, and six gates later the bottom plates. Each bottom plate is then shorted to its counterpart on the other side. The shared plates move both gates alike, and the gates' difference is

    (GN - GP) = a (4 (INP - INN) - (REFB - REFA)) / 5,

where a is the network's attenuation by the gate's parasitic capacitance. The trip point is INP - INN = (REFB - REFA) / 4, +0.25 V for the upper comparator and -0.25 V for the lower one, whatever a is.

The interface of the logic issue described another sequence, in which the gates are reset in P2 and float through P1 while the bottom plates follow the input, and the comparison is made on the floating plates after P1. We built that first. Its trip point moved from -14 mV to +27 mV as the edges of the phases went from 1.0 ns to 0.3 ns (the offset testbench on that design at tt with its edge time changed, 2026-12-21, not committed), because the injection of the bottom-plate switches stays on the floating plates, and the switches' dummies take a share of the charge that depends on the edge. The gates then reached the comparison with a level-dependent error. In the present sequence that injection ends on shared plates, which it moves together, so it reaches both gates alike. Only the gate switches inject onto the gates, and they open at VCM on both sides. The cell keeps the ports of the interface, and P2 and P2B are not used inside it.

The two switches that short a pair of plates are of opposite sense, so that each plate carries the same dummies. The input plates carry four units and the reference plates one, and their shorting switches are sized four to one as well, so that both pairs settle with the same time constant and their transients cancel at the gates while they settle.

capacitor_array places at most one bank of odd count, at the centre of an odd grid, so the four-and-one network of one side can't share a common-centroid array with the other side's. Each side is its own array of the same part, with its reference unit at the centre and its input units around it, and one ring of dummies. The trip point depends only on the ratio inside a side, so the placement of the two arrays moves the gain a, not the threshold.

Latch
~~~~~

The issue asks for a StrongARM latch. The StrongARM's NMOS cross-coupled pair has its sources on the two drains of the input pair, and ``differential_pair`` draws a common source, so that pair can't be placed by the primitive. We use the double-tail form of the same latch, in which every pair has a common source:

- The input stage is the 8/1 um pair with its own tail switch. Its drains are reset to VDD while LATCH is low, and its tail node is held at VDD too, so the pair is off and its gate charge does not depend on where the gates were in the previous cycle.
- When LATCH rises the tail opens two gates later. The drains fall at rates set by the gates, and each drain drives one device of a 2/0.5 um NMOS pair whose drains are the latch outputs LP and LN.
- The latch is a cross-coupled NMOS pair (2/0.5 um) and a cross-coupled PMOS pair (8/1 um) whose common source is switched to VDD one gate before the input stage's tail opens. The output whose drive device releases first rises and regenerates.

Both latch outputs rest low, so each drives its SR latch input through two inverters, set from LP and reset from LN.

SR latch and ready
~~~~~~~~~~~~~~~~~~

OUT and OUTB come from an sr_latch_x2, so they hold the previous decision until the new one is latched. READY is (SET and OUT) or (RESET and OUTB), built from three NAND2 cells. SET and RESET are low while LATCH is low, so READY is low then. After a decision the SR latch takes OUTB low before it takes OUT high, and READY follows OUT through two more gates, so both outputs have reached their new levels when READY rises. The decision logic's only setup margin is one NAND2 delay, and the decision testbench counts every ready that rises before both outputs show the decision.

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - INP, INN
     - input
     - differential input, the stage's input
   * - REFA, REFB
     - input
     - reference of the positive and the negative side. VREFN and VREFP for the upper comparator, VREFP and VREFN for the lower one
   * - VCM
     - input
     - level at which the gates are held in P1
   * - P1, P1B
     - input
     - sampling phase and its complement, from ``clock_phases``
   * - P2, P2B
     - input
     - amplifying phase and its complement, not used inside the cell
   * - LATCH
     - input
     - low during P1, rises after the P1 pair is off. The latch resets while it is low and decides when it rises
   * - OUT, OUTB
     - output
     - decision, OUT = 1 when INP - INN lies above (REFB - REFA) / 4, held until the next decision
   * - READY
     - output
     - high once OUT and OUTB show the decision, low while LATCH is low
   * - VDD, VSS
     - supply
     - 3.3 V and ground

Devices
~~~~~~~

Each comparator holds 241 transistors and 42 MIM units, 32 of them dummies. Switch lengths are 0.5 um.

.. list-table:: Parts, cells/stage_parts.tcl
   :header-rows: 1

   * - Instance, part
     - Primitive
     - Parameters
     - Devices
   * - XNETP, XNETN, comparator_network
     - capacitor_array
     - unit 3.72 um, banks CI 4 (GATE to INPUT) and CR 1 (GATE to REFERENCE)
     - 5 units of 29.9 fF and 16 dummies each
   * - XPAIR, comparator_pair
     - differential_pair
     - type n, w 2, l 1, fingers 4, AABBBBAA
     - input pair, 8/1 um per device
   * - XTAIL, comparator_tail
     - sampling_switch
     - form nmos, w 1, fingers 4
     - input stage tail, 4/0.5 um
   * - XRESETT, XRESETP, XRESETN, comparator_reset
     - sampling_switch
     - form pmos, w 1, p_fingers 2
     - tail and drain resets, 2/0.5 um
   * - XDRIVE, comparator_drive
     - differential_pair
     - type n, w 0.5, l 0.5, fingers 4, AABBBBAA
     - latch drive, 2/0.5 um per device
   * - XLATCHN, comparator_latch_n
     - differential_pair
     - type n, w 0.5, l 0.5, fingers 4, AABBBBAA
     - cross-coupled NMOS, 2/0.5 um per device
   * - XLATCHP, comparator_latch_p
     - differential_pair
     - type p, w 2, l 1, fingers 4, AABBBBAA
     - cross-coupled PMOS, 8/1 um per device
   * - XLATCHTAIL, comparator_latch_tail
     - sampling_switch
     - form pmos, w 2, p_fingers 4
     - latch tail, 8/0.5 um
   * - XHOLDP, XHOLDN, XSAMPLEIP, XSAMPLERP, XSAMPLEIN, XSAMPLERN, comparator_sample
     - sampling_switch
     - form cmos, w 1, fingers 2, p_fingers 2
     - gate holds and bottom-plate switches, 2/0.5 um each type
   * - XSHORTI, XSHORTIB, comparator_short_input
     - sampling_switch
     - form cmos, w 0.5, fingers 8, p_fingers 8
     - input plates' short, 4/0.5 um each type
   * - XSHORTR, XSHORTRB, comparator_short_reference
     - sampling_switch
     - form cmos, w 0.5, fingers 2, p_fingers 2
     - reference plates' short, 1/0.5 um each type
   * - logic
     - logic family
     - inverter_x1 (6), inverter_x2 (6), inverter_x4, nor2_x2, nand2_x1 (2), nand2_x2, sr_latch_x2
     - the delay chains, drivers, SR latch and ready

Every part that holds devices is in the guard ring check (cells/device_parts.tcl lists the stage's parts).

Testbenches
-----------

Offset
~~~~~~

benches/comparator_offset.sp (bench ``offset``) holds both comparators, each with its own input, behind the benches' reference model (50 ohm and 100 pF on VREFP, VREFN and VCM). The thresholds and the reference come from sizing/stage.param. The phases are ideal ramps with the clock generator's delays at ss_hot, and each edge is 0.675 ns long, P1's 10 % to 90 % time there.

The trip point of each comparator is found by bisection over short transients. Each step starts from the operating point in P1, with the gates held at VCM, which stands for the end of a whole P1. CLK then falls, and the decision is read from OUT at the end of the step, 5.7 ns after LATCH, where READY must be high and the pair complementary. READY must also be low just before LATCH rises. A step that fails either voids the run. The search starts at the ideal threshold with a bracket of 60 mV on each side and halves it nine times, both comparators in the same transients. One more step tries a bracket end that the search never left, where the trip point could lie beyond it, or else halves the bracket once more, so the final bracket is 0.117 mV wide. The run keeps its mismatch sample across the steps.

The testbench prints high_mv and low_mv (trip point less the ideal threshold, signed), the final bracket and what it expects to find, and voids the run otherwise:

- the network's ratio and attenuation, read back from the gates at the end of the first two steps, which differ only in their inputs, must give four input units to one reference unit within 2 %
- the reference model's levels at the end of P1 must lie within 1 mV of VREFP, VREFN and VCM
- no step may be undecided, and a bracket end that the search never left must decide as its side does

On two mismatch samples at tt the trip points read within 0.12 mV of runs with a 20 ps step at reltol 1e-4, so the testbench runs at trtol 1. At the default tolerances they moved by up to 0.47 mV.

Decision time and kickback
~~~~~~~~~~~~~~~~~~~~~~~~~~

benches/comparator_decision.sp drives the real ``clock_phases`` cell from an ideal CLK, with the clock testbench's loads on its outputs, and runs both comparators behind the reference model. Each input comes through 50 ohm and carries the stage's own Cs + Cf (1.97 pF). Each comparator sits 1 mV from its threshold, and the side changes in the middle of each P2, so that each comparator's decision changes up, changes down and holds over three timed periods after a warm-up decision. The period is 50 ns, half the stage's, to save run time. Every edge of the clock generator lies within 8 ns of its CLK edge.

For each timed decision the testbench reads the delay from the CLK edge that ends P1 to READY and from LATCH rising to READY, and counts a violation when READY rises before OUT and OUTB show the decision that the overdrive asks for (OUT above 90 % and OUTB below 10 %, or the reverse), when READY is high when LATCH rises, or when it is high in the second half of P1. A wrong decision counts as a violation. The own row ``comparator_ready_order`` holds the count to zero.

Over one whole period the testbench reads each node's peak distance from its source's level, and the time from that peak until it stays within 0.05 mV. It prints the comparators' supply current at the stage's 10 MHz from their charge per period.

The 1 mV is taken from the ideal threshold. The comparators' nominal trip points lie 0.06 mV from it at every corner (below), so each decision has at least 0.94 mV of overdrive.

Tests
~~~~~

tests/comparator.test runs both testbenches on stand-ins of ideal elements in tests/cases (comparator_stand_in.spice and a clock_phases stand-in of ideal ramps at the ss_hot delays). A stand-in with 12.3 mV of offset must be found within half the bracket, with the network read back as four to one, and stand-ins at 50.4 mV and 49.6 mV must lie outside and inside the threshold rows. An ideal stand-in tried exactly at its trip point and one whose outputs are still settling at the end of a step must void the offset run. In the decision testbench an ideal stand-in must give no violation and its hand delays (4.32 ns plus 1.2 ns), a stand-in whose ready leads its outputs must give exactly one violation for each of its four changes, and the 12.3 mV stand-in exactly three wrong decisions. A stand-in with a broken line must fail both testbenches. The 18 tests take about 4 s.

Results
-------

Every figure in this section comes from ``signoff run signoff/mdac.toml --only spec -j 3`` on the schematic, 2026-12-21, unless it names another run. The whole ``signoff run signoff/mdac.toml`` of the CI run on the same day, on the committed cell, printed the same figures to the digits given here.

Threshold and offset
~~~~~~~~~~~~~~~~~~~~

.. list-table:: Trip point less the ideal threshold, without mismatch
   :header-rows: 1

   * - Corner
     - high_mv
     - low_mv
     - Network ratio read back
     - Attenuation read back
   * - tt
     - -0.059
     - +0.059
     - 0.24993
     - 0.839
   * - ss_cold
     - -0.059
     - +0.059
     - 0.24999
     - 0.841
   * - ss_hot
     - -0.059
     - +0.059
     - 0.24990
     - 0.841
   * - ff_cold
     - -0.059
     - +0.059
     - 0.24995
     - 0.838
   * - ff_hot
     - -0.059
     - +0.059
     - 0.24995
     - 0.837

The nominal trip points of both comparators lie inside the search's final bracket (0.117 mV) around the ideal thresholds at every corner, against the rows' 50 mV.

.. list-table:: 40 mismatch samples at tt
   :header-rows: 1

   * - Comparator
     - Mean (mV)
     - Sigma (mV)
     - Lowest, highest (mV)
     - 3 sigma (mV, row at most 50)
     - Worst nominal plus 3 sigma (mV, check at most 50)
   * - upper (high_mv)
     - -0.80
     - 7.54
     - -17.17, +14.82
     - 22.61
     - 22.67
   * - lower (low_mv)
     - +2.42
     - 7.28
     - -11.90, +19.28
     - 21.83
     - 21.89

The sums come from ``checks/comparator_offset.py build/signoff/mdac/spec/values.csv`` on the same run. The four locked rows and the own check hold with 27 mV of margin.

Hand estimate of the spread
~~~~~~~~~~~~~~~~~~~~~~~~~~~

We estimated the sigma once by hand and from the testbench's sensitivities:

- The input pair's threshold mismatch is 8.2 mV um over sqrt(8 x 1 um2), 2.90 mV per device and 4.10 mV between the two.
- The network passes 4/5 of the input to the gates, attenuated by the gate's parasitic capacitance. With about 16 fF of gate in saturation and 4 fF of switch overlaps against the five units of 30 fF, the attenuation is 150 / 170 = 0.88, so the pair refers to the input as 4.10 / (0.8 x 0.88) = 5.81 mV. The testbench reads an attenuation of 0.84 at the end of a step, with the pair on and its gate at about 24 fF. A shift of 10 mV on one gate of the pair moves the trip point by 13.7 mV, a factor of 1.37, which puts the attenuation while the pair integrates at 0.91.
- The latch's own offset, referred to the input by the trip point's shift for 10 mV on one device of each pair: 0.164 for the drive pair (8.2 mV per 2/0.5 um device, 1.90 mV), 0.059 for the NMOS latch pair (0.68 mV) and 0.369 for the PMOS latch pair (12 mV um, 4.24 mV per 8/1 um device, 2.21 mV), 3.00 mV together.
- The MIM units' mismatch (4.7e-3 um over the 3.87 um effective side, 0.12 % a unit) moves each side's ratio by 0.14 % and the trip point by about 0.5 mV.

The sensitivities come from four runs of the offset testbench at tt on copies of the netlist with a 10 mV source in series with one gate (2026-12-21, not committed). Together these give a sigma of 6.56 mV and 19.7 mV at 3 sigma, against 7.54 mV and 7.28 mV from the 40 samples. The samples' sigma has a spread of about 11 % of itself with 40 samples, and the hand estimate leaves out the switches' mismatch, so the 15 % gap is as far as we expect.

Decision time
~~~~~~~~~~~~~

.. list-table:: At 1 mV from each threshold, worst of three decisions of each comparator
   :header-rows: 1

   * - Corner
     - CLK falling to READY (ns)
     - LATCH rising to READY (ns)
     - CLK falling to P2 rising (ns)
     - Ready violations (row: 0)
   * - tt
     - 5.30
     - 1.87
     - 5.30
     - 0
   * - ss_cold
     - 4.99
     - 1.73
     - 5.02
     - 0
   * - ss_hot
     - 6.82
     - 2.45
     - 6.79
     - 0
   * - ff_cold
     - 4.30
     - 1.49
     - 4.34
     - 0
   * - ff_hot
     - 5.84
     - 2.11
     - 5.81
     - 0

CLK falling to P2 rising is the clock testbench's ``clk_to_p2_ns`` in the same run. READY comes within 0.05 ns of P2 at every corner. The decision logic applies the code at most 2.857 ns after the later of READY and P2 (ss_hot, Clock phases and decision logic, Results), so the control is applied 9.675 ns after CLK at ss_hot, the worst corner, 2.885 ns after P2. The stage sizing takes 2.89 ns as its decision time in place of the former 3.0 ns (Stage sizing).

We made the comparator faster twice to close the stage's supply budget. The first working design drove the bottom plates back to VCM when LATCH rose and started the input stage ten gates later. It took 3.51 ns from LATCH to READY and 7.98 ns from CLK at ss_hot in the decision testbench (``signoff sim signoff/mdac.toml comparator_decision --schematic``, 2026-12-21, on that design), and with its measured 0.037 mA the sizing's supply came to 1.530 mA against 1.5 mA. Shorting the plates among themselves settles them faster than driving them from VCM, and shorting them as soon as they are open lets them settle before LATCH rises, so the input stage now starts two gates after LATCH.

Kickback and supply
~~~~~~~~~~~~~~~~~~~

.. list-table:: Peak distance from the source's level and time from the peak to within 0.05 mV, both comparators
   :header-rows: 1

   * - Corner
     - VREFP (mV, ns)
     - VREFN (mV, ns)
     - VCM (mV, ns)
     - Inputs, worst (mV, ns)
     - Supply (mA)
   * - tt
     - 0.35, 9.6
     - 0.37, 9.5
     - 0.20, 5.0
     - 1.82, 1.7
     - 0.032
   * - ss_cold
     - 0.34, 9.8
     - 0.37, 9.7
     - 0.17, 4.7
     - 1.73, 1.9
     - 0.030
   * - ss_hot
     - 0.34, 9.8
     - 0.36, 9.7
     - 0.19, 5.9
     - 1.44, 2.6
     - 0.033
   * - ff_cold
     - 0.36, 9.8
     - 0.38, 9.6
     - 0.23, 4.5
     - 2.23, 1.3
     - 0.032
   * - ff_hot
     - 0.37, 9.8
     - 0.37, 9.6
     - 0.25, 5.8
     - 1.84, 1.9
     - 0.036

The references are disturbed when P1 begins and each comparator's reference unit charges from the shared level to its reference, 30 fF over 0.5 V. They are back within 0.05 mV 10 ns later, more than 30 ns before the end of P1 and long before our own P2 uses them. By hand, each reference line feeds one reference unit of each comparator, 2 x 29.9 fF x 0.5 V = 29.9 fC onto the model's 100 pF, a step of 0.30 mV, and it decays with 50 ohm x 100 pF = 5 ns, so it takes 5 ns x ln(0.35 / 0.05) = 9.7 ns to fall from the measured peak to 0.05 mV. The testbench reads 0.34 mV to 0.38 mV and 9.5 ns to 9.8 ns; the plate switches' own capacitance and the gate holds add to the 0.30 mV. The inputs recover within 2.6 ns of the start of P1. VCM carries the gates' hold current in P1. After P1 the comparators load neither the references nor the inputs, because the plates are shorted among themselves.

The two comparators draw 0.030 mA to 0.036 mA, against the 0.01 mA of the architecture's estimate. By hand, the devices whose gates are driven inside the cell (all but those on the ports and the supplies) hold 141.5 um2 of gate per comparator, 0.42 pF at the thick oxide's 2.98 fF/um2 (toxe 11.6 nm in the kit's models). Each of these nodes is charged from VDD about once a cycle, so the two comparators draw 2 x 0.42 pF x 3.3 V x 10 MHz = 0.028 mA for their gates alone, and about twice that with the drains' junctions and overlaps. The testbench's 0.030 mA to 0.036 mA lies between the two. The gate area comes from the flattened build/stage/comparator.spice, summed once by a short script that is not committed. The sizing takes the 0.036 mA (Stage sizing).

Run time
~~~~~~~~

One run of the offset testbench takes 38 s of one core at tt on an idle machine, 28 s of it in its ten transients and most of that in the models' evaluation, so its 45 runs (five corners and 40 samples) cost about 28 core-minutes. The decision testbench takes 132 s at tt, about 11 core-minutes at five corners (both timed with ``ngspice -b`` on the decks that signoff wrote, 2026-12-21). In ``signoff run signoff/mdac.toml --only spec -j 6`` on 8 cores (2026-12-21) the 45 offset runs took 1665 s and the five decision runs 588 s, summed over the runs, and the whole spec step 664 s wall. The comparator raised the mdac sign-off from 19 to 50 core-minutes in CI (CI time).

Not met or not done
-------------------

- The cell is not drawn. Its five rows are met on the schematic only. With its drawn parts it fails the threshold and offset rows (see the top of these notes).
- The latch is a double-tail latch, not the StrongARM that the issue names, because ``differential_pair`` can't place the StrongARM's NMOS cross-coupled pair (see Latch).
- Each side's threshold network is its own common-centroid array, not one array for both sides, because ``capacitor_array`` places at most one bank of odd count (see Threshold network).
- The sampling sequence differs from the interface's description (see Threshold network). The ports are unchanged, and P2 and P2B are unused inside the cell.
- The decision time is read at 1 mV from the ideal threshold, on the schematic. Inputs nearer the trip point decide later, which only shortens the settling of a residue that stays in range.
- The stage's supply budget closes at 1.495 mA with the measured currents of the comparators, the clock phases and the decision logic, a margin of 0.005 mA (Stage sizing).
- The hand estimate leaves out the switches' mismatch and reads 15 % below the sampled sigma.
