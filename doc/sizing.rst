Stage sizing
============

The capacitors, the input pair and the OTA currents of the stage are derived from its error model by ``sizing/size_stage.tcl``. The script reads its inputs from ``sizing/inputs.tcl``. These are the specification's numbers, which a test holds to the locked limits, and our design choices, each with a short comment. It writes ``sizing/stage.param`` for ngspice and ``sizing/stage.tcl`` (the dict ``stage_sizing``) for the cell scripts. Both files are committed, and the tests regenerate them and fail when the committed copies differ.

The comparator thresholds and the RSD offset tolerance are derived in the same run from the RSD equations of the pipeline thesis (SCALES, a pipeline ADC simulator for space video conversion). Every bench or check that needs a threshold or the tolerance must take it from ``sizing/stage.param`` or ``sizing/stage.tcl``. A test recomputes both from the equations and scans benches/, checks/, analysis/, schematics/, cells/ and views/ for any file that sets them itself.

Every figure below comes from ``tclsh sizing/size_stage.tcl`` on the committed inputs, unless it names another run.

Derived values
--------------

We size settling at 125 C with the kit's high MIM corner, because gm/Id is lowest hot and high capacitance gives the largest Ceff / f. Noise is checked at every capacitor corner, and the low corner is the worst. The DC gain requirement uses the lowest feedback factor, which is at the low corner.

.. list-table::
   :header-rows: 1

   * - Item
     - Starting size
     - Derived
     - Reason for the difference
   * - Cs, Cf per side
     - 1.0 pF
     - 0.986 pF, 8 units of 7.70 um
     - A 75 uV share for sampled kT/C at 125 C asks for 1.955 pF per side. The unit side is rounded up to 0.05 um, which gives 74.7 uV.
   * - Load per output
     - 2.2 pF
     - 2.36 pF nominal, 2.68 pF high
     - The next stage's Cs + Cf and its comparators' 8 units of 30 fF, plus 0.15 pF of OTA drains and CMFB sense capacitors, which the starting size left out.
   * - Input pair
     - L = 1 um, W about 200 um
     - L = 1 um, W = 118 um (119 um drawn)
     - gm/Id of 10 at ss, 125 C needs 1.198 uA/um. Going from 10 to 12 would save 9 % of the current and widen the pair by 60 % (a sweep of the gm/Id input with the script's own procs).
   * - Cp
     - about 0.3 pF, 0.27 pF of it gate
     - 0.248 pF, 0.218 pF of it gate
     - Cgg is 1.846 fF/um at ss, 125 C in the device run, on a narrower pair.
   * - Feedback factor f
     - about 0.43
     - 0.444 nominal, 0.450 high, 0.437 low
     - Smaller Cp.
   * - Effective load in P2
     - about 2.95 pF
     - 3.30 pF at high capacitance
     - The kit's high corner raises both the MIM density (2.23 fF/um2) and the edge offset (0.245 um), so a 7.7 um unit grows by 14.2 %, not 11 %. The output capacitance above adds the rest.
   * - Closed-loop time constant
     - at most 4.3 ns
     - 5.18 ns
     - Slewing is modelled (7.7 ns) and only the non-overlap (1.5 ns) and the decision (3.0 ns) are taken off, so 37.8 ns of linear settling remain from 0.444 V to 0.3 mV (7.3 time constants).
   * - gm per input device
     - about 1.6 mS
     - 1.41 mS at 125 C
     - Follows from the time constant.
   * - Input device current
     - about 170 uA
     - 141 uA
     - Follows from the time constant and gm/Id.
   * - OTA currents
     - tail 0.34 mA, two folding branches of 0.34 mA, 1.0 mA total
     - tail 283 uA, folding sources 318 uA each, output branches 177 uA, 0.64 mA total
     - The VDD current of the folded cascode is that of its two folding sources. Each carries one input device and one output branch, and the branch is 1.25 times the input device current, so it stays on while the pair is fully steered.
   * - DC gain at the swing ends
     - at least 72 dB
     - 72 dB (71.1 dB required)
     - Same. The 0.7 mV share at a 1.1 V residue and f = 0.437 asks for 71.1 dB, rounded up to a whole dB.
   * - Cs/Cf allowance
     - 0.04 %
     - 0.04 %
     - Same. The 0.3 mV share over the largest distance of Vin from D Vref with ideal thresholds, 0.75 V.
   * - Device lengths
     - 2 um sinks, sources and cascodes, 1 um pair, 0.5 um switches
     - unchanged
     - The pair length must equal the device run's, which the script checks.
   * - Comparator threshold network
     - 4 units to the input, 1 to the reference
     - 4 and 1
     - 1 / 0.25, from the quantisation level.
   * - Supply current
     - about 1.2 mA
     - 0.86 mA
     - Smaller OTA, other currents as estimated by the architecture of the stage.

Residue budget
--------------

The budget shares of the architecture of the stage are kept, but each share only sets a derived value at its own peak. The gain share sets the DC gain at the ramp ends, the settling share sets the OTA current at the largest step, and the ratio share sets the Cs/Cf allowance just above +Vref/4. The script then sums the terms at every input on a 1 mV grid over the ramp (-1.05 V to +1.05 V), for every decision that a threshold error of up to 50 mV allows, and adds the 0.3 mV reserve to the worst sum (design review of the stage plan, O3). The run stops with an error that names the point when the total exceeds 2.0 mV.

.. list-table:: Residue error terms at selected points (mV)
   :header-rows: 1

   * - Vin, D
     - Finite gain
     - Settling
     - Cs/Cf
     - Injection and reference
     - Sum
   * - ±1.05 V, ±1 (worst)
     - 0.632
     - 0.300
     - 0.020
     - 0.400
     - 1.352
   * - ±0.20 V, ±1 (threshold 50 mV early)
     - 0.345
     - 0.097
     - 0.320
     - 0.400
     - 1.162
   * - +0.2625 V, +1 (nearest ramp level)
     - 0.273
     - 0.073
     - 0.295
     - 0.400
     - 1.041
   * - +0.30 V, 0 (threshold 50 mV late)
     - 0.345
     - 0.097
     - 0.120
     - 0.400
     - 0.962

The budget closes. The worst point is at the ramp ends, where the finite gain and settling terms peak together, and the total with the reserve is 1.652 mV against 2.0 mV. The sum of peaks would be 1.952 mV. The selected points other than the worst were evaluated with the script's own procs at the committed result.

Signs are taken at their worst. The finite gain and settling errors both pull the residue towards zero, and the Cs/Cf, injection and reference terms can have either sign.

Noise, supply and offset
------------------------

.. list-table:: Input-referred noise at 125 C (uV rms)
   :header-rows: 1

   * - Capacitance
     - Sampled kT/C
     - OTA in P2
     - Switches in P2
     - Total
   * - nominal
     - 74.7
     - 63.2
     - 30
     - 102.3
   * - high
     - 69.9
     - 58.9
     - 30
     - 96.2
   * - low
     - 80.1
     - 68.1
     - 30
     - 109.3

The OTA term assumes a channel noise factor of 0.67 for every device, and the folding sources (gm/Id 5.5) and sinks (gm/Id 4.5) add 1.8 times the pair's own noise power. The switch term is the architecture's estimate and will be replaced by the noise bench's hand terms (design review, B4).

The supply current is 0.636 mA for the OTA and 0.22 mA for the bias network, clock phases, logic, comparators and IBIAS, 0.856 mA against 1.5 mA.

Two saturated devices must fit on each side of the output swing (1.1 V to 2.2 V) at VDD = 3.0 V. With Vdsat = 2 / (gm/Id) the folding sources and their cascodes take 0.727 V of the 0.8 V above the swing, and the sinks with their cascodes take 0.889 V of the 1.1 V below it.

The OTA offset from the pair's mismatch (8.2 mV um per device) is 3.20 mV at 3 sigma at the input and 7.21 mV at the output. It is a constant shift of the residue, and half of it is taken out of the RSD tolerance, which leaves 246.4 mV for the comparators against their 50 mV limit.

RSD thresholds and offset tolerance
-----------------------------------

The thresholds are the quantisation levels of the 1.5-bit stage times Vref, +0.25 V and -0.25 V. The offset tolerance is 0.25 V, half the spacing of the levels. The script derives the 1.5, 2.5 and 3.5-bit stages and checks every row of Table 4-1, the plain 1, 2 and 3-bit rows included, before it sizes anything. A mismatch stops the run.

.. list-table:: Redundant stages against Table 4-1 (levels in units of Vref)
   :header-rows: 1

   * - Stage
     - B, r
     - Q
     - Codes
     - n max
     - Levels
     - Largest offset
     - Table 4-1
   * - 1.5 bits
     - 1, 1
     - 2
     - 3
     - 0
     - ±0.25
     - 0.25
     - equal
   * - 2.5 bits
     - 2, 1
     - 6
     - 7
     - 2
     - ±0.125, ±0.375, ±0.625
     - 0.125
     - equal
   * - 3.5 bits
     - 3, 1
     - 14
     - 15
     - 6
     - ±0.0625 to ±0.8125 in steps of 0.125
     - 0.0625
     - equal

The 3.5-bit row of Table 4-1 prints its fourth level as "±4375", which we read as ±0.4375. Table 4-1 has no offset column, so the largest offset is checked against half the spacing of the table's own levels.

Equations
---------

The thesis takes the equations of section 4, Errors in pipeline converters, Effect of the errors on a stage output and RSD digital error correction, from its reference [4], and the jitter and total SNR forms from its reference [18]. Our text copy of the thesis has lost both the equation images and the bibliography, so the title of [4] can't be given. We use the standard forms below. The RSD forms were written to reproduce Table 4-1 and are checked against every row of it.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Form used
     - Pipeline thesis, section 4
   * - Residue
     - Vres = (1 + Cs/Cf) Vin - (Cs/Cf) D Vref, Cs/Cf = G - 1
     - 1.5-bit stage, eq. 4-4 and 4-5
   * - Stage gain
     - G = 2^B
     - eq. 4-7 and the text beside it
   * - Quantisation levels
     - Q = 2^(B+r) - 1 - r
     - eq. 4-38
   * - Level positions
     - VQ,n = ±(2n + r) Vref / 2^(B+r)
     - eq. 4-39
   * - Range of n
     - 0 <= n <= 2^(B+r-1) - 1 - r
     - eq. 4-40
   * - Output codes
     - Q + 1
     - eq. 4-41
   * - Largest offset
     - r Vref / 2^(B+1), half the level spacing
     - eq. 4-42
   * - Amplifier offset at the output
     - Vos / f
     - eq. 4-13
   * - Finite gain error
     - Vres / (1 + f A)
     - eq. 4-14 to 4-16
   * - Feedback factor
     - f = Cf / (Cs + Cf + Cp)
     - eq. 4-17
   * - Cs/Cf error
     - (Cs/Cf - 1)(Vin - D Vref)
     - eq. 4-18
   * - Effective load in P2
     - Ceff = CL + Cf (Cs + Cp) / (Cs + Cf + Cp)
     - eq. 4-24
   * - Slewing
     - 2 I / Ceff, differential, until the error falls to 2 / (f gm/Id)
     - eq. 4-19 to 4-21
   * - Linear settling
     - tau = Ceff / (f gm), error e^(-t / tau) of the step left
     - eq. 4-22 to 4-27
   * - Sampled noise
     - 2kT / (Cs + Cf), differential
     - eq. 4-29
   * - OTA noise in P2
     - 2kT gamma n / (f Ceff G^2), n = 1 + (gm sources + gm sinks) / gm pair
     - not in the thesis, one-pole closed-loop noise

Equation 4-37 adds the amplifier offset, thermal noise, jitter, finite gain and settling errors to the ideal residue. We carry its terms as follows:

- finite gain, settling and the Cs/Cf error are summed at each input point against the residue row, with the injection and reference shares
- the amplifier offset comes only from mismatch, which the residue row leaves out, so it is charged to the RSD tolerance instead
- thermal noise is an rms term and is summed in power against the noise row
- jitter belongs to the sampling clock of the pipeline tile and is left out

Input device run
----------------

gm/Id and the gate capacitance of the input device come from ``sizing/pair_device.sp``, run as ``ngspice -b sizing/pair_device.sp`` with one thread. It sweeps the current of one 10/1 um nfet_g5v0d10v5 finger at ss and 125 C, with the gate at VCM, the drain at 2.8 V and the body on VSS. The rows are copied into the inputs. The same deck with the corner changed to tt and ff read 1 % and 2 % higher gm/Id at 1 uA/um, so ss is the corner we size at. At -40 C the same deck gave a gm/Id of about 15 at 1.4 uA/um against 9.4 at 125 C, the fall that the architecture of the stage describes.

Hand checks
-----------

Each derived figure is compared in tests/sizing.test with its own formula at the committed inputs, to 0.1 %. The figures it needs come from the checks before it.

.. list-table::
   :header-rows: 1

   * - Figure
     - Hand calculation
     - Value
   * - Cs + Cf target
     - 2 x 1.380649e-23 x 398.15 / (75 uV)^2
     - 1.955 pF
   * - Unit side and Cs
     - sqrt(1954.5 / 16 / 2.0) - 0.15 = 7.665, rounded up to 7.70 um, 8 x 2.0 x 7.85^2
     - 986.0 fF
   * - Cs at high capacitance
     - 8 x 2.23 x 7.945^2
     - 1126.1 fF
   * - Load at high capacitance
     - 2 x 1.1261 + 8 x 0.0351 + 0.15
     - 2.683 pF
   * - Cp
     - 0.03 + 1.846 x 118.03 / 1000
     - 0.248 pF
   * - f at high capacitance
     - 1.1261 / (2.2522 + 0.2479)
     - 0.450
   * - Ceff at high capacitance
     - 2.6831 + 1.1261 x 1.3740 / 2.5001
     - 3.302 pF
   * - Input device current
     - 3.302 pF / 45.5 ns x ((1.1 - 0.444) / 2 + ln(0.444 / 0.3 mV) / 4.504)
     - 141.4 uA
   * - Time constant
     - 3.302 pF / (0.4504 x 1.414 mS)
     - 5.18 ns
   * - DC gain at the swing ends
     - (1.1 / 0.7 mV - 1) / 0.4368
     - 71.1 dB, 72 dB
   * - Cs/Cf allowance
     - 0.3 mV / 0.75 V
     - 0.04 %
   * - Worst point
     - 1.1 / (1 + 0.4368 x 3981) + 0.3 + 0.0004 x 50 mV + 0.4
     - 1.352 mV
   * - Sampled noise, nominal
     - sqrt(2kT / 1.972 pF)
     - 74.7 uV
   * - OTA offset at the output
     - 3 x sqrt(2) x 8.2 / sqrt(118.03) / 0.4442
     - 7.21 mV
   * - Supply current
     - 4.5 x 141.4 uA + 0.22 mA
     - 0.856 mA

Each limit also has a case just past it and one just inside it, and missing, garbled, unknown and misordered inputs must each stop the run with an error that names the input.

Running
-------

``make sizing`` writes build/sizing, and ``make test`` runs it before tests/sizing.test, which compares build/sizing and a fresh run with the committed files. After a change to the inputs, ``tclsh sizing/size_stage.tcl`` rewrites the committed files in sizing/.
