OTA notes
=========

The stage's OTA (``ota``, schematics/ota.spice) is a fully differential folded cascode with an NMOS input pair, PMOS folding sources under PMOS cascodes, and NMOS cascoded sinks whose gates are driven by a switched-capacitor CMFB. It is a single stage, so the load capacitance sets the dominant pole and no compensation capacitor is needed. Every current and every cascode bias comes from the 10 uA that the cell sinks at IBIAS. The cell holds only instances of parts that the primitives draw (cells/stage_parts.tcl). ``make layouts`` writes their subcircuits to build/schematic/, and ``tclsh cells/schematics.tcl build`` puts them in front of the cell in build/stage/ota.spice.

The OTA is not drawn yet. Its six rows are held on the schematic (items ROW/schematic), with an estimate of the well and wiring capacitance placed by each testbench on the cell's nets. The sizes come from a design study of 2026-12-20, which ran on its own netlist of plain kit devices with junction areas and its own estimate of the layout capacitance. Every figure below is from runs of the committed OTA unless it names the study.

Design
------

Topology
~~~~~~~~

Each output swings from 1.1 V to 2.2 V, and two saturated devices must fit on each side of that swing at the lowest supply of 3.0 V (Stage sizing, Noise, supply and offset). A telescopic cascode would stack the input pair in the same branch as the output and leave no room for it. Folding the pair's current into a PMOS branch keeps the pair out of the output branch, and the input common mode (VCM, 1.65 V) is then free of the output's.

We use an NMOS input pair because it gives the gm that the stage sizing asks for with less gate area than a PMOS pair, and its gate is part of Cp and therefore of the feedback factor. The operating-point testbench reads 1.93 mS at ss_hot and 1.98 mS at ff_hot (``signoff sim signoff/mdac.toml ota_operating_point --schematic``, 2026-12-20). The sizing asked 1.92 mS when the OTA was sized, and 2.00 mS per device at 125 C once it took in the OTA's measured output capacitance. The OTA kept its 194 uA, because its own step row holds a wide margin (Results). Since it took in the clock generator's measured delay from CLK to P2 the sizing asks 2.29 mS (Stage sizing, Derived values), and the OTA has not been resized for that. With the inputs at 1.65 V the tail node sits at 0.47 V to 0.64 V over the corners, which leaves the tail 0.24 V to 0.31 V of margin.

The pair's drains (FOLDP and FOLDN) are the middle nets of the fold mirror's two output branches, which the mirror brings out as ports with ``taps on``. Each folding source carries 428 uA, of which 194 uA goes to its input device and 234 uA to the output branch, so the branch keeps about 40 uA when the pair is fully steered.

PMOS cascodes
~~~~~~~~~~~~~

Each PMOS cascode sits in its own n-well tied to its source, the folding node, which is the primitive's default for a PMOS cascode. This follows finding O1 of the design review of the stage plan, where a drain-to-well current at ff bypassed cascodes whose wells were on VDD. The design study also ran the cascodes with their wells on VDD (on its own netlist). There the gain fell at every corner, to 67.11 dB at worst, because the well's body effect raised the cascode's Vsg by about 0.1 V, which was taken from the folding source's margin.

The cascodes are 1.5 um long. The primitive draws a cascode with as many fingers as its bottom device, so only the cascode's length sets its gate area, which is most of the folding node's capacitance. The design study traded that length against the second pole on its own netlist:

.. list-table:: Fold cascode length, design study of 2026-12-20 (its own netlist)
   :header-rows: 1

   * - Cascode length
     - Gain at the swing ends, worst (dB)
     - Phase margin, worst (deg)
     - Second pole, worst (MHz)
   * - 1.0 um
     - 72.62 (ff_hot)
     - 79.20
     - 267.2
   * - 1.5 um (chosen)
     - 74.07 (ss_hot)
     - 72.24
     - 173.0
   * - 2.0 um
     - 70.13 (ff_hot)
     - 65.24
     - 121.9

With 2 um cascodes the gain fell at the two ff corners only. The study then held one 20 um pfet finger with 1.6 V across it and its well on its source, and read the well current as a share of the drain current against the drawn length. The current is not an ff effect of the device as such. It comes and goes with the length near the kit's bin edge at 2 um:

- at 1.8 um and 2.01 um it reaches 2 % to 4 % at tt and ss as well
- at exactly 2 um it shows only at ff (2.1 % to 3.4 %), which is what finding O1 saw
- at 1.0, 1.5, 2.5 and 3.0 um it stays below 0.03 % at every corner

A PMOS cascode length must therefore be chosen away from 1.8 um to 2.01 um, in the OTA and in the library's PMOS cascode mirrors. The folding sources are 2 um long with their well on VDD, but they see only about 0.45 V, where the study read less than 0.0002 % at every corner. On the committed schematic the operating-point testbench reads the cascodes' drain-to-well current (isub of the kit model) directly. At the 1.1 V end of the swing it is 0.011 % (ff_hot) to 0.078 % (ss_cold) of the cascode's current, and 0.30 % at ff, -40 C and 3.6 V (Crossings, OTA gain at ff, 3.6 V).

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 3.3 V (3.0 V to 3.6 V) and ground. VSS is the body of every NMOS
   * - INP, INN
     - input
     - gates of the input pair, the summing nodes of the flip-around network
   * - OUTP, OUTN
     - output
     - outputs, each from 1.1 V to 2.2 V around VCM
   * - IBIAS
     - input
     - 10 uA sunk by the cell. Its node is also the CMFB's reference voltage
   * - VCM
     - input
     - output common-mode level, 1.65 V
   * - P1, P1B, P2, P2B
     - input
     - clock phases of the CMFB switches and their complements. P1 is the sampling phase, P2 the amplify phase
   * - CMFB_OUT
     - output
     - common plate of the CMFB's sense capacitors
   * - CMFB_IN
     - input
     - gates of the NMOS sinks. Joined to CMFB_OUT in the stage and in every testbench but the two common-mode loop-gain benches

Parts
~~~~~

.. list-table:: Parts, cells/stage_parts.tcl
   :header-rows: 1

   * - Instance, part
     - Primitive
     - Parameters
     - Nets
   * - XPAIR, ota_pair
     - differential_pair
     - type n, w 10, l 1, fingers 16, pattern AABBBBAA
     - DA FOLDN, DB FOLDP, GA INP, GB INN, S TAIL
   * - XTAIL, ota_tail
     - current_mirror
     - type n, w 5, l 2, ratios {13}, unit_fingers 2, cascode off, interdigitated
     - REF TAILREF, OUT1 TAIL
   * - XFOLD, ota_fold
     - current_mirror
     - type p, w 20, l 2, cascode_l 1.5, ratios {14 14 1 1}, unit_fingers 2, taps on, interdigitated
     - REF VBP, BIAS VCP, OUT1 to OUT4 OUTP, OUTN, TAILREF, VCN, TAP1 FOLDP, TAP2 FOLDN
   * - XSINK, ota_sink
     - current_mirror
     - type n, w 6, l 2, ratios {11 11}, unit_fingers 4, reference none
     - REF CMFB_IN, BIAS VCN, OUT1 OUTP, OUT2 OUTN
   * - XBIAS, ota_bias
     - current_mirror
     - type n, w 6, l 2, ratios {3 2}, unit_fingers 2, cascode off, interdigitated
     - REF IBIAS, OUT1 VBP, OUT2 VCP
   * - XSTACKN, ota_stack_n
     - current_mirror
     - type n, w 6, l 20, cascode_l 2, ratios {1}, unit_fingers 4, reference none
     - every port on VCN
   * - XSTACKP, ota_stack_p
     - current_mirror
     - type p, w 20, l 10, cascode_l 1.5, ratios {1}, unit_fingers 2, reference none
     - every port on VCP
   * - XSENSE, ota_cmfb_sense
     - capacitor_array
     - unit 2, banks CCP and CCN of 8 units
     - CCP from CMFB_OUT to OUTP, CCN from CMFB_OUT to OUTN
   * - XREFRESHP, XREFRESHN, ota_cmfb_refresh
     - capacitor_array
     - unit 2, bank CR of 2 units
     - one per side
   * - XSWITCHP1 to XSWITCHN4, ota_cmfb_switch
     - sampling_switch
     - form cmos, w 1, fingers 2, p_fingers 2
     - eight, see CMFB

Devices
~~~~~~~

The figures are the quiescent point of the gain testbench at tt (outputs held at VCM), read by benches/ota_operating_point.sp (``signoff sim signoff/mdac.toml ota_operating_point --schematic``, 2026-12-20). The margin is Vds less Vdsat, both as magnitudes, at the quiescent point and at the swing end where it is smaller (one output at 2.2 V, the other at 1.1 V). The two bottom devices of the bias stacks are in triode by design.

.. list-table:: Devices at tt
   :header-rows: 1

   * - Part
     - Device
     - Type
     - Finger W (um)
     - Fingers
     - L (um)
     - Id (uA)
     - gm/Id (1/V)
     - Margin (V)
     - Margin, swing end (V)
   * - ota_pair
     - input device A (gate INP) or B (gate INN)
     - NMOS
     - 10
     - 16
     - 1
     - 193.9
     - 12.95
     - 2.211
     - 2.208
   * - ota_tail
     - reference, diode on TAILREF
     - NMOS
     - 5
     - 2
     - 2
     - 30.3
     - 5.38
     - 0.874
     - 0.874
   * - ota_tail
     - tail
     - NMOS
     - 5
     - 26
     - 2
     - 387.9
     - 5.35
     - 0.280
     - 0.280
   * - ota_fold
     - reference
     - PMOS
     - 20
     - 2
     - 2
     - 30.3
     - 6.49
     - 0.100
     - 0.100
   * - ota_fold
     - reference cascode
     - PMOS
     - 20
     - 2
     - 1.5
     - 30.3
     - 7.98
     - 0.736
     - 0.736
   * - ota_fold
     - folding source, FOLDP or FOLDN
     - PMOS
     - 20
     - 28
     - 2
     - 427.8
     - 6.53
     - 0.167
     - 0.164
   * - ota_fold
     - cascode to OUTP or OUTN
     - PMOS
     - 20
     - 28
     - 1.5
     - 233.8
     - 10.40
     - 1.073
     - 0.524
   * - ota_fold
     - source for TAILREF
     - PMOS
     - 20
     - 2
     - 2
     - 30.3
     - 6.49
     - 0.106
     - 0.106
   * - ota_fold
     - its cascode
     - PMOS
     - 20
     - 2
     - 1.5
     - 30.3
     - 8.09
     - 1.598
     - 1.598
   * - ota_fold
     - source for the VCN stack
     - PMOS
     - 20
     - 2
     - 2
     - 30.3
     - 6.49
     - 0.103
     - 0.103
   * - ota_fold
     - its cascode
     - PMOS
     - 20
     - 2
     - 1.5
     - 30.3
     - 8.04
     - 1.143
     - 1.143
   * - ota_sink
     - sink under OUTP or OUTN
     - NMOS
     - 6
     - 44
     - 2
     - 233.8
     - 9.57
     - 0.310
     - 0.309
   * - ota_sink
     - cascode from OUTP or OUTN
     - NMOS
     - 6
     - 44
     - 2
     - 233.8
     - 10.04
     - 1.030
     - 0.480
   * - ota_bias
     - reference, diode on IBIAS
     - NMOS
     - 6
     - 2
     - 2
     - 10.0
     - 9.90
     - 0.815
     - 0.815
   * - ota_bias
     - sink of the fold reference
     - NMOS
     - 6
     - 6
     - 2
     - 30.3
     - 9.90
     - 1.856
     - 1.856
   * - ota_bias
     - sink of the VCP stack
     - NMOS
     - 6
     - 4
     - 2
     - 20.1
     - 9.90
     - 1.563
     - 1.563
   * - ota_stack_n
     - bottom, in triode
     - NMOS
     - 6
     - 4
     - 20
     - 30.3
     - 1.88
     - -0.193
     - -0.193
   * - ota_stack_n
     - top, diode on VCN
     - NMOS
     - 6
     - 4
     - 2
     - 30.3
     - 8.53
     - 0.979
     - 0.979
   * - ota_stack_p
     - bottom, in triode
     - PMOS
     - 20
     - 2
     - 10
     - 20.1
     - 2.78
     - -0.086
     - -0.086
   * - ota_stack_p
     - top, diode on VCP
     - PMOS
     - 20
     - 2
     - 1.5
     - 20.1
     - 9.63
     - 1.018
     - 1.018

At the other corners the smallest margins are again the fold reference and the small folding sources of the bias, down to 0.085 V at ss_cold, and the folding sources of the signal path keep at least 0.140 V (ss_cold). The cascode squeezed at a swing end keeps at least 0.413 V (PMOS) and 0.308 V (NMOS), both at ss_hot.

The supply current is 0.976 mA at tt, of which 0.856 mA flows in the two folding sources and the rest in the bias (IBIAS 10 uA, fold reference 30 uA, tail reference 30 uA, VCN stack 30 uA, VCP stack 20 uA).

Bias
----

IBIAS enters the diode of ota_bias, whose two outputs sink 30 uA from the fold reference (VBP) and 20 uA from the VCP stack. The fold mirror then sends 30 uA into the tail's diode (TAILREF) and 30 uA into the VCN stack. Each branch is forced by an output of a mirror that the IBIAS current already runs, so the network has no state without current and needs no start-up circuit.

The cascode biases are wide-swing stacks. Each is a long bottom device in triode under a copy of the cascode at about the cascode's current density, with both gates and the drain on the bias net. The triode device sets how far the bottom devices of the mirrors sit from their rail, and the copy tracks the cascode's threshold, with the body effect for the NMOS. The design study tuned the stacks by the length of the bottom device (20 um for VCN and 10 um for VCP).

.. list-table:: Bias voltages at the quiescent point (V), ``signoff sim signoff/mdac.toml ota_operating_point --schematic``, 2026-12-20
   :header-rows: 1

   * - Net
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - VBP, gates of the folding sources
     - 2.003
     - 1.873
     - 2.088
     - 1.961
     - 2.178
   * - VCP, PMOS cascode bias
     - 1.710
     - 1.623
     - 1.738
     - 1.712
     - 1.829
   * - VCN, NMOS cascode bias
     - 1.596
     - 1.558
     - 1.711
     - 1.510
     - 1.657
   * - TAILREF, tail gate
     - 1.140
     - 1.190
     - 1.137
     - 1.132
     - 1.076
   * - IBIAS node, CMFB reference
     - 0.962
     - 1.043
     - 0.909
     - 0.988
     - 0.853
   * - CMFB for VCM at the outputs
     - 0.969
     - 1.050
     - 0.918
     - 0.995
     - 0.861
   * - tail node
     - 0.546
     - 0.473
     - 0.586
     - 0.527
     - 0.642
   * - folding node
     - 2.884
     - 2.943
     - 2.809
     - 2.943
     - 2.810
   * - drain of the sinks
     - 0.462
     - 0.375
     - 0.585
     - 0.380
     - 0.587
   * - VCN stack, middle node
     - 0.433
     - 0.351
     - 0.548
     - 0.357
     - 0.550
   * - VCP stack, middle node
     - 2.903
     - 2.959
     - 2.831
     - 2.960
     - 2.833

Through the cascodes, the triode devices hold the sinks' drains 0.37 V to 0.59 V above VSS and the folding nodes 0.36 V to 0.49 V below VDD over the corners.

CMFB
----

Cc (CCP and CCN, 8 units of 2 um each) joins each output to CMFB_OUT, and the refresh capacitor Cr (2 units per side) is switched by eight CMOS switches:

- in P2, Cr is charged to VCM on one plate and to the IBIAS node on the other
- in P1, Cr is put across Cc, from the output to CMFB_OUT, while the stage shorts the outputs

The outputs therefore see only Cc in the amplify phase, and the refresh happens while they are shorted. Cc is about 74 fF and Cr about 18.5 fF per side at the typical MIM corner, a ratio of 1/4 as in the design review of the stage plan (R4).

The CMFB's reference is the IBIAS node itself. The diode of ota_bias runs at nearly the sinks' current density (10 uA on 12 um against 234 uA on 264 um, at the same finger width and length), so its gate voltage is close to the gate voltage that the sinks need for their current. The loop settles where CMFB less the output common mode equals the IBIAS node less VCM, so the output common mode sits above VCM by the difference between the two gate voltages. The common-mode step testbenches pre-settle to that point and read it as 6.5 mV (ff_cold) to 9.3 mV (ss_hot) above VCM (``signoff sim signoff/mdac.toml ota_cm_step_amplify --schematic``, 2026-12-20).

Estimated layout capacitance
----------------------------

The primitives' subcircuits carry no junction areas, so the schematic has no drain junction capacitance. Until the OTA is drawn, every OTA testbench adds the same five capacitors on the cell's nets:

.. list-table::
   :header-rows: 1

   * - Element
     - Net
     - Value
     - What it stands for
   * - CWELLP, CWELLN
     - x1.foldp, x1.foldn
     - 214.6 fF each
     - the own n-well of a fold cascode and its wiring, the design study's estimate (0.12 fF/um2, Magic's sky130A area figure, over an island of 30 fingers of 20/1.5 um with its ring, 195 fF, and 20 fF of wiring)
   * - CWIREP, CWIREN
     - outp, outn
     - 20 fF each
     - output wiring
   * - CWIRECM
     - the CMFB net
     - 10 fF
     - CMFB wiring

The design study's netlist had junction areas on every finger, and its folding node read 1862 fF to 1906 fF against 1714 fF to 1749 fF here (below). The drawn cell will add that junction capacitance back, so the second pole on the schematic is the higher one.

The load capacitors of the testbenches are the sizing's load per output as it stood when the OTA was designed (2.07 pF low and 2.68 pF high), which held 0.15 pF for the OTA's own drains. The gain testbench now reads the OTA's own output capacitance, the bench load taken off, as ``out_cap_ff``: 317 fF (ss_cold) to 338 fF (ff_hot), 326 fF at ss_hot (``signoff sim signoff/mdac.toml ota_gain --schematic``, 2026-12-20). The sizing takes 0.33 pF from it, and its load per output now holds the OTA's capacitance in place of the 0.15 pF (Stage sizing). The testbenches keep their loads, so each holds the next stage's share plus 0.15 pF on top of the OTA's own capacitance, which makes them slightly pessimistic.

Results
-------

.. list-table:: OTA rows on the schematic, whole run of ``signoff run signoff/mdac.toml`` on 2026-12-20, the step row from ``signoff sim signoff/mdac.toml ota_step --schematic`` on 2026-12-21
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - Worst
   * - ota_gain, gain at the swing ends (dB)
     - at least 72
     - 76.99
     - 77.96
     - 74.03
     - 78.28
     - 74.23
     - 74.03
   * - ota_phase_margin (deg)
     - at least 60
     - 74.11
     - 72.87
     - 75.53
     - 72.97
     - 75.54
     - 72.87
   * - ota_step_error at 40.21 ns (mV)
     - at most 1
     - 0.048
     - 0.014
     - 0.537
     - 0.011
     - 0.475
     - 0.537
   * - ota_cm_phase_margin_amplify (deg)
     - at least 60
     - 91.07
     - 91.34
     - 91.72
     - 90.75
     - 90.84
     - 90.75
   * - ota_cm_phase_margin_sampling (deg)
     - at least 60
     - 93.35
     - 93.29
     - 92.82
     - 94.77
     - 94.42
     - 92.82
   * - ota_supply (mA)
     - at most 1.2
     - 0.9766
     - 0.9755
     - 0.9779
     - 0.9766
     - 0.9792
     - 0.9792

All six rows are met. The gain is the same with OUTP at 2.2 V and at 1.1 V to the printed digit, because the schematic is symmetric. The gain row keeps 2.03 dB of margin at ss_hot and the phase margin 12.9 deg at ss_cold. Both are schematic figures with an estimated layout capacitance.

Folding node and second pole
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The gain testbench drives a differential AC current into FOLDP and FOLDN at 100 MHz, with the outputs on the gain bench's load, and reads the node's admittance. The capacitance is its imaginary part over omega (``fold_cap_ff``), and the second pole is its real part, mostly gm of the cascode, over 2 pi times that capacitance (``second_pole_mhz``). The crossover is the loop testbench's unity-gain frequency at the low capacitors.

.. list-table:: Folding node, whole run of ``signoff run signoff/mdac.toml`` on 2026-12-20
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - folding node capacitance (fF)
     - 1729
     - 1748
     - 1714
     - 1749
     - 1717
   * - second pole (MHz)
     - 225.0
     - 253.6
     - 194.2
     - 258.8
     - 197.5
   * - loop crossover (MHz)
     - 51.5
     - 63.1
     - 40.1
     - 64.0
     - 40.7

The second pole lies 4.0 to 4.9 times above the crossover at every corner. 215 fF of the folding node is the estimate above. In the design study most of the rest was the gate of the cascode (1.30 pF at tt on its netlist).

Comparisons
-----------

Gain against gm times Rout
~~~~~~~~~~~~~~~~~~~~~~~~~~

benches/ota_operating_point.sp holds the gain testbench's points (outputs at VCM and at each swing end, CMFB and the input found by the same bounded secant search), repeats its AC gain, and prints the gain computed by hand from the operating point beside it. Each output sees Rout = Rup || Rdown, with Rup = (1 + gm/gds) r + 1/gds of the PMOS cascode over r = 1/(gds of the folding source + gds of the input device), and Rdown the same for the NMOS cascode, gm + gmbs, over the sink. The hand gain is gm of the input device times Rout at the quiescent point. At a swing end the two outputs differ, and with the output common mode held by the CMFB the hand gain becomes (gm_A + gm_B) Rout_P Rout_N / (Rout_P + Rout_N).

The primitives write every finger as its own device (device A of the pair is the 16 lines XMA1, XMA2, XMA7 and so on), so the testbench reads one finger of each device and multiplies by its finger count. It also sums the currents of every node of the signal path and of both rails from those counts, drain-to-bulk current included, and voids its run when a node is more than 0.1 % out of balance, so a count or a name that no longer matches the netlist can't give a figure. The node balance read 0.00005 % at every corner in the run of the table below. The device names are those of the schematic, so this testbench runs only with ``--schematic``.

.. list-table:: Gain against gm Rout (dB), ``signoff sim signoff/mdac.toml ota_operating_point --schematic``, 2026-12-20
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - AC gain at the quiescent point
     - 78.38
     - 79.23
     - 76.06
     - 79.46
     - 76.20
   * - gm Rout by hand
     - 78.57
     - 79.44
     - 76.25
     - 79.66
     - 76.39
   * - hand figure over AC gain
     - 0.19
     - 0.21
     - 0.19
     - 0.20
     - 0.19
   * - share of the signal current that the folding node keeps
     - 0.18
     - 0.19
     - 0.19
     - 0.19
     - 0.19
   * - AC gain at the swing ends
     - 76.99
     - 77.96
     - 74.03
     - 78.28
     - 74.23
   * - hand figure at the swing ends
     - 77.33
     - 78.48
     - 74.32
     - 78.69
     - 74.48
   * - hand figure over AC gain
     - 0.35
     - 0.51
     - 0.29
     - 0.41
     - 0.25
   * - drain-to-well current of the cascode at the 1.1 V end (% of its current)
     - 0.034
     - 0.078
     - 0.018
     - 0.050
     - 0.011

- The hand Rout agrees with the gain testbench's AC output resistance (``r_out_ac_mohm``, whole run of ``signoff run signoff/mdac.toml`` on 2026-12-20) to 0.1 % at every corner (3.379 Mohm against 3.381 Mohm at tt).
- At the quiescent point the hand figure lies 0.19 dB to 0.21 dB above the AC gain. The hand formula sends the whole signal current of the input device into the cascode, but the folding node's own resistance r keeps a share of it. The loss is 20 log(1 + 1 / (gm r)) with gm of the cascode (``fold_loss_db``), 0.18 dB to 0.19 dB, and accounts for nearly all of the difference.
- At the swing ends the hand figure lies 0.25 dB to 0.51 dB above. The excess beyond the folding node's share grows with the drain-to-well current of the cascode whose output is at 1.1 V, and reaches 1.18 dB at ff, -40 C and 3.6 V, where that current is 0.30 % (Crossings, OTA gain at ff, 3.6 V). The current rises steeply with the cascode's source-drain voltage, so it acts like an output conductance that gds leaves out. We did not isolate it further.

Phase margin against overshoot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

benches/ota_overshoot.sp is the step testbench with the low capacitors of the loop testbench and a 20 mV differential step. It reads the largest output within 200 ns of the step against the level at 220 ns.

.. list-table:: Phase margin against overshoot, ``signoff sim signoff/mdac.toml ota_overshoot --schematic``, 2026-12-20
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - phase margin, whole run (deg)
     - 74.11
     - 72.87
     - 75.53
     - 72.97
     - 75.54
   * - overshoot of a two-pole loop with that margin (%)
     - 0.066
     - 0.29
     - 0.0005
     - 0.27
     - 0.0004
   * - overshoot of the 20 mV step (%)
     - 0
     - 0.016
     - 0
     - 0.010
     - 0
   * - settled step (mV)
     - 19.988
     - 19.989
     - 19.986
     - 19.989
     - 19.985

A margin of 73 deg to 76 deg asks for at most 0.3 % of overshoot in a two-pole loop, and the step shows at most 0.016 %, at the two cold corners where the margin is lowest. Both say that the loop is close to critical damping. An overshoot of 0 means that the output rose monotonically to the end of the window.

Common-mode margin against the common-mode step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

benches/ota_cm_step_amplify.sp and benches/ota_cm_step_sampling.sp run the switched-capacitor CMFB with 10 MHz clocks, from a DC point pre-settled at the CMFB's own equilibrium. They drive 2 uA into each output 5 ns into a phase of the fourth cycle and take the response as the difference of two runs, with and without the step, which removes the clock edges' own disturbance.

.. list-table:: Common-mode margin against the common-mode step, ``signoff sim signoff/mdac.toml ota_cm_step_amplify --schematic`` and ``ota_cm_step_sampling --schematic``, 2026-12-20
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - common-mode margin, amplify phase, whole run (deg)
     - 91.07
     - 91.34
     - 91.72
     - 90.75
     - 90.84
   * - common-mode crossover, amplify phase, whole run (MHz)
     - 5.30
     - 6.23
     - 4.34
     - 6.19
     - 4.28
   * - overshoot of the step, amplify phase (%)
     - -0.020
     - -0.017
     - -0.023
     - -0.017
     - -0.024
   * - rise from 10 % to 90 %, amplify phase (ns)
     - 31.3
     - 30.4
     - 32.0
     - 30.5
     - 32.0
   * - common-mode margin, sampling phase, whole run (deg)
     - 93.35
     - 93.29
     - 92.82
     - 94.77
     - 94.42
   * - common-mode crossover, sampling phase, whole run (MHz)
     - 27.6
     - 33.2
     - 22.5
     - 32.0
     - 21.5
   * - overshoot of the step, sampling phase (%)
     - -0.0016
     - -0.0007
     - -0.0025
     - -0.0010
     - -0.0030
   * - rise from 10 % to 90 %, sampling phase (ns)
     - 13.9
     - 11.7
     - 16.3
     - 12.5
     - 17.3

Both margins lie above 90 deg, where a two-pole loop has no overshoot, and neither step overshoots. The small negative figures are the response still rising at the end of the window, 42 ns after the step.

Noise
-----

The OTA's input-referred noise in the amplify phase comes from the ``ota_noise`` testbench. It holds the loop-gain testbench's DC point in the flip-around network with nominal capacitors (Cs = Cf = 0.986 pF, load 2.36 pF), runs .noise on the differential output from 1 kHz to 30 GHz, and divides the integrated output noise by the stage gain. That gain is the gain from a probe on the Cs bottom plates at 10 kHz times (Cs + Cf)/Cs, 1.9986 to 1.9990. The post script keeps every device of ``ota`` that is saturated. It leaves out the CMFB switches, whose thick-oxide devices the kit reads wrongly at near-zero drain-source voltage, the dummies and the six long devices of the cascode bias stacks, which sit in triode. Together they and the testbench's resistors add less than 0.7 uV at the input. No row reads the figure, so ``signoff run`` passes the testbench over, and a [[goal]] on the figure fails the run as not measured. It runs with ``signoff sim``.

.. list-table:: ``signoff sim -j 3 signoff/mdac.toml ota_noise --schematic``, 2026-12-20 (uV rms at the input)
   :header-rows: 1

   * - Corner
     - input_uv
     - Thermal
     - Flicker
   * - tt
     - 81.8
     - 77.9
     - 24.7
   * - ss_cold
     - 71.9
     - 68.2
     - 22.8
   * - ss_hot
     - 95.2
     - 91.3
     - 26.9
   * - ff_cold
     - 71.6
     - 67.8
     - 23.0
   * - ff_hot
     - 94.8
     - 90.8
     - 27.1

We compared the figure once with the sizing script's hand term at 125 C (Stage sizing, Noise, supply and offset). The former term, with a channel noise factor of 0.67 for every device and the sinks at gm/Id 4.5, gave 64.1 uV, 33 % below the testbench at ss_hot and 32 % below at ff_hot. The script's noise model was mended. It now takes the kit's factors from ``sizing/device_noise.sp`` (1.35 for the NMOS, 0.58 for the PMOS) and the sinks at their drawn gm/Id of 7.5, and gives 85.4 uV. That is 10 % below the whole figure at ss_hot and 6 % below its thermal part, and 9.9 % and 5.9 % below at ff_hot. At tt the term scaled to 27 C gives 74.2 uV against 81.8 uV (9.3 % below).

.. list-table:: Thermal noise by term at ss_hot, uV rms at the input
   :header-rows: 1

   * - Term
     - Testbench
     - Hand term, mended
     - Hand term, former
   * - input pair
     - 53.3
     - 54.4
     - 38.3
   * - folding sources (with six bias fingers of the same mirror)
     - 38.9
     - 39.6
     - 42.6
   * - sinks
     - 55.0
     - 52.6
     - 28.7
   * - fold cascodes
     - 19.1
     - not modelled
     - not modelled
   * - sink cascodes
     - 24.2
     - not modelled
     - not modelled
   * - bias (tail, bias mirror, cascode stacks)
     - below 0.001
     - not modelled
     - not modelled
   * - sum
     - 91.3
     - 85.4
     - 64.1

The former term was short for two reasons. The kit's thick-oxide NMOS reads twice the channel noise of 0.67, and the sinks run at gm/Id 7.5, not 4.5, so they carry about as much noise as the pair. The bias terms are common mode and cancel in the differential output. What the mended term still leaves out is the cascodes: the folding node and the sinks' cascode node pass their noise to the output above the closed-loop bandwidth. Without them the testbench reads 85.9 uV, against 85.4 uV by hand. The flicker noise adds 26.9 uV from 1 kHz up, most of it from the pair.

Not met or not done
-------------------

- The settled flip-around output falls short of its target, as the design study found on its own netlist. On the committed OTA, after the step from -0.75 V to +1.1 V, the output settles 0.90 mV (ss_cold) to 1.25 mV (ff_hot) below 1.1 V (``static_error_mv`` of the step testbench, whole run of ``signoff run signoff/mdac.toml`` on 2026-12-20). That is 1.75 to 1.98 times the 1.85 V step over f A, with f = 0.42 and the gain at the quiescent point, which is the form of the stage sizing's gain term. The loop testbench reads the divider from Cf's output side to the summing node as 0.19 to 0.22 at 10 Hz against 0.39 to 0.40 at 100 MHz (``feedback_10hz``, ``feedback_100mhz``, same whole run). Below the dominant pole the folding node swings with the output divided by the cascode's gain, and the input pair's gate-drain capacitance feeds that swing back to the summing node. With the 10 Hz divider in place of 0.42, the step over f A is 1.01 mV to 1.38 mV, and the settled error is 0.89 to 0.91 times that. The gain row does not see this, but the residue budget does. A larger cascode gain, for example gain boosting of the fold cascodes, would cut it.
- The common-mode loop is slow in the amplify phase, as the design study also found. Its crossover is 4.3 MHz to 6.2 MHz in P2 against 21.5 MHz to 33.2 MHz in P1, and its loop gain at 10 Hz is 24.5 dB to 29.7 dB in P2 against 48.5 dB to 51.0 dB in P1 (``cm_unity_gain_mhz`` and ``cm_loop_gain_10hz_db``, whole run of ``signoff run signoff/mdac.toml`` on 2026-12-20). A common-mode step takes 30 ns to 32 ns from 10 % to 90 % in P2 (Comparisons, Common-mode margin against the common-mode step). Cc (about 74 fF per side) is small against the sinks' gates, about 2 pF in the design study. No row holds common-mode settling, so its cost will first show in the stage's residue testbench.
- The layout capacitance is an estimate, the schematic has no junction capacitance, and no extraction was run. The second pole and the margin must be read again on the drawn cell.
- In the sampling-phase testbenches the stage's reset switch and the top-plate switches are 100 ohm resistors.
- Offset with mismatch, the crossings at 3.0 V and the start-up of the switched-capacitor CMFB have not been run.
- The step error is taken from a fixed bottom-plate step. The stage's own start of P2, at 0.68 of an opposite residue (design review of the stage plan, S2), is left to the stage's testbenches.
