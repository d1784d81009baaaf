Stage sizing
============

The capacitors, the input pair and the OTA currents of the stage are derived from its error model by ``sizing/size_stage.tcl``. The script reads its inputs from ``sizing/inputs.tcl``. These are the specification's numbers, which a test holds to the locked limits, and our design choices, each with a short comment. The MIM mismatch coefficient is not an input. The script reads it from the kit's model files under PDK_ROOT on every run. It writes ``sizing/stage.param`` for ngspice and ``sizing/stage.tcl`` (the dict ``stage_sizing``) for the cell scripts. Both files are committed, and the tests regenerate them and fail when the committed copies differ.

The comparator thresholds and the RSD offset tolerance are derived in the same run from the RSD equations of the pipeline thesis (SCALES, a pipeline ADC simulator for space video conversion). Every bench or check that needs a threshold or the tolerance must take it from ``sizing/stage.param`` or ``sizing/stage.tcl``. A test recomputes both from the equations and scans benches/, checks/, analysis/, schematics/, cells/ and views/ for any file that sets them itself.

Every figure below comes from ``tclsh sizing/size_stage.tcl`` on the committed inputs with PDK_ROOT=/opt/pdk, run on 2026-12-21, unless it names another run.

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
     - 2.54 pF nominal, 2.86 pF high
     - The next stage's Cs + Cf and its comparators' 8 units of 30 fF, plus 0.33 pF for the OTA's own output capacitance, which the starting size left out. The OTA schematic reads 0.326 pF per output at ss_hot (drains, CMFB sense capacitor and 20 fF of wiring estimate), ``out_cap_ff`` of the gain testbench, which drives an AC current into the outputs at 100 MHz and takes its own load off (``signoff sim signoff/mdac.toml ota_gain --schematic``, 2026-12-20). The input was 0.15 pF before that run.
   * - Input pair
     - L = 1 um, W about 200 um
     - L = 1 um, W = 190.8 um (191 um drawn)
     - gm/Id of 10 at ss, 125 C needs 1.198 uA/um. Going from 10 to 12 would save 5 % of the current and widen the pair by 69 % (a sweep of the gm/Id input with the script's own procs).
   * - Cp
     - about 0.3 pF, 0.27 pF of it gate
     - 0.382 pF, 0.352 pF of it gate
     - Cgg is 1.846 fF/um at ss, 125 C in the device run.
   * - Feedback factor f
     - about 0.43
     - 0.419 nominal, 0.427 high, 0.409 low
     - A little lower. The wider pair's gate outweighs the smaller capacitors.
   * - Effective load in P2
     - about 2.95 pF
     - 3.51 pF at high capacitance
     - The kit's high corner raises both the MIM density (2.23 fF/um2) and the edge offset (0.245 um), so a 7.7 um unit grows by 14.2 %, not 11 %. The output capacitance above adds the rest.
   * - Start of P2
     - zero, from the output reset
     - 0.642 of an opposite previous residue at high capacitance (0.633 nominal, 0.622 low)
     - The next stage's Cs and Cf still hold our previous residue and share it with our reset output (see below). The largest step is 2.284 V, from 1.284 V (0.642 of the 2.0 V clip) after an over-range input to the -1.0 V residue of a full-scale sample.
   * - Delay from CLK to P2
     - 1.5 ns, the non-overlap alone
     - 6.79 ns (input)
     - The clock generator's ``clk_to_p2_ns`` on its schematic at ss_hot, the worst of the five corners (``signoff run signoff/mdac.toml --only spec``, 2026-12-21). It holds P1E's lead, the edge of P1 and the gap before P2 (Clock phases and decision logic, Timing).
   * - Decision time
     - 3.0 ns, assumed for regeneration, decode and sub-DAC drive
     - 2.89 ns (input)
     - From P2 rising to the applied sub-DAC control, the worst over the five corners of the later of the comparator's ready and P2, plus the decision logic's delay from it. At ss_hot ready comes 6.818 ns after CLK at 1 mV of overdrive and the control 2.857 ns later, 9.675 ns after CLK (``signoff run signoff/mdac.toml --only spec``, 2026-12-21; Comparator, Decision time).
   * - Closed-loop time constant
     - at most 4.3 ns
     - 3.59 ns
     - Slewing is modelled (13.9 ns at the 2.284 V step) and only the delay from CLK to P2 (6.79 ns) and the decision (2.89 ns) are taken off, so 26.4 ns of linear settling remain from 0.468 V to 0.3 mV (7.4 time constants).
   * - gm per input device
     - about 1.6 mS
     - 2.29 mS at 125 C
     - Follows from the time constant.
   * - Input device current
     - about 170 uA
     - 228.6 uA
     - Follows from the time constant and gm/Id. A start of P2 from zero would ask for 171.3 uA (see Start of the amplify phase).
   * - OTA currents
     - tail 0.34 mA, two folding branches of 0.34 mA, 1.0 mA total
     - tail 457 uA, folding sources 514 uA each, output branches 286 uA, 1.029 mA total
     - The VDD current of the folded cascode is that of its two folding sources. Each carries one input device and one output branch, and the branch is 1.25 times the input device current, so it stays on while the pair is fully steered.
   * - gm/Id of the folding sources
     - 5.5 (former input)
     - 5.6 (input)
     - 5.59 on the OTA schematic at ss_hot (``signoff sim signoff/mdac.toml ota_operating_point --schematic --corner ss_hot``, 2026-12-20). It sets the sources' share of the OTA noise and their headroom (see Noise, supply and offset).
   * - DC gain at the swing ends
     - at least 72 dB
     - 72 dB (71.5 dB required)
     - Same. The 0.7 mV share at a 1.1 V residue and f = 0.409 asks for 71.7 dB, rounded up to a whole dB.
   * - Cs/Cf allowance, systematic
     - 0.04 %
     - 0.02 %
     - The 0.15 mV share over the largest distance of Vin from D Vref with ideal thresholds, 0.75 V. The share was halved to make room for the random term (see below).
   * - Cs/Cf mismatch, random
     - not budgeted
     - 0.0909 % at 3 sigma (sigma 0.0303 % at the low corner, 0.0299 % nominal)
     - The kit's coefficient of 4.7e-3 um over 8 units of 7.7 um a bank.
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
     - 1.495 mA
     - OTA about as estimated, clock phases, decision logic and comparators as measured on their schematics, other currents as estimated by the architecture of the stage.

The sizing now asks 228.6 uA per input device and a pair of 191 um. The OTA schematic sets its currents in whole mirror ratios of a 30 uA unit and carries 194 uA per input device at tt with a pair of 160 um (OTA notes, Devices). Its own step row reads the error 40.21 ns after the step, the settling time that the sizing left before it took the comparator's measured decision time (it now leaves 40.32 ns), and gives at most 0.537 mV (ss_hot, ``signoff sim signoff/mdac.toml ota_step --schematic``, 2026-12-21; 0.117 mV at 45.5 ns before the clock was measured), against the budget's 0.3 mV settling share for the largest step. The step that the row runs (1.85 V) is smaller than the sizing's largest step, the recovery step of 2.29 V, so the recovery case is left to the stage's overload row (overload_recovery). The OTA has not been resized for the measured clock yet. It carries 15 % less than the sizing's current, and its settled step error at ss_hot is above the budget's settling share, which the stage's residue row will hold.

Residue budget
--------------

The budget shares of the architecture of the stage are kept, except the systematic ratio share, which we halved for the random mismatch (see below). Each share only sets a derived value at its own peak. The gain share sets the DC gain at the ramp ends, the settling share sets the OTA current at the largest step, and the ratio share sets the systematic Cs/Cf allowance just above +Vref/4. The random Cs/Cf mismatch is not a share. It follows from the kit and the drawn unit, and it is added at every point. The script then sums the terms at every input on a 1 mV grid over the ramp (-1.05 V to +1.05 V), for every decision that a threshold error of up to 50 mV allows, and adds the 0.3 mV reserve to the worst sum (design review of the stage plan, O3). It sums the full-scale sample after an over-range input the same way against the recovery row (2.0 mV) with the same reserve. The run stops with an error that names the point when either total exceeds 2.0 mV.

.. list-table:: Residue error terms at selected points (mV)
   :header-rows: 1

   * - Vin, D
     - Finite gain
     - Settling
     - Cs/Cf, systematic
     - Cs/Cf, random
     - Injection and reference
     - Sum
   * - ±0.20 V, ±1 (threshold 50 mV early, worst)
     - 0.368
     - 0.037
     - 0.160
     - 0.727
     - 0.400
     - 1.693
   * - +0.2625 V, +1 (nearest ramp level)
     - 0.292
     - 0.028
     - 0.148
     - 0.670
     - 0.400
     - 1.538
   * - +0.30 V, 0 (threshold 50 mV late)
     - 0.368
     - 0.037
     - 0.060
     - 0.273
     - 0.400
     - 1.138
   * - ±1.05 V, ±1 (ramp ends)
     - 0.676
     - 0.108
     - 0.010
     - 0.045
     - 0.400
     - 1.239
   * - ±1.00 V, ±1 after an over-range input (recovery row)
     - 0.614
     - 0.300
     - 0
     - 0
     - 0.400
     - 1.314

The budget closes. The worst point is at ±0.20 V with D = ±1, where a comparator 50 mV early leaves |Vin - D Vref| at 0.80 V and both Cs/Cf terms peak. The total with the reserve is 1.993 mV against 2.0 mV. The sum of the ramp's peaks would be 2.071 mV. The recovery sample totals 1.614 mV with the reserve. The rows other than the worst point and the recovery sample were evaluated with the script's own procs at the committed result.

Signs are taken at their worst. The finite gain and settling errors both pull the residue towards zero, and the Cs/Cf, injection and reference terms can have either sign. Settling at every ramp point starts from the largest residue of the opposite sign (see below).

The budget does not carry the OTA's settled step error yet. On the OTA schematic the flip-around step settles 0.90 mV to 1.25 mV short of a 1.1 V output (``static_error_mv`` of ota_step, whole ``signoff run signoff/mdac.toml`` of 2026-12-20). That is 1.3 to 1.8 times the budget's gain term at the same output (0.676 mV, the finite gain term of the ramp ends above). tests/sizing.test holds this as the listed miss sizing-gain-term-covers-ota, and the OTA notes give the cause (Not met or not done).

Random Cs/Cf mismatch
~~~~~~~~~~~~~~~~~~~~~

The kit's cap_mim_m3_1 gives each unit C = ca (w + dw)(l + dw)(1 + AGAUSS k / sqrt((w + dw)(l + dw) mult)) with the sides in um. The script finds this term in the subcircuit in ``models_capacitors.spice``, takes the name of its coefficient (sw_mm_cmim) and reads the value, 4.7e-3, from ``models_global.spice`` of the kit named by the input ``kit name`` (sky130A) under PDK_ROOT. A missing PDK_ROOT, kit, model file, term or coefficient stops the run with an error that names it, and so does a coefficient that is not a single positive number or is set twice.

Every unit is drawn on its own, so a bank of n units has a relative sigma of k / (side + dw) / sqrt(n), and Cs/Cf of two 8-unit banks has sqrt(2) times that:

- nominal (dw = 0.15 um): 4.7e-3 / 7.85 x sqrt(2 / 8) = 0.0299 %
- high capacitance (dw = 0.245 um): 0.0296 %
- low capacitance (dw = 0.055 um): 0.0303 %

The budget takes the largest, at the low corner, so the random term is 0.0909 % at 3 sigma and costs 0.727 mV at |Vin - D Vref| = 0.80 V. With the former 0.04 % systematic allowance the worst point would sum to 1.853 mV, 2.153 mV with the reserve.

We re-closed the budget by halving the systematic ratio share from 0.3 mV to 0.15 mV, which moves the systematic Cs/Cf allowance from 0.04 % to 0.02 %. The allowance is rounded down to whole 0.01 %, and 0.02 % is the largest that closes. The primitive's cap_stage (8-unit banks of 8 um) reads -0.007 % to -0.001 % after extraction (Primitive notes, capacitor_array, Ratio, whole primitives run of 2026-12-20), which leaves room for the stage's own routes. The other allowances cost more:

- closing with the gain share alone takes it to 0.4 mV and the DC gain at the swing ends to 77 dB, against the 72 dB that design review B2 already found hard at ff_hot
- a larger unit lowers the random term only with the square root of the area, so halving it takes four times the capacitance and the OTA current with it

``sizing/stage.param`` carries both Cs/Cf figures (``ratio_allowance`` = 0.0002 and ``ratio_random`` = 0.000909). The stage's own Cs/Cf check must hold the extracted systematic ratio plus the random 3 sigma to their sum (design review of the stage plan, S4).

We compared the sigma once with a mismatch run in ngspice. ``sizing/mim_mismatch.sp`` draws 200 samples of two 8-unit banks of the kit's cap_mim_m3_1 at the drawn unit (``c_unit_side`` from ``sizing/stage.param``) at tt, with MC_MM_SWITCH=1, seed 11 and one thread. It includes the kit's parameter and model files with the switches of the tt_mm section, and it fails unless each bank's mean lies within 0.01 % of 8 units of the model's value (985.96 fF).

.. list-table:: Sigma of Cs/Cf at tt (%)
   :header-rows: 1

   * - Source
     - Sigma
     - Run
   * - The script, nominal corner
     - 0.0299
     - ``tclsh sizing/size_stage.tcl``, 2026-12-20
   * - ngspice, 200 samples, bank means 985.973 fF and 985.959 fF
     - 0.0295
     - ``OMP_NUM_THREADS=1 ngspice -b sizing/mim_mismatch.sp``, 2026-12-20
   * - ngspice, the same deck reading the kit's whole tt_mm section
     - 0.0295
     - the deck with its six model lines replaced by ``.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm``, 2026-12-20

The run reads 1.5 % below the script, inside the 5 % standard error of a sigma from 200 samples. Reading the whole tt_mm section gave the same draws and the same figures, so the deck's own includes change nothing. tests/sizing.test runs the deck, holds its sigma within 15 % of the script's, and checks that a dropped unit, a unit without its width and a run with mismatch off each stop it.

Start of the amplify phase
~~~~~~~~~~~~~~~~~~~~~~~~~~

Our outputs are shorted during P1, so the differential output is zero when P2 starts. At the same edge the next stage enters its own sampling phase, and its input switches connect the bottom plates of its Cs and Cf to OUTP and OUTN. Those capacitors still hold the residue that we gave the next stage one cycle earlier (design review of the stage plan, S2). Before the OTA can respond, charge is shared between two groups:

- the next stage's Cs + Cf (Cn, 1.972 pF nominal), at the previous residue Vprev
- our own output node at zero (Co, 1.143 pF nominal), which holds the next stage's comparator units (8 x 30 fF, whose bottom plates sat at VCM), the OTA's own output capacitance (0.33 pF) and Cf in series with Cs + Cp

Charge conservation gives Cn Vprev = (Cn + Co) Vstart, so Vstart = Cn / (Cn + Co) Vprev. Cn + Co is the effective load of eq. 4-24, so the fraction is (Cs + Cf) / Ceff of the stage itself, 0.633 nominal, 0.642 high and 0.622 low. Settling is sized at the high corner, and the script takes 0.642 there.

The worst previous residue has the opposite sign. Every ramp point therefore starts 0.642 x 1.1 V = 0.706 V on the far side of zero, and the largest ramp step is 1.806 V. After an input of 1.5 times full scale the output is taken to clip at 2.0 V differential (the input ``recovery clip_v``). That is the residue such an input asks for (2 x 1.5 V - 1 V), and the level at which the output clipped in design review R2. The full-scale sample that follows starts at 1.284 V and must reach -1.0 V, a step of 2.284 V.

The settling share is spent on this larger step. The model is unchanged, slewing at 2 I / Ceff until the error falls to 2 / (f gm/Id), then one pole. The input device current becomes 228.6 uA, 33.5 % above the 171.3 uA that the same inputs ask for with P2 starting from zero (the script with its start fraction held at zero and the residue limit lifted, in a scratch copy, 2026-12-21). The step alone accounts for 29.9 %, and the wider pair's gate, which lowers f and raises Ceff, for the rest. The sizing therefore asks the OTA for 1.029 mA (tail 457 uA, folding sources 514 uA each, output branches 286 uA), and 1.129 mA with the bias network against the OTA's own 1.2 mA row. A current sized on the ramp's largest step alone would leave the worst point at 1.751 mV, 2.051 mV with the reserve, so the recovery step is the one that sets the current.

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
     - 84.0
     - 30
     - 116.3
   * - high
     - 69.9
     - 78.3
     - 30
     - 109.2
   * - low
     - 80.1
     - 90.4
     - 30
     - 124.5

The OTA term takes the channel noise that the kit's models give (see Device noise run): 1.35 times 4kT gm for the NMOS pair and sinks, and 0.58 times 4kT gm for the PMOS folding sources. With the sources at gm/Id 5.6 and the sinks at 7.5, the sources and sinks add 1.48 times the pair's own noise power. The switch term is the architecture's estimate and will be replaced by the noise bench's hand terms (design review, B4).

We compared the OTA term once with the OTA's noise testbench on its schematic, ``signoff sim signoff/mdac.toml ota_noise --schematic`` on 2026-12-20, which keeps the saturated devices of ``ota`` in the amplify configuration with nominal capacitors. At ss_hot the testbench reads 95.2 uV at the input, 91.3 uV of it thermal. The former term, with a factor of 0.67 for every device and the sinks at gm/Id 4.5, gave 64.1 uV, a third below the testbench. The kit's thick-oxide NMOS has twice that channel noise, and the sinks were drawn at gm/Id 7.5, which is now the input. The term gave 85.4 uV with the former 0.15 pF at the outputs. The measured output capacitance raises Ceff, the wider pair lowers f, and the present term gives 84.0 uV, 12 % below the whole figure and 8 % below its thermal part. What it leaves out is the noise of the two cascodes and the flicker noise above 1 kHz.

The supply current is 1.029 mA for the OTA and 0.466 mA for the bias network, clock phases, logic, comparators and IBIAS, 1.495 mA against 1.5 mA. The clock phases and the decision logic take 0.32 mA of it, their worst measured currents with their testbench loads (0.262 mA and 0.058 mA at ff_hot, ``signoff run signoff/mdac.toml --only spec``, 2026-12-21), in place of the architecture's 0.10 mA, and the two comparators 0.036 mA, their worst measured current (0.0358 mA at ff_hot, the same run of 2026-12-21), in place of its 0.01 mA. The margin of 0.005 mA is very small, and the stage's supply row will read the whole stage.

Two saturated devices must fit on each side of the output swing (1.1 V to 2.2 V) at VDD = 3.0 V. With Vdsat = 2 / (gm/Id) the folding sources and their cascodes take 0.714 V of the 0.8 V above the swing, and the sinks with their cascodes take 0.533 V of the 1.1 V below it.

The OTA offset from the pair's mismatch (8.2 mV um per device) is 2.52 mV at 3 sigma at the input and 6.01 mV at the output. It is a constant shift of the residue, and half of it is taken out of the RSD tolerance, which leaves 247.0 mV for the comparators against their 50 mV limit.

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

The script also writes the plain 2-bit row (levels 0 and ±0.5 Vref, four codes), because the behavioural pipeline takes it as its last flash (Behavioural pipeline, The model).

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
   * - Random Cs/Cf error, 3 sigma
     - 3 k sqrt(G / n) / (side + dw) x abs(Vin - D Vref), k from the kit, n units in Cs
     - not in the thesis, the kit's cap_mim_m3_1 model
   * - Effective load in P2
     - Ceff = CL + Cf (Cs + Cp) / (Cs + Cf + Cp)
     - eq. 4-24
   * - Start of P2
     - (Cs + Cf) / Ceff times an opposite previous residue, or times the clip level after an over-range input
     - not in the thesis, charge sharing with the next stage's input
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
     - 2kT gamma_n n / (f Ceff G^2), n = 1 + (gamma_p gm sources + gamma_n gm sinks) / (gamma_n gm pair)
     - not in the thesis, one-pole closed-loop noise

Equation 4-37 adds the amplifier offset, thermal noise, jitter, finite gain and settling errors to the ideal residue. We carry its terms as follows:

- finite gain, settling and the systematic and random Cs/Cf errors are summed at each input point against the residue row, with the injection and reference shares, and at the full-scale sample after an over-range input against the recovery row
- the amplifier offset comes only from mismatch, which the residue row leaves out, so it is charged to the RSD tolerance instead
- thermal noise is an rms term and is summed in power against the noise row
- jitter belongs to the sampling clock of the pipeline tile and is left out

Input device run
----------------

gm/Id and the gate capacitance of the input device come from ``sizing/pair_device.sp``, run as ``ngspice -b sizing/pair_device.sp`` with one thread. It sweeps the current of one 10/1 um nfet_g5v0d10v5 finger at ss and 125 C, with the gate at VCM, the drain at 2.8 V and the body on VSS. The rows are copied into the inputs. The same deck with the corner changed to tt and ff read 1 % and 2 % higher gm/Id at 1 uA/um, so ss is the corner we size at. At -40 C the same deck gave a gm/Id of about 15 at 1.4 uA/um against 9.4 at 125 C, the fall that the architecture of the stage describes.

Device noise run
----------------

The channel noise factors come from ``sizing/device_noise.sp``, run as ``ngspice -b sizing/device_noise.sp`` with one thread on 2026-12-20. It holds one finger each of the input pair (10/1 um, source at 0.6 V, drain at 2.8 V), the sinks (6/2 um, drain at 0.58 V) and the folding sources (20/2 um PMOS, drain at 2.8 V) at ss and 125 C and steps each gate through five voltages. The factor is the thermal part of the drain current noise at 10 MHz over 4kT gm. The run stops when a finger is not at its drawn size or when part of its drain current misses the sense source.

.. list-table:: Channel noise factor at the inputs' gm/Id, ss and 125 C
   :header-rows: 1

   * - Finger
     - gm/Id
     - Factor
     - Input
   * - input pair, nfet_g5v0d10v5 10/1 um
     - 10
     - 1.356
     - gamma_n 1.35
   * - sink, nfet_g5v0d10v5 6/2 um
     - 7.5
     - 1.351
     - gamma_n 1.35
   * - folding source, pfet_g5v0d10v5 20/2 um
     - 5.6
     - 0.585
     - gamma_p 0.58

The factors are read between the two rows around each gm/Id. The same deck with the corner changed to tt and ff read the NMOS at 1.34 to 1.37 between gm/Id 6 and 11 and the PMOS at 0.58 to 0.59 between gm/Id 3.6 and 7, so the corner hardly moves them. tests/sizing.test runs the deck, holds the inputs within 1 % of its rows, and checks that a leak beside the pair finger and a pair finger without its width each stop it.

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
     - 2 x 1.1261 + 8 x 0.0351 + 0.33
     - 2.863 pF
   * - Cp
     - 0.03 + 1.846 x 190.84 / 1000
     - 0.382 pF
   * - f at high capacitance
     - 1.1261 / (2.2522 + 0.3823)
     - 0.427
   * - Ceff at high capacitance
     - 2.8631 + 1.1261 x 1.5084 / 2.6345
     - 3.508 pF
   * - Start fraction at high capacitance
     - 2.2522 / (2.2522 + 8 x 0.0351 + 0.33 + 1.1261 x 1.5084 / 2.6345)
     - 0.642
   * - Recovery step
     - 1.0 + 0.6420 x 2.0
     - 2.284 V
   * - Input device current
     - 3.508 pF / 40.32 ns x ((2.284 - 0.468) / 2 + ln(0.468 / 0.3 mV) / 4.274)
     - 228.6 uA
   * - Time constant
     - 3.508 pF / (0.4274 x 2.286 mS)
     - 3.59 ns
   * - DC gain at the swing ends
     - (1.1 / 0.7 mV - 1) / 0.4088
     - 71.7 dB, 72 dB
   * - Cs/Cf allowance, systematic
     - 0.15 mV / 0.75 V
     - 0.02 %
   * - Cs/Cf sigma, nominal and low capacitance
     - 4.7e-3 / 7.85 x sqrt(2 / 8), 4.7e-3 / 7.755 x sqrt(2 / 8)
     - 0.0299 %, 0.0303 %
   * - Random term at the worst point
     - 3 x 0.0303 % x 0.80 V
     - 0.727 mV
   * - Settling at the worst point
     - 0.468 x exp(-(40.32 ns - (0.6 + 0.642 x 1.1 - 0.468) / 130.4 V/us) / 3.589 ns)
     - 0.037 mV
   * - Worst point
     - 0.6 / (1 + 0.4088 x 3981) + 0.037 + 0.0002 x 800 mV + 0.727 + 0.4
     - 1.693 mV
   * - Recovery sample
     - 1.0 / (1 + 0.4088 x 3981) + 0.3 + 0.4
     - 1.314 mV
   * - Sampled noise, nominal
     - sqrt(2kT / 1.972 pF)
     - 74.7 uV
   * - OTA noise, nominal
     - sqrt(2kT x 1.35 x (1 + (0.58 x 5.6 x 2.25 + 1.35 x 7.5 x 1.25) / 13.5) / (0.4188 x 3.115 pF x 4))
     - 84.0 uV
   * - OTA offset at the output
     - 3 x sqrt(2) x 8.2 / sqrt(190.84) / 0.4188
     - 6.01 mV
   * - Supply current
     - 4.5 x 228.6 uA + 0.466 mA
     - 1.495 mA

Each limit also has a case just past it and one just inside it, and missing, garbled, unknown and misordered inputs must each stop the run with an error that names the input. The random term is pushed 1 uV past and 1 uV inside the residue limit through a scratch copy of the kit with the coefficient scaled, and the recovery sum against a recovery limit 1 uV below and above it. Made-up kit roots in tests/cases/sizing_kit hold a garbled, a missing and a repeated coefficient, a MIM model without its mismatch term and a kit without its global model file, and the kit name nokit stands for a kit that is not there.

Running
-------

``make sizing`` writes build/sizing, and ``make test`` runs it before tests/sizing.test, which compares build/sizing and a fresh run with the committed files. Both need PDK_ROOT, because the kit's mismatch coefficient is read on every run. After a change to the inputs or to the kit, ``tclsh sizing/size_stage.tcl`` rewrites the committed files in sizing/.
