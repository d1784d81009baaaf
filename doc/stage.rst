MDAC stage
==========

The stage (``mdac_stage``, schematics/mdac_stage.spice) is the fully differential 1.5-bit flip-around MDAC of the architecture of the stage. It samples the input on Cs and Cf of each side in P1, decides D with two comparators, and in P2 flips Cf around the OTA while the decision logic connects Cs to VREFP, VREFN or across to the other side. The cell holds the stage's own cells (``ota``, two ``comparator``, ``clock_phases`` and ``decision_logic``) and parts that the primitives draw (cells/stage_parts.tcl and cells/primitive_sizes.tcl), and no ideal element. ``make layouts`` assembles it into build/stage/mdac_stage.spice with 2251 transistors and 208 MIM units. The stage is not drawn yet, so its rows are judged on the schematic (items ROW/schematic).

Design
------

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 3.3 V and ground. VSS is the only substrate net
   * - INP, INN
     - input
     - differential input, common mode VCM, full scale 2 Vpp differential
   * - OUTP, OUTN
     - output
     - differential residue, the OTA outputs
   * - FBP, FBN
     - input
     - feedback side of the flip switches, joined to OUTP and OUTN by every testbench but the loop-gain testbench
   * - VREFP, VREFN, VCM
     - input
     - 2.15 V, 1.15 V and 1.65 V, each from the testbenches' reference model (50 ohm and 100 pF)
   * - IBIAS
     - input
     - 10 uA sunk by the OTA's bias
   * - CLK
     - input
     - 10 MHz, 50 % clock. High is P1, and its falling edge starts P2
   * - D1, D0
     - output
     - decision code 00, 01, 10 for D = -1, 0, +1 (Table 4-1 of the pipeline thesis), valid in P2

Schematic
~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Instances
     - Cell or part
     - Nets
     - Function
   * - XCLOCK
     - clock_phases
     - CLK to P1, P1B, P1E, P1EB, P2, P2B, LATCH
     - phases of every switch and the comparators' latch clock
   * - XARRAY
     - stage_array, capacitor_array with banks CSP, CFP, CSN, CFN of 8 units of 7.7 um
     - top plates SUMP and SUMN, bottom plates BSP, BFP, BSN, BFN
     - Cs and Cf of both sides in one common-centroid array with a dummy ring
   * - XSAMPLECSP, XSAMPLECFP, XSAMPLECSN, XSAMPLECFN
     - stage_input_switch, 20/50 um
     - INP to BSP and BFP, INN to BSN and BFN, on P1
     - bottom-plate sampling
   * - XTOPP, XTOPN
     - stage_reset_switch, 10/20 um
     - VCM to SUMP and SUMN, on P1E
     - top plates at VCM in P1, released first
   * - XFLIPP, XFLIPN
     - switch_cmos_w40, 40/100 um
     - FBP to BFP, FBN to BFN, on P2
     - Cf flipped onto the outputs
   * - XPLUSP, XPLUSN, XMINUSP, XMINUSN, XZEROP, XZERON
     - switch_cmos_w40
     - BSP and BSN to VREFP or VREFN on PLUS and MINUS, BSP to BSN on ZERO
     - sub-DAC
   * - XOTA
     - ota
     - INP SUMN, INN SUMP, CMFB_OUT and CMFB_IN joined on CMFB
     - folded cascode with switched-capacitor CMFB
   * - XSHORT
     - stage_reset_switch
     - OUTP to OUTN, on P1E
     - output short through P1
   * - XHIGH, XLOW
     - comparator
     - INP, INN, and REFA, REFB on VREFN, VREFP (upper) or VREFP, VREFN (lower)
     - decisions against +Vref/4 and -Vref/4
   * - XDECIDE
     - decision_logic
     - comparators' pairs and readies, P1, P2 to D1, D0, PLUS, MINUS, ZERO and complements
     - code and sub-DAC controls

SUMP carries Cf from OUTP in P2, so it goes to the OTA's inverting input (its INN), and SUMN to INP. ZERO joins the Cs plates through two switches of opposite sense, so that both plates carry the same dummies. That also gives each control two switch_cmos_w40, the load that the decision logic was designed for.

Both plates of each side follow the input through a switch of their own. A single switch per side would need a second switch in series to part Cs from Cf in P2. Each plate's switch is half of switch_cmos_w40 (finger width 5 um in place of 10 um, the same finger counts), so each sees the on-resistance times capacitance of switch_cmos_w40 into 2 pF, the case that finding R1 sized. The half switch into 1 pF reads HD3 of -79.90 dBc at ss_cold and -77.38 dBc at tt at 4.77 MHz, against -70 dBc (``analysis/switch_distortion.py run --netlist build/schematic/stage_input_switch.spice --cell stage_input_switch --load 1e-12``, with ``--process tt --temp 27`` for tt, 2026-12-21), where switch_cmos_w40 into 2 pF reads -76.13 dBc and -78.70 dBc.

Switch sizes
~~~~~~~~~~~~

A switch that is on in P2 sits in series with a capacitor of the feedback network, about 0.6 pF (Cs in series with Cf + Cp, or the reverse). Its on-resistance times that capacitance delays the settling by that time, and the residue error grows by exp(R C / tau) against the closed-loop time constant tau of 3.59 ns (Stage sizing, Derived values). We hold R C below 3 % of tau at every corner and level, which takes switch_cmos_w40 for the flip and sub-DAC switches. A switch of half that size would double the share, and switch_cmos_w4 (about 1 to 2 kohm) would cost a factor of 1.3 on the settling error. The switches of P1 have the whole of P1, about 44 ns, to settle the sampled network, and only the input switches' nonlinear resistance matters there (finding R1). The reset switches at VCM see no signal swing, so a small CMOS switch does.

.. list-table:: On-resistance on the schematic netlists, input 1.15 V to 2.15 V, five corners (scratch ngspice run of the switch testbench's method, 2026-12-21)
   :header-rows: 1

   * - Switch
     - Part, W NMOS/PMOS (um)
     - On-resistance (ohm)
     - Capacitance it drives
     - R C, worst (ns)
     - Share
   * - flip, sub-DAC
     - switch_cmos_w40, 40/100
     - 64 to 171
     - about 0.6 pF in series in P2
     - 0.10
     - 2.9 % of tau
   * - input
     - stage_input_switch, 20/50
     - 129 to 348
     - 1 pF, one plate
     - 0.35
     - tracking as switch_cmos_w40 into 2 pF
   * - top plate, output short
     - stage_reset_switch, 10/20
     - 348 to 647 at VCM
     - 2 pF of the side (top plate), 0.3 pF (outputs)
     - 1.3
     - 3 % of P1

Next stage's load
~~~~~~~~~~~~~~~~~

``stage_load`` (schematics/stage_load.spice) stands for the input of the next stage on OUTP and OUTN in every stage testbench (finding S2 of the design review of the stage plan). It holds its own ``clock_phases``, which the testbench drives with the inverted clock, the same stage_array, input switches with their dummies and top-plate switches as the stage, and the input networks of both comparators: comparator_network arrays, comparator_sample switches for the gate holds and the input plates, and the comparator_short_input switches with the comparator's own six-gate delay and CLEAR gate. Its reference plates touch neither output and sit on VCM. Nothing of its amplify phase is there, so its Cs and Cf float between its sampling phases and still hold our previous residue when they close onto our outputs, while its comparator plates are shorted together as in the comparator. It holds 920 transistors and 144 MIM units.

Timing
------

The sequence follows the clock generator's edges (Clock phases and decision logic, Timing) and the comparator's decision (Comparator, Decision time). Times are from the CLK edge, best to worst over the five corners on the schematics, the worst at ss_hot.

.. list-table::
   :header-rows: 1

   * - Event
     - After the CLK edge (ns)
   * - CLK falls: P1E falls, top plates and outputs released
     - 0.59 to 0.90
   * - P1 falls, input switches open and the comparators' gates let go
     - 1.77 to 2.76
   * - the next stage's P1E and P1 rise, its plates close onto our outputs
     - 3.06 to 5.97
   * - P2 rises, Cf flipped and Cs joined across (ZERO)
     - 4.34 to 6.79
   * - comparators ready
     - 4.30 to 6.82
   * - decision applied (PLUS or MINUS)
     - at most 9.675
   * - residue read
     - 50
   * - CLK rises: P2 falls
     - 0.52 to 0.81
   * - P1E rises, top plates to VCM and outputs shorted
     - 3.06 to 4.79
   * - P1 rises, input switches close
     - 3.82 to 5.97

On the schematics the OTA therefore settles for at least 40.3 ns after the decision is applied, the time that the sizing takes (Stage sizing, Derived values). That holds for the schematics only, because the drawn logic parts lengthen CLK to P2. The next stage runs on its own phases from the inverted clock and samples only after our P2 has fallen and the flip switches have opened, so the value that it holds is not the 50 ns residue.

Results on the schematic
------------------------

The stage's testbenches (benches/mdac_residue.sp, mdac_conversion.sp, mdac_loopgain.sp, mdac_noise.sp, mdac_startup.sp) and its two faults are in signoff/stage.toml, which includes the mdac configuration. CI does not run them, because one corner of one testbench costs 2 to 18 minutes of one core (CI time). The figures below come from runs of these testbenches while they were still in signoff/mdac.toml, on 2026-12-21.

.. list-table:: Residue testbench, short form (``signoff run signoff/mdac.toml --only spec``)
   :header-rows: 1

   * - Corner
     - error_mv (row: at most 2.0)
     - recovery_error_mv (row: at most 2.0)
     - code_error_lsb (row: at most 1.0)
   * - tt
     - 1.096
     - 1.065
     - 0
   * - ss_cold
     - 0.885
     - 0.822
     - 0
   * - ss_hot
     - 1.906
     - 2.834
     - 0
   * - ff_cold
     - 0.96
     - 0.851
     - 0
   * - ff_hot
     - 1485
     - 1052
     - no value

At ff_hot the stage does not work in the residue testbench, and the cause is not known yet. At ss_hot the sample after the over-range input misses its row by 0.83 mV, and the residue itself holds with 0.09 mV to spare. The settling at ss_hot is the budget's tightest term, and the OTA carries 194 uA per input device where the sizing asks 228.6 uA (OTA notes).

.. list-table:: Conversion and loop gain
   :header-rows: 1

   * - Figure
     - Corner
     - Value
     - Row
   * - conversion.sndr_db, 17 samples in 8 cycles
     - tt
     - 64.19 dB (the ideal model 61.27 dB on the same record)
     - at least 58
   * - conversion.thd_db
     - tt
     - -71.0 dB
     - stretch
   * - conversion.sfdr_db
     - tt
     - 66.1 dB
     - stretch
   * - conversion.supply_ma
     - tt
     - 1.157 mA
     - at most 1.5
   * - loopgain.phase_margin_deg
     - ff_cold, ff_hot, tt, ss_cold
     - 83.9, 85.3, 85.6, 86.7 deg
     - at least 60
   * - loopgain.unity_gain_mhz
     - ff_hot to ss_cold
     - 32.3 to 52.8 MHz
     -
   * - loopgain.dc_gain_db
     - ff_hot to ss_cold
     - 63.2 to 66.0 dB
     -

The conversion figures come from ``signoff sim signoff/mdac.toml conversion --schematic --corner tt`` and the loop gain from ``signoff sim signoff/mdac.toml loopgain --schematic``, which gave no value at ss_hot.

Not met or not done
-------------------

- No stage row is judged in CI. The stage's testbenches cost more than the CI budget holds (CI time).
- The residue at ff_hot is broken and its cause is not known. The sample after an over-range input misses the 2 mV row at ss_hot (2.834 mV).
- The start-up row fails on the schematic at tt. After a supply ramp with no initial condition and CLK running, the output common mode does not stay within 10 mV of VCM up to the end of the run, and at the end of P2, where the testbench reads it, it settles above VCM by more than 10 mV.
- Noise has not been read on the stage. The conversion testbench was run at tt only, and the loop gain at four corners.
- The two faults are written but have not been run to a catch.
- The comparison of the residue with a hand calculation in each decision region, the stage's measured Cs/Cf, gain and offset, the 40-sample residue run and the plots of the residue and the spectrum are not done.
