Primitive notes
===============

Every primitive is a proc of the Tcl package ``kiesel`` under lib/. It takes a parameter dict, rejects an unknown key or a value out of range with an error that names the parameter, draws one cell in the open Magic session and writes the cell's subcircuit from its parameters. Lengths are given in um on the 5 nm grid. The signed-off sizes of each primitive are listed in cells/primitive_sizes.tcl, the parts of the stage's cells in cells/stage_parts.tcl, and ``make layouts`` builds both. signoff/primitives.toml runs drc, lvs and extraction on every one of them.

Devices are drawn as finger rows on Magic's thick-oxide layers (mvndiff, mvpdiff, mvpsd, mvnsd). Gates run vertically over one diffusion, and source and drain strips alternate between them. Each strip carries a contact row, li and a metal 1 strap over its whole width, and each gate has one poly contact above the row with a metal 1 stub up to its bus. Buses run on metal 2. The stubs of one row all end at the same height, so both devices of a pair see the same stub length whichever bus they reach.

guard_ring
----------

A tap ring around a given inner box, drawn in tap diffusion, li and metal 1 along its whole length, with licon and mcon cuts at a fixed pitch. The p ring (mvpsd) sits on the substrate. The n ring (mvnsd) sits in an n-well that covers the ring and the whole box, with 0.4 um of well beyond the tap. The ring is tied to a named net, which is its only port, on metal 1.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Range
     - Meaning
   * - name
     - required
     -
     - cell name
   * - box
     - required
     - at least 1 um each way, and twice the ring width
     - inner edge of the ring, x1 y1 x2 y2 in um
   * - tap
     - p
     - p, n
     - p-tap on the substrate, or n-tap in n-well
   * - net
     - VSS
     - a net name
     - the net the ring is tied to (VDD, or a device's own source)
   * - width
     - 0.5
     - 0.34 to 5 um
     - tap, li and metal 1 width
   * - pitch
     - 0.5
     - 0.36 to 5 um
     - pitch of the licon and mcon cuts

.. list-table:: Sizes
   :header-rows: 1

   * - Cell
     - Tap and net
     - Inner box (um)
     - Width, pitch (um)
     - Area (um2)
   * - ring_p_small
     - p, VSS
     - 4 x 4
     - 0.5, 0.5
     - 28.8
   * - ring_p_medium
     - p, VSS
     - 20 x 10
     - 0.5, 0.5
     - 243.0
   * - ring_p_large
     - p, VSS
     - 60 x 24
     - 1.0, 0.68
     - 1644.7
   * - ring_n_small
     - n, VDD
     - 4 x 4
     - 0.5, 0.5
     - 33.6
   * - ring_n_medium
     - n, VDD
     - 20 x 10
     - 0.5, 0.5
     - 257.2
   * - ring_n_large
     - n, VDD
     - 60 x 24
     - 1.0, 0.68
     - 1683.0

The areas are signoff's figures CELL.area_um2 from the whole run of ``signoff run signoff/primitives.toml`` on 2026-12-20. All six rings pass drc and pex there. signoff's lvs refuses them because their schematic holds no device, so that item is open on a tool row of signoff/pending, and two own checks stand in for it in ``make test``. checks/ring_nets.tcl extracts each ring with Magic and requires one net, carrying the port of the schematic, and no device. A break in a p ring does not show there, because both pieces still tie to the substrate, so checks/guard_rings.py with ``--rings`` (KLayout) also requires the tap of each ring cell to be one piece around one hole.

Every pair, mirror and switch cell is checked by checks/guard_rings.py in ``make check-rings``, which is part of ``make test``: every gate (poly over diffusion) must lie inside the hole of a closed tap ring of its cell, where tap that touches only at a corner counts as open. The fault guard_ring_segment (tests/faults/guard_ring_segment.patch) leaves out the right side of the tap of every ring that ``draw_guard_ring`` draws. signoff plants it in a copy, rebuilds the layouts and runs ``make check-rings``, which must fail with "no closed tap ring".

differential_pair
-----------------

An interdigitated pair of nfet_g5v0d10v5 or pfet_g5v0d10v5 in one finger row. The gate order repeats a common-centroid unit, so that both devices have their centroid on the row's centre. Neighbouring fingers of different devices share a source strip. One dummy finger at each end has its gate on the ring net and both of its strips on the net of the row's end strip, so it is off and shorted. Three metal 2 buses below the row carry S, DA and DB (S nearest), two above carry GA and GB, and every bus runs the full length of the row. The pair sits in its own guard ring: a p ring on VSS for NMOS, and an n ring on VDD in an n-well for PMOS, drawn by ``guard_ring``.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Layer
     - Function
   * - DA, DB
     - metal 2
     - drains of devices A and B
   * - GA, GB
     - metal 2
     - gates
   * - S
     - metal 2
     - common source
   * - VSS or VDD
     - metal 1
     - body and guard ring (the ring net)

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Range
     - Meaning
   * - name
     - required
     -
     - cell name
   * - type
     - n
     - n, p
     - device type
   * - w
     - required
     - 0.42 to 20 um
     - width of one finger
   * - l
     - required
     - 0.5 to 20 um
     - gate length
   * - fingers
     - required
     - 1 to 400, a multiple of the unit's count
     - fingers per device
   * - pattern
     - AABBBBAA
     - AABBBBAA, ABBA
     - repeated gate order. AABBBBAA takes multiples of 4 and ends in source strips. ABBA takes multiples of 2 and ends in drain strips of A
   * - bus_width
     - 0.5
     - 0.32 to 5 um
     - width of the metal 2 buses
   * - ring_width, ring_pitch
     - 0.5, 0.5
     - as guard_ring
     - guard ring
   * - ring_net
     - VSS for n, VDD for p
     - a net name other than the pair's own
     - guard ring and body net

Systematic offset
~~~~~~~~~~~~~~~~~

benches/pair_offset.sp runs every pair cell at its rated tail current from an ideal source, so each device carries half of it at balance, with equal ideal resistor loads that drop 0.8 V. A loop of gain 1000 moves GA until both drains sit at the same voltage, and the offset is V(GA) - V(GB). NMOS pairs have their inputs at 1.65 V and PMOS pairs at 1.2 V. The pair cells are extracted with "rc" parasitics so that the row sees wiring resistance. The schematic netlists give offsets below 0.0001 mV in the same testbench (``signoff sim signoff/primitives.toml pair --corner tt --schematic``), so the figures below come from the drawn wiring.

.. list-table:: Offset in mV, limit +/-0.5 mV, whole run of ``signoff run signoff/primitives.toml`` on 2026-12-20
   :header-rows: 1

   * - Cell
     - W/L per device
     - Fingers
     - Tail (uA)
     - Area (um2)
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - pair_n_w8
     - 8/1
     - 4 x 2 um
     - 40
     - 156.5
     - -0.142
     - -0.143
     - -0.143
     - -0.142
     - -0.142
   * - pair_n_w40
     - 40/1
     - 8 x 5 um
     - 100
     - 345.5
     - -0.059
     - -0.059
     - -0.059
     - -0.059
     - -0.059
   * - pair_n_w200
     - 200/1
     - 20 x 10 um
     - 340
     - 1070.7
     - -0.002
     - -0.002
     - -0.002
     - -0.002
     - -0.002
   * - pair_p_w8
     - 8/1
     - 2 x 4 um, ABBA
     - 40
     - 136.5
     - 0.007
     - 0.006
     - 0.008
     - 0.006
     - 0.009
   * - pair_p_w40
     - 40/1
     - 8 x 5 um
     - 100
     - 363.1
     - 0.126
     - 0.127
     - 0.126
     - 0.126
     - 0.125
   * - pair_p_w200
     - 200/1
     - 20 x 10 um
     - 340
     - 1105.0
     - 0.020
     - 0.020
     - 0.020
     - 0.020
     - 0.020

The offset hardly moves with the corner, which fits an IR drop in the extracted source network. The end fingers of an AABBBBAA row belong to device A and share their outer source strips with the dummies, so the extracted source resistance of A differs from that of B by a few ohms. pair_n_w8 is the comparator's input pair (8/1 um) and pair_n_w200 is near the OTA's input pair (about 200/1 um).

sampling_switch
---------------

A switch of nfet_g5v0d10v5 and pfet_g5v0d10v5 in parallel between IN and OUT, where OUT is the capacitor side. Form ``cmos`` draws both devices, ``nmos`` and ``pmos`` draw one. CK high closes the switch: the NMOS gate is CK and the PMOS gate is CKB. On the capacitor side each device has a dummy of half its fingers at the same finger width, with both strips on OUT and its gate on the complementary clock (CKB for the NMOS dummy, CK for the PMOS dummy). When the switch opens, the dummy's channel forms from OUT and takes up the half of the main channel charge that would otherwise land on the capacitor.

Each device is one finger row in its own guard ring: a p ring on VSS for the NMOS and an n ring in n-well on VDD for the PMOS. The main fingers end in OUT strips on both sides, and the dummy fingers stand beyond them, half at each end of the row and the odd one on the right, so they also serve as the row's end dummies. The PMOS ring sits right of the NMOS ring with 1 um between the NMOS ring and the n-well. The minimum is 0.36 um, because the n-tap must be 0.76 um from the p-tap (diff/tap.20) and the well reaches 0.4 um beyond the n-tap. Four metal 2 buses run straight through both rings, CK and CKB above the rows and OUT and IN below them (OUT nearest). The signal ports are labelled halfway along the buses, so that neither row's current crosses the whole cell in metal 2.

The PMOS is sized by its own finger count at the NMOS finger width rather than by a width ratio. Both rows then have the same height, so the buses stay straight, and the PMOS dummy is exactly half for any ratio.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Layer
     - Function
   * - IN
     - metal 2
     - input side
   * - OUT
     - metal 2
     - capacitor side, both strips of every dummy
   * - CK, CKB
     - metal 2
     - clock and its complement, CK high closes the switch
   * - VDD
     - metal 1
     - PMOS body and n ring (forms cmos and pmos)
   * - VSS
     - metal 1
     - NMOS body and p ring (forms cmos and nmos)

The subcircuit lists the ports in the order IN OUT CK CKB VDD VSS, without the one that the form lacks.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Range
     - Meaning
   * - name
     - required
     -
     - cell name
   * - form
     - cmos
     - cmos, nmos, pmos
     - devices drawn
   * - w
     - required
     - 0.42 to 20 um
     - width of one finger, both devices
   * - l
     - 0.5
     - 0.5 to 20 um
     - gate length
   * - fingers
     - required for cmos and nmos
     - 2 to 400, even
     - NMOS fingers, refused by form pmos
   * - p_fingers
     - required for cmos and pmos
     - 2 to 400, even
     - PMOS fingers, refused by form nmos
   * - bus_width
     - 0.5
     - 0.32 to 1 um
     - width of the metal 2 buses
   * - ring_width
     - 0.5
     - 0.41 to 2 um
     - tap, li and metal 1 width of both rings
   * - ring_pitch
     - 0.5
     - 0.36 to 5 um
     - pitch of the ring cuts

The bus and ring widths stop at 1 um and 2 um because wider ones would put the middle of a 20 um finger more than 15 um from the ring's cuts, which breaks the latch-up rules LU.2 and LU.3. A finger count must be even so that the dummy has exactly half of it.

Figures marked "switch run" come from the project's configuration on 2026-12-20: the pedestal from the whole run of ``signoff run signoff/primitives.toml``, and the on-resistance and distortion from ``signoff sim signoff/primitives.toml switch_resistance`` and ``signoff sim signoff/primitives.toml switch_distortion``, because no row uses those two testbenches and the whole run leaves them out. The areas come from the lvs of the whole run. All use the cells extracted with "rc" parasitics.

.. list-table:: Sizes
   :header-rows: 1

   * - Cell
     - Form
     - Finger width (um)
     - Fingers NMOS, PMOS
     - W NMOS, PMOS (um)
     - Area (um2)
   * - switch_cmos_w4
     - cmos
     - 2
     - 2, 4
     - 4, 8
     - 133.5
   * - switch_nmos_w20
     - nmos
     - 5
     - 4
     - 20
     - 94.5
   * - switch_cmos_w40
     - cmos
     - 10
     - 4, 10
     - 40, 100
     - 438.0

switch_cmos_w40 is the stage's input switch. switch_nmos_w20 suits a switch whose input stays near VCM, and switch_cmos_w4 the small switches of the comparators and the CMFB network.

Input switch sizing
~~~~~~~~~~~~~~~~~~~

The input switch must keep HD3 below -70 dBc at ss_cold (ss, -40 C, 3.3 V) for a full-scale input of 4.77 MHz sampled onto 2 pF. analysis/switch_distortion.py runs one closed switch (CK at VDD, CKB at 0) from an ideal sine of 1.65 V +/- 0.5 V at 61/128 x 10 MHz = 4.765625 MHz into an ideal 2 pF. The transient has a fixed 0.1 ns step and reltol 1e-6, and the script takes the FFT of the last 61 cycles of V(OUT), resampled at 4096 points, so the record is coherent and needs no window. In a scratch run with a linear 200 ohm resistor in place of the switch, the same flow read HD3 of -196 dBc. tests/sampling_switch.test feeds the script synthetic sines with known harmonics.

analysis/switch_sizing.py draws candidates with ``sampling_switch`` in a scratch folder and runs the script on their schematic netlists. All of them have 10 um fingers and L = 0.5 um.

.. list-table:: HD3 in dBc on the schematic netlists, ``python3 analysis/switch_sizing.py`` (ss_cold) and ``python3 analysis/switch_sizing.py --process tt --temp 27`` (tt) on 2026-12-20
   :header-rows: 1

   * - W NMOS, PMOS (um)
     - ss_cold
     - tt
   * - 20, 40
     - -70.95
     - -64.75
   * - 20, 60
     - -63.98
     - -85.70
   * - 40, 80
     - -76.62
     - -70.54
   * - 40, 100
     - -76.13
     - -78.70
   * - 40, 120
     - -69.54
     - -94.43
   * - 60, 120
     - -79.88
     - -73.89
   * - 80, 200
     - -81.30
     - -84.98

HD3 has sharp nulls where the NMOS and PMOS contributions cancel, and they move with the corner (20/60 um reads -85.7 dBc at tt and -64.0 dBc at ss_cold). We therefore took the smallest size that holds the limit with margin at both corners, 40/100 um, rather than a null. The smallest candidate that meets the limit at ss_cold, 20/40 um, does so by 0.95 dB and misses it at tt.

The chosen cell, switch_cmos_w40, reads HD3 = -76.13 dBc at ss_cold on its schematic netlist (``python3 analysis/switch_distortion.py run --netlist build/schematic/switch_cmos_w40.spice --cell switch_cmos_w40``, on 2026-12-20), with HD2 -56.01, HD5 -73.95 and THD -55.83 dBc. HD2 is a single-ended figure and cancels in the differential stage as far as the two sides match. The same script runs as a signoff command bench (``switch_distortion``) on the extracted cell with "rc" parasitics (switch run):

.. list-table:: HD3 of switch_cmos_w40 in dBc, extracted with "rc"
   :header-rows: 1

   * - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - -73.27
     - -82.01
     - -71.92
     - -73.78
     - -72.69

The extracted wiring adds a linear resistance of about 16 ohm (see On-resistance), which moves the null, so the extracted HD3 is better at ss_cold and worse at the other corners than on the schematic. ss_hot keeps the least margin, 1.9 dB.

Pedestal
~~~~~~~~

benches/switch_pedestal.sp closes two switch_cmos_w40 cells on DC inputs of 1.9 V and 1.4 V (VCM +/- 0.25 V), each into an ideal 1 pF, and opens them at 20 ns with CK falling and CKB rising together in 0.5 ns. The pedestal is the differential held voltage at 39.9 ns less the differential input, printed as ``pedestal_mv``. It is the figure of the stretch row switch_pedestal (+/-1 mV).

.. list-table:: Pedestal in mV, extracted with "rc" (switch run)
   :header-rows: 1

   * - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - -1.239
     - -1.339
     - -0.756
     - -2.123
     - -0.974

The row is missed at tt, ss_cold and ff_cold. At tt the positive side steps by -1.31 mV and the negative side by -0.07 mV. We ran the same deck on the schematic netlist at tt with ngspice in a scratch folder, changing only the edge or the dummies. Without the dummies the pedestal is +37.0 mV, so they remove most of it. With edges of 0.1 ns, 0.5 ns and 2 ns it is -0.44 mV, -2.14 mV and -6.93 mV. A half-size dummy cancels exactly when the main channel splits its charge equally between IN and OUT. With an edge much longer than Ron C (about 0.1 ns here), most of the charge leaves through the ideal source on IN, so the dummy overcompensates, and by an amount that follows the channel charge and therefore the input. In the stage the input switches open after P1E, so with bottom-plate sampling their charge does not reach the sampled charge to first order (the architecture of the stage, Stage operation).

Attempts on the row
^^^^^^^^^^^^^^^^^^^

We made three attempts on the row, each keeping the half-size dummy. analysis/pedestal_attempts.py draws every variant with ``sampling_switch`` in a scratch folder and runs the bench's own deck on the variant's schematic netlist with the kit models at the five corners. In the scratch copy of each subcircuit the dummies' gates are moved to their own nets (CKD for the PMOS dummies, CKBD for the NMOS dummies), which the deck drives with the ramps of CK and CKB unless the variant shifts them. Every run also holds a third switch closed on the positive input and reads the testbench's own held capacitance (see Testbench self-checks). The script fails when the closed side is more than 10 uV off its input, when a held node sees less than 1.0 or more than 1.3 times the bench's capacitor, or when ngspice prints a warning, so a dropped line can't pass as a figure. tests/test_pedestal_attempts.py covers these checks with cases just past each bound and with garbled logs, subcircuits and benches.

The figures of this subsection come from ``python3 analysis/pedestal_attempts.py`` and, for the channel charge, ``python3 analysis/pedestal_attempts.py --charges``, both run on 2026-12-20 on the schematic netlists. The reference variant is the bench as it stands. It reads 0.7 mV to 1.2 mV more negative than the extracted cell of the switch run at every corner, so the attempts are compared with the reference and not with the table above.

Charge analysis
^^^^^^^^^^^^^^^

We estimated the channel charge of each device by hand as Cox W Leff (VGS - VT), with VT at each input level from the kit's model, body effect included, and toxe of 11.6 nm (NMOS) and 11.75 nm (PMOS).

.. list-table:: Channel charge of switch_cmos_w40 at tt (NMOS 40 um, PMOS 100 um)
   :header-rows: 1

   * - Input (V)
     - VT NMOS, PMOS (V)
     - NMOS charge (fC)
     - PMOS charge (fC)
   * - 1.40
     - 1.104, 1.352
     - 32.9
     - 7.8
   * - 1.65
     - 1.140, 1.310
     - 21.1
     - 40.8
   * - 1.90
     - 1.173, 1.266
     - 9.4
     - 76.3

When CK and CKB move together, each main device turns off before its own dummy turns on. The NMOS turns off when CK falls through Vin + VT, and its dummy turns on when CKB rises through the same voltage, which lies above VDD/2 at both inputs. The PMOS pair does the same below VDD/2. Each dummy therefore takes all of its charge, half of its main device's, from OUT, while the main device sends only a fraction f of its charge to OUT. The NMOS pair leaves (1/2 - f) Qn on OUT and the PMOS pair -(1/2 - f) Qp. The negative side (1.4 V) is ruled by the NMOS and steps up, and the positive side (1.9 V) is ruled by the PMOS and steps down. From 1.4 V to 1.9 V the NMOS charge falls by 23.5 fC and the PMOS charge rises by 68.4 fC, and both changes move the differential the same way::

   pedestal = -(1/2 - f) x (23.5 fC + 68.4 fC) / 1 pF

The reference at tt (-2.135 mV) gives 1/2 - f = 0.023, so in this model the main devices send about 47.7 % of their charge to OUT. Over the corners the summed swing stays between 80 fC (ss_cold) and 98.5 fC (ss_hot), while 1/2 - f runs from 0.015 at ss_hot to 0.039 at ff_cold. Those are the corners of the highest and the lowest on-resistance from 1.4 V to 1.9 V (about 160 ohm and 95 ohm, see On-resistance), because a switch with a lower on-resistance sees the same edge as a slower one.

From this we expected the following:

- A slower edge lowers f, and the pedestal grows with it, most at ff_cold.
- No ratio of the widths cancels the differential, because the two swings add. A balance of the PMOS against the NMOS only moves the step from one side to the other. At tt the PMOS charge at 1.9 V equals the NMOS charge at 1.4 V for a 43 um PMOS, and the two charges are equal at VCM for a 52 um PMOS, so 4 or 6 fingers. With 4 fingers the summed swing falls to 51 fC, which would nearly halve the pedestal if f stayed the same.
- An edge of the dummies ahead of the main edge lets them form while the switch still conducts, so IN supplies part of their charge and the overcompensation shrinks. This starts at a lead of (2 (Vin + VTN) - VDD) / slope for the NMOS pair at 1.4 V and (VDD - 2 (Vin - VTP)) / slope for the PMOS pair at 1.9 V, with VTP as a magnitude as in the table. With the bench's slope of 6.6 V/ns that is 0.26 ns and 0.31 ns at tt, and the PMOS lead runs from 0.24 ns (ff_hot) to 0.36 ns (ss_cold). A lead that cancels the pedestal at one corner will therefore not cancel it at the others.

Edge rate
^^^^^^^^^

The first attempt runs CK and CKB with edges of 1 ns to 2 ns, the range expected from a thick-oxide gate driver, in place of the bench's 0.5 ns ramps.

.. list-table:: Pedestal in mV against the edge of CK and CKB
   :header-rows: 1

   * - Edge (ns)
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - 0.5 (reference)
     - -2.135
     - -2.211
     - -1.434
     - -3.356
     - -1.827
   * - 1.0
     - -3.979
     - -3.994
     - -2.746
     - -5.933
     - -3.488
   * - 1.5
     - -5.563
     - -5.452
     - -3.934
     - -7.949
     - -4.967
   * - 2.0
     - -6.929
     - -6.665
     - -5.008
     - -9.562
     - -6.273

The pedestal grows steadily with the edge, to -6.93 mV at tt and -9.56 mV at ff_cold with 2 ns, as the analysis predicts, so slower edges can't meet the row. We left the bench at 0.5 ns. The edge at the switch is set by the stage's switch drivers, which are not designed yet, so no attempt shows a drive condition other than the bench's. The attempt does set a requirement for those drivers. The pedestal stays at the reference figures only if they give the input switches edges of 0.5 ns or faster.

PMOS width
^^^^^^^^^^

The second attempt keeps four NMOS fingers and the 0.5 ns edge and changes the PMOS finger count, including both balanced counts from the analysis (4 and 6).

.. list-table:: Pedestal in mV against the PMOS width, NMOS 40 um
   :header-rows: 1

   * - PMOS (um)
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - 40
     - -1.927
     - -1.984
     - -1.163
     - -2.995
     - -1.533
   * - 60
     - -1.829
     - -1.978
     - -1.057
     - -2.956
     - -1.335
   * - 80
     - -1.905
     - -2.056
     - -1.155
     - -3.084
     - -1.448
   * - 100 (reference)
     - -2.135
     - -2.211
     - -1.434
     - -3.356
     - -1.827
   * - 120
     - -2.500
     - -2.432
     - -1.867
     - -3.755
     - -2.436

The 40 um PMOS cancels the step of the positive side to within 0.01 mV at every corner, but the negative side then steps by +1.93 mV at tt, and the differential hardly moves. Over the whole range the pedestal stays between -1.83 mV and -2.50 mV at tt and between -2.96 mV and -3.76 mV at ff_cold. The best width, 60 um, reads -1.83 mV at tt and -2.96 mV at ff_cold. The sign and the failure of every balance are as expected, but the 40 um PMOS gains far less than the channel charge alone predicts, so part of the step does not follow the channel charge (see the dummy clock timing below). None of these widths was run for HD3.

Dummy clock timing
^^^^^^^^^^^^^^^^^^

The third attempt moves the dummies' edge against the main edge, both still 0.5 ns long. The last row combines a late dummy edge with the best PMOS width of the second attempt.

.. list-table:: Pedestal in mV against the timing of the dummies' edge
   :header-rows: 1

   * - Dummies' edge (ns)
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - 0.5 late
     - -1.541
     - -1.580
     - -1.160
     - -2.359
     - -1.428
   * - 0.2 late
     - -1.541
     - -1.580
     - -1.160
     - -2.359
     - -1.428
   * - 0.1 late
     - -1.552
     - -1.581
     - -1.170
     - -2.373
     - -1.461
   * - with the main edge (reference)
     - -2.135
     - -2.211
     - -1.434
     - -3.356
     - -1.827
   * - 0.1 early
     - -2.895
     - -3.555
     - -1.796
     - -4.423
     - -2.140
   * - 0.2 early
     - -3.233
     - -4.567
     - -1.870
     - -4.776
     - -1.761
   * - 0.25 early
     - -2.929
     - -4.830
     - -1.398
     - -4.387
     - -0.535
   * - 0.3 early
     - -1.634
     - -4.460
     - 0.030
     - -2.749
     - 2.117
   * - 0.35 early
     - 1.185
     - -2.704
     - 2.874
     - 0.548
     - 6.334
   * - 0.4 early
     - 5.595
     - 0.662
     - 7.034
     - 5.432
     - 11.599
   * - 0.2 late, PMOS 60 um
     - -1.754
     - -1.904
     - -1.011
     - -2.846
     - -1.275

A dummy edge 0.1 ns late improves the pedestal to -1.55 mV at tt and -2.37 mV at ff_cold, and 0.2 ns and 0.5 ns late both read -1.54 mV and -2.36 mV. Small leads make it worse. Both fit the gate overlap capacitance of the dummies, which moves charge from the start of their edge. The PMOS dummies (50 um) have more of it than the NMOS dummies (20 um), so their net charge is negative, and the switch at 1.4 V turns off later in the edge than at 1.9 V, so IN takes more of that charge on the negative side. A lead lets more of it reach IN, and a lag lets none, so that all of the dummies' charge lands on OUT.

Beyond a lead of about 0.2 ns the dummies start to form while the switch conducts, and the pedestal crosses zero at a lead of 0.26 ns (ff_hot), 0.30 ns (ss_hot), 0.33 ns (tt), 0.34 ns (ff_cold) and 0.39 ns (ss_cold), interpolated between the rows. The order is that of the PMOS leads from the analysis, and each crossing lies 0.01 ns to 0.03 ns after its PMOS lead. Near the crossing the pedestal moves by 29 mV to 67 mV per ns of lead, so one lead would meet +/-1 mV at every corner only if the crossings lay within a few tens of picoseconds of each other. They are 130 ps apart, and the best lead of the sweep, 0.3 ns, reads -4.46 mV (ss_cold) to +2.12 mV (ff_hot). The 60 um PMOS with the late dummy edge reads -1.75 mV at tt and -2.85 mV at ff_cold, no better than the late edge alone.

Result
^^^^^^

The row stays out of reach with a half-size dummy and the bench's drive. Its first-order cause is the same in every attempt: the dummies take half of the channel charge from OUT, the main devices send a little less than half to OUT, and the difference follows the summed charge swing of both devices over the input. No width ratio cancels that sum, a slower edge raises 1/2 - f, and the dummy lead that cancels it depends on the thresholds of each corner. The best figure is that of the dummies' edge 0.2 ns or more after the main edge. It reads -1.54 mV at tt, -1.58 mV at ss_cold, -1.16 mV at ss_hot, -2.36 mV at ff_cold and -1.43 mV at ff_hot, against -2.14 mV and -3.36 mV at tt and ff_cold for the bench as it stands, and misses the row at every corner on the schematic netlist. It would need a dummy clock port in the library and a late clock pair for the dummies from the clock phases. It has not been run on an extracted cell, because no drawn cell has that port.

On-resistance
~~~~~~~~~~~~~

benches/switch_resistance.sp closes every switch cell (CK at VDD, CKB at 0), holds its input at 1.15 V to 2.15 V and drives 1 A AC at 1 kHz into OUT, so the AC voltage across the switch is its small-signal resistance at zero current.

.. list-table:: On-resistance in ohm, extracted with "rc" (switch run)
   :header-rows: 1

   * - Cell
     - Input (V)
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - switch_cmos_w4
     - 1.15
     - 997
     - 855
     - 1461
     - 725
     - 1185
   * - 
     - 1.40
     - 1155
     - 1097
     - 1599
     - 847
     - 1212
   * - 
     - 1.65
     - 1265
     - 1375
     - 1724
     - 917
     - 1270
   * - 
     - 1.90
     - 1544
     - 2006
     - 2001
     - 1133
     - 1408
   * - 
     - 2.15
     - 1871
     - 1874
     - 2299
     - 1490
     - 1664
   * - switch_nmos_w20
     - 1.15
     - 198.9
     - 168.7
     - 286.9
     - 148.7
     - 247.6
   * - 
     - 1.40
     - 246.4
     - 213.5
     - 360.1
     - 179.4
     - 299.8
   * - 
     - 1.65
     - 347.9
     - 327.6
     - 510.6
     - 245.5
     - 396.6
   * - 
     - 1.90
     - 718.1
     - 1161
     - 993.9
     - 493.2
     - 639.0
   * - 
     - 2.15
     - 14477
     - 601460
     - 7910
     - 20335
     - 2071
   * - switch_cmos_w40
     - 1.15
     - 104.9
     - 90.6
     - 146.6
     - 80.1
     - 125.2
   * - 
     - 1.40
     - 119.8
     - 112.7
     - 155.5
     - 92.5
     - 121.9
   * - 
     - 1.65
     - 119.3
     - 130.9
     - 154.8
     - 91.0
     - 119.9
   * - 
     - 1.90
     - 131.7
     - 159.5
     - 166.6
     - 99.7
     - 125.7
   * - 
     - 2.15
     - 148.9
     - 143.8
     - 182.3
     - 119.1
     - 140.8

The NMOS-only switch is nearly open at 2.15 V, where VGS is only 1.15 V, so it is meant for inputs near VCM. The input switch stays between 80 and 183 ohm at every corner. Against the schematic netlists (``--schematic``, tt, 1.15 V: 927.8, 179.6 and 88.6 ohm) the "rc" wiring adds 69 ohm to switch_cmos_w4, 19 ohm to switch_nmos_w20 and 16 ohm to switch_cmos_w40.

We checked switch_nmos_w20 at tt and 1.15 V by hand with Ron = 1/(mu Cox W/L (VGS - VT)). VGS is 2.15 V. A scratch ngspice op of one finger at VGS = 2.15 V and VSB = 1.15 V gives VT = 1.066 V (ngspice's vth of the kit's bin nhv_model.35). That bin has u0 = 0.0624 m2/Vs and toxe = 11.6 nm, so Cox = 2.98 fF/um2 and mu Cox = 186 uA/V2. With W/L = 20/0.5 this gives Ron = 1/(186e-6 x 40 x 1.084) = 124 ohm, against 179.6 ohm from the bench on the schematic netlist and 198.9 ohm extracted. The formula leaves out the model's source and drain resistance (rdsw = 725 ohm um, about 36 ohm for 20 um) and the mobility degradation at this gate field. With the 36 ohm added the hand figure is 160 ohm, 11 % below the bench.

capacitor_array
---------------

A common-centroid array of unit sky130_fd_pr__cap_mim_m3_1 capacitors with one full ring of dummy units. Banks are given by name, unit count, top-plate net and bottom-plate net, so one call draws the stage's four banks, with the top plates of each side on one net. Every unit is a square MIM plate (capm) on a metal 3 bottom plate 0.2 um larger each way, with its top plate contacted to metal 4 by one contact 0.6 um inside the plate's edges. Dummy units are drawn the same way, and both of their plates are tied to the dummy net through a via3 in their tab, so no plate floats.

Below every row runs a channel with one metal 1 track per bottom net (the dummy net's track last). Every unit has a metal 3 tab that crosses the whole channel and drops to its own track through via2 and via1. All tabs therefore have the same length and the same crossings, whichever track they reach. A metal 2 sheet on the dummy net covers the channel, with one opening for the via stack of each unit, so the top plates do not see the bank tracks. Without it the extracted ratio of a two-unit bank of 5 um units was about 1 % off, because a full-length track adds the same fringe to a bank of two units as to a bank of sixteen. The bank tracks run in reverse order under every other row, because Magic gives the top plates about 0.07 fF more coupling to the bank whose track runs first in a channel, whatever the track's position. On a pair of four 2 um units that alone made 0.17 % of ratio error. Top plates reach metal 5 tracks, one per top net, laid over their row, so a top net never crosses a bottom track. Each unit's via4 stands beside its top-plate contact, across the plate's right edge, because Magic replaces a MiM contact that lies under a via4. With the via4 at the plate's centre, arrays of 2 um and 3 um units lost every bank unit's top contact in a scratch lvs of 2026-12-21, while 3.72 um units kept a ring of contact around the via. The tracks end on straps outside the array: metal 2 for the bottom nets on the left, metal 4 for the top nets on the right. The ports are labelled on the straps.

Placement
~~~~~~~~~

The placement is made for any unit counts as follows:

- The inner grid has about sqrt(2 N) columns for N units (or the columns given), and as many rows as are needed. A bank of odd count needs the grid's centre cell, so the grid is then made odd in both directions. At most one bank may have an odd count.
- Positions are taken in pairs that are mirrored through the centre of the grid. A pair always goes to one bank, so every bank's centroid is the centre of the array in both directions. The centre cell, where it exists, goes to the odd bank or stays a dummy.
- Pairs are handed out from the centre outwards. Larger banks are served first, because units at the centre of the array pick up about 0.05 fF more coupling to a shared top net than units at its edge, and in a large bank that is diluted. Each pair goes to the bank that has the fewest units next to those two positions, and among those to the bank furthest behind its share, which interleaves the banks. Positions left over become dummies, and the whole grid gets one more ring of dummy units.

For the stage's four banks of 8 units this gives an 8 by 4 grid in which the Cs and Cf units of each side alternate along every row.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Range
     - Meaning
   * - name
     - required
     -
     - cell name
   * - banks
     - required
     - entries {name count top bottom}, count 1 to 512, one bottom net per bank, at most one odd count
     - the banks
   * - unit
     - 8
     - 2 to 30 um, and room for one metal 5 track per top net over the unit
     - side of the square MIM plate
   * - columns
     - 0 (automatic)
     - 0 to 64
     - columns of the inner grid
   * - dummy
     - VSS
     - a net name other than the banks' nets
     - net of both plates of every dummy unit

Ratio
~~~~~

benches/capacitor_ratio.sp drives the bottom net of one bank with 1 V AC at 1 MHz while every other net of the array sits at AC ground, and takes the capacitance between the bank's own plates from the current into its top net, so every coupling between those two nets is included. Each bank after the first is compared with the first bank per unit (the row capacitor_ratio). The figure is the same at the five corners to the printed digit, because the locked corners leave the capacitors typical.

.. list-table:: Whole run of ``signoff run signoff/primitives.toml`` on 2026-12-21, limit +/-0.1 %
   :header-rows: 1

   * - Cell
     - Unit (um)
     - Banks (units)
     - Bank capacitance at tt (fF)
     - Ratio error against the first bank (%)
     - Area (um2)
   * - cap_pair_small
     - 4
     - A 4, B 4
     - 144.99, 144.99
     - B +0.002
     - 1692
   * - cap_binary
     - 8
     - C1 2, C2 4, C4 8, C8 16
     - 277.92, 555.70, 1111.35, 2222.63
     - C2 -0.025, C4 -0.029, C8 -0.032
     - 10397
   * - cap_stage
     - 8
     - CSP 8, CFP 8, CSN 8, CFN 8
     - 1111.19, 1111.16, 1111.22, 1111.30
     - CFP -0.003, CSN +0.002, CFN +0.009
     - 10589
   * - cap_pair_minimum
     - 2
     - A 4, B 4
     - 39.635, 39.637
     - B +0.007
     - 970

We compared the simulated bank capacitance once with a hand calculation. The kit's model gives C = 2.0 fF/um2 x (w + 0.15 um)(l + 0.15 um) per unit at the typical corner, which is the area term plus a perimeter term. For CSP of cap_stage that is 8 x 2.0 x 8.15 x 8.15 = 1062.76 fF (1024.0 fF of area and 38.76 fF of perimeter). The extracted netlist adds 48.43 fF between BSP and SUMP, which gives 1111.19 fF, equal to the simulated 1111.19 fF. For bank A of cap_pair_small the same sum is 4 x 2.0 x 4.15 x 4.15 + 7.21 = 144.99 fF, against 144.988 fF simulated, and for bank A of cap_pair_minimum 4 x 2.0 x 2.15 x 2.15 + 2.65 = 39.63 fF, against 39.635 fF simulated (whole run of 2026-12-21).

differential_route
------------------

Two parallel signal wires, legs P and N, run on one metal layer between grounded shield wires, over a grounded plane on the layer directly below. A shield runs outside each leg, and a middle shield can run between them. Each shield carries a via strip down to the plane along every straight piece, so the shields and the plane form one net. The plane covers the whole route and reaches 1 um beyond both ends. For a metal 1 route the plane is local interconnect. We keep the plane directly below on every layer so that each leg sees its plane one dielectric away and nothing under the cell couples to it. The higher sheet resistance of li does not matter for a plane at AC ground.

The route starts towards +x and follows a list of right-angle turns. Both legs keep their side through every turn (P on the left of the direction of travel), so a leg on the inside of a left turn is on the outside of a right turn. The proc takes only a bend list with as many left as right turns. Both legs then have the length of the centreline and the same number of inner and outer corners. Any other list is refused. We chose this over adding a jog to the shorter leg, because a jog would give that leg corners that the other leg lacks. On every straight piece the cross-section is mirror-symmetric about the centreline, and an inner corner of one leg is the mirror image of an inner corner of the other.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Layer
     - Function
   * - P1, P2
     - route layer
     - start and end of leg P
   * - N1, N2
     - route layer
     - start and end of leg N
   * - VSS (the net parameter)
     - route layer
     - shields and plane, labelled on the left outer shield at the start

.. list-table:: Layers
   :header-rows: 1

   * - Route layer
     - Plane
     - Via strip
     - Least width and spacing (um)
     - Least shield width (um)
   * - m1
     - li
     - mcon
     - 0.14
     - 0.23
   * - m2
     - m1
     - via1
     - 0.14
     - 0.26
   * - m3
     - m2
     - via2
     - 0.3
     - 0.33
   * - m4
     - m3
     - via3
     - 0.3
     - 0.33

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Range
     - Meaning
   * - name
     - required
     -
     - cell name
   * - layer
     - m2
     - m1, m2, m3, m4
     - layer of the legs and shields
   * - width
     - 0.5
     - 0.14 to 3 um, at least the layer's minimum
     - width of each leg
   * - spacing
     - 0.5
     - 0.14 to 5 um, at least the layer's minimum
     - gap between neighbouring wires
   * - length
     - required
     - 1 to 2000 um
     - first straight segment, along the centreline
   * - bends
     - none
     - up to 64 entries, as many left as right
     - list of {turn length}, with turn left or right and the next segment's length in um (up to 2000 um)
   * - middle_shield
     - yes
     - yes, no
     - a shield between the legs
   * - shield_width
     - 0.5
     - 0.14 to 3 um, at least the via strip's minimum
     - width of every shield
   * - net
     - VSS
     - a net name other than P1, P2, N1, N2
     - shield and plane net

Legs and shields are at most 3 um wide, so they stay out of the wide-metal spacing rules. The first and last segments must be at least half the route width plus 1 um long, and every middle segment the full route width plus 1 um, so that each shield keeps a straight piece for its via strip. Segments that do not share a corner must stay 1 um apart, counting the plane's overhang at the ends. A bend list that breaks one of these rules is refused with an error that names bends or length.

LVS
~~~

A cell of wires alone has no device, and signoff's lvs refuses such a cell. Each leg therefore carries the kit's metal resistor marker (rm1 to rm4, GDS datatype 13) over a piece one minimum width long, in the middle of the longest straight span, side by side in both legs. Magic extracts it as sky130_fd_pr__res_generic_m1 to m4, so each leg is a resistor from P1 to P2 and from N1 to N2, and the subcircuit holds these two resistors (for metal 2 ``RP P1 P2 sky130_fd_pr__res_generic_m2 W=0.5 L=0.14``). signoff compares connectivity and pins and not the resistor bodies. It reports "2 devices and 5 ports match" for every route. In a probe run on the same scratch configuration, a crossed schematic (P1 to N2) failed as "devices wired differently", and a leg bridged to a shield failed as "the ports P2 and VSS are shorted".

Two limits come with the marker. Magic gives the marked piece a node of its own, and the capacitance of that piece goes to this floating node and not to the leg. This is 0.038 fF per leg in route_short (0.7 % of the leg) and the same in both legs, so it does not move the imbalance. The shields and the plane carry no device, so lvs would not see a shield that has lost its vias. tests/differential_route.test therefore extracts a straight and a bent test route with Magic and requires exactly the five labelled nodes and the two link bodies. With the via strip of one shield erased, the same extraction shows a third unlabelled node.

Sizes
~~~~~

The areas are signoff's figures CELL.area_um2 from ``signoff run`` with ``--only drc,lvs,pex`` on a scratch configuration that held only the three route cells and the locked limits, on 2026-12-20. All three pass drc, lvs and pex there. The capacitances and the imbalance come from ``signoff sim`` of the route bench at tt on the same configuration and the same day.

benches/route_imbalance.sp drives both ends of one leg with 1 V AC at 1 MHz and holds every other net of the cell at AC ground, the substrate included. The source current gives the leg's capacitance, and the imbalance is 100 (C_P - C_N) / ((C_P + C_N) / 2).

.. list-table:: Leg capacitance at tt, limit +/-1 %
   :header-rows: 1

   * - Cell
     - Layer
     - Bends
     - Leg length (um)
     - Area (um2)
     - C_P, C_N (fF)
     - Imbalance (%)
   * - route_short
     - m2, middle shield
     - none
     - 20
     - 99
     - 5.469, 5.469
     - 0
   * - route_long
     - m2, middle shield
     - length 100, left 50, right 100
     - 250
     - 11009
     - 67.80, 67.80
     - 0
   * - route_m3
     - m3, no middle shield
     - length 40, left 20, left 30, right 20, right 40
     - 150
     - 2262
     - 40.48, 40.48
     - 0

All three use 0.5 um wires, 0.5 um gaps and 0.5 um shields. Magic's extraction gives the two legs equal capacitance to the last printed digit, as the mirror symmetry leads us to expect. route_m3 is an S shape with no point symmetry, which shows that the balance comes from swapping the legs at alternate turns and not from the route's outline.

Hand check
~~~~~~~~~~

We compared route_short with a hand calculation from the extraction rules in Magic's sky130A technology file. Over the metal 1 plane, metal 2 has 133.86 aF/um2 of area capacitance and 67.05 aF/um of fringe per edge. Sidewall coupling between metal 2 wires is 50 aF/um divided by the gap plus 0.3 um. Per micron of a 0.5 um leg with neighbours 0.5 um away on both sides this gives:

- area: 66.9 aF/um
- sidewall to both neighbours: 2 x 62.5 = 125.0 aF/um
- fringe to the plane from both edges: at most 134.1 aF/um, less where the neighbours cut the field

The leg holds 19.86 um of wire outside its link, so the hand estimate is 3.81 fF without fringe and 6.47 fF with all of it. Magic gives 5.469 fF (275 aF/um), between the two and 0.85 of the upper one. About 62 % of the free fringe is therefore kept at a 0.5 um gap. Two probe cells of 100 um on metal 2, extracted with Magic in the way signoff does, back the parts. With no middle shield the legs couple by 62.50 aF/um, which is the sidewall term. With 5 um gaps a leg has 214 aF/um against 220 aF/um by hand with the whole fringe.

current_mirror
--------------

A current mirror of thick-oxide devices with one reference and up to eight outputs at whole ratios. The reference device can be left out, and the middle node of each cascoded output can be brought out as a port (both below). The bottom devices share one finger row with their gates on REF. Their fingers come in pairs around a drain strip, so neighbouring devices share a source strip on the rail, and the pairs are ordered either about the row's centre (centroid, one half mirrored onto the other) or round-robin (interdigitated). One dummy finger at each end has its gate on REF and both strips on the rail, so it is shorted.

With the cascode on, each device's cascode sits on a diffusion island of its own above the bottom row, with the gates on BIAS and one dummy finger at each end. A metal 2 bus along the tops of the islands joins every cascode gate, and the BIAS port is labelled at the middle of that bus. With cascodes much shorter than the bottom devices the islands end well short of the bottom row's middle. The cascode's source net (MIDk) is joined to the bottom row's drain bus of the same device by a metal 3 strap in the gap after the island, and REF's cascode drain is joined to the REF gate bus the same way. The bottom devices' gates on REF and the cascode drain of the reference on REF make a low-voltage cascode, biased from BIAS. Without the cascode, REF's drain strips have their own bus, strapped to the gate bus.

Every PMOS cascode sits by default in an n-well of its own with an n-tap ring tied to its source (cascode_body own), because at the ff corners pfet_g5v0d10v5 draws a current from drain to n-well that bypasses a cascode whose well is on VDD (finding O1 of the design review). The bottom row then has its own ring on the rail. With cascode_body common, and for NMOS, one ring on the rail surrounds the whole mirror.

Taps
~~~~

With taps on, the middle net of every output (MIDk, between the bottom device and its cascode) becomes the port TAPk. In the OTA this is the folding node, where the input pair's drains join the PMOS branch. The metal 3 strap that joins the island's middle bus to the bottom row carries on up to the top edge of the cell and is labelled there. No other net has metal 3 in that column, so the level above reaches every tap from the top edge without crossing another net. With cascode_body own the tap is also the net of the cascode's n-well and ring. The reference's middle net stays inside the cell. Taps need the cascode, and taps on with cascode off is refused.

Mirrors without a reference
~~~~~~~~~~~~~~~~~~~~~~~~~~~

With reference none, neither the reference device nor its cascode is drawn, and REF is only the gate bus of the bottom devices. The level above drives it, for example from the CMFB's control node, which is capacitive and would be discharged by a diode-connected device. The row keeps its pattern and its end dummies for the outputs alone. The centroid then places the centroid of every output on the row's centre, so the outputs match each other to first order under a linear gradient. The device that sets the voltage on REF is outside the row, and its match to the outputs is the concern of the level above. unit_fingers still gives the fingers of a ratio 1 output.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Layer
     - Function
   * - REF
     - metal 2
     - reference current in, gate of the bottom devices. With reference none, the gate bus alone, driven from outside
   * - BIAS
     - metal 2, at the middle of the bus over the islands
     - cascode gate bias (cascoded mirrors only)
   * - OUT1 to OUTn
     - metal 2
     - outputs
   * - TAP1 to TAPn
     - metal 3, at the top edge
     - middle net of each output, and the well and ring net of its cascode with cascode_body own (taps on only)
   * - VSS or VDD
     - metal 2
     - rail, sources of the bottom devices and the ring

The subcircuit lists the ports in the order REF BIAS OUT1 ... OUTn TAP1 ... TAPn and then the rail. BIAS is left out without the cascode, and the taps are left out unless taps is on. With reference none the subcircuit holds no reference device and no reference cascode.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Range
     - Meaning
   * - name
     - required
     -
     - cell name
   * - type
     - n
     - n, p
     - device type
   * - w
     - required
     - 0.42 to 20 um
     - finger width
   * - l
     - 2
     - 0.5 to 20 um
     - length of the bottom devices
   * - ratios
     - required
     - one to eight whole numbers from 1 to 16
     - output current over reference current
   * - unit_fingers
     - required
     - 2 to 200, even
     - fingers of a ratio 1 device, which is the reference when it is drawn; every output has its ratio times as many
   * - cascode
     - on
     - on, off
     - cascode devices
   * - cascode_l
     - l
     - 0.5 to 20 um
     - length of the cascodes
   * - cascode_body
     - own for PMOS, common for NMOS
     - common, own (PMOS only)
     - well of each cascode
   * - pattern
     - centroid
     - centroid, interdigitated
     - order of the bottom row. Centroid allows one device with an odd number of finger pairs, which takes the centre
   * - taps
     - off
     - off, on (on needs cascode on)
     - the middle net of every output as a port TAPk
   * - reference
     - diode
     - diode, none
     - draw the reference device and its cascode, or leave REF to the level above
   * - bus_width, ring_width, ring_pitch
     - 0.5, 0.5, 0.5
     - as differential_pair
     - buses and rings
   * - rail
     - VSS for n, VDD for p
     - a net name other than the mirror's own
     - source rail and ring net

Ratio
~~~~~

benches/mirror_ratio.sp feeds REF from an ideal current source at the cell's reference current and holds BIAS 0.4 V inside the REF node (above it for NMOS, below for PMOS), which keeps the bottom devices at about 0.4 V of drain-source voltage. One source walks every output across the row's range in 51 steps, 0.8 V to 2.5 V for NMOS and 2.2 V to 0.8 V below VDD for PMOS, and each output's current is read by its own 0 V source. The figure is the error against the reference current times the drawn ratio at the step where its magnitude is largest, with its sign. The taps of mirror_p_taps are left open.

mirror_n_sink has no reference device, so the testbench feeds its REF from two kit devices of the unit's size (m = 8 of 10/2 um): a bottom device with its gate on REF, and a cascode on BIAS whose drain is REF. This is the drawn reference of the other cells built from kit devices, and signoff notes the two as kit devices in no layout. The current into REF is read through its own 0 V source and held by the mirror_reference row like the others, and the outputs are taken against it times their ratio. A lone diode-connected device does not serve, because its drain sits at VGS (0.91 V to 1.08 V) while the bottom row's drains sit at 0.29 V. On the schematic netlist of mirror_n_sink it reads the outputs 3.18 % to 4.81 % low over the five corners (-3.69 % at tt). This comes from a scratch deck with the testbench's mirror_n_sink lines, the kit cascode left out and REF on the kit device's drain, run with ``ngspice -b`` on 2026-12-20.

.. list-table:: Worst ratio error in %, every output alike, limit +/-1 %, whole run of ``signoff run signoff/primitives.toml`` on 2026-12-21
   :header-rows: 1

   * - Cell
     - Type
     - Finger W x L (um)
     - REF:OUT
     - REF fingers
     - REF (uA)
     - Area (um2)
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - mirror_n_fold
     - NMOS
     - 10 x 2
     - 1:1:1
     - 20
     - 340
     - 6336.1
     - 0.052
     - 0.028
     - 0.114
     - 0.030
     - 0.121
   * - mirror_n_small
     - NMOS
     - 4 x 2
     - 1:1:2
     - 4
     - 20
     - 1675.8
     - 0.073
     - 0.044
     - 0.152
     - 0.044
     - 0.153
   * - mirror_n_three
     - NMOS
     - 2 x 2
     - 1:1:1:1
     - 4
     - 10
     - 1666.5
     - 0.132
     - 0.083
     - 0.247
     - 0.087
     - 0.254
   * - mirror_p_fold
     - PMOS
     - 10 x 2
     - 1:1:1
     - 8
     - 100
     - 3318.9
     - -0.138
     - -0.101
     - -0.377
     - -0.085
     - -0.300
   * - mirror_p_small
     - PMOS
     - 4 x 2
     - 1:1:2
     - 4
     - 20
     - 1755.4
     - -0.137
     - -0.098
     - -0.410
     - -0.082
     - -0.308
   * - mirror_p_three
     - PMOS
     - 2 x 2
     - 1:1:1:1
     - 4
     - 10
     - 1765.3
     - -0.171
     - -0.123
     - -0.548
     - -0.100
     - -0.373
   * - mirror_p_taps
     - PMOS, taps on
     - 10 x 2
     - 1:1:1
     - 8
     - 100
     - 3318.9
     - -0.138
     - -0.101
     - -0.377
     - -0.085
     - -0.300
   * - mirror_n_sink
     - NMOS, reference none
     - 10 x 2
     - 1:1:1
     - 8, kit devices
     - 100
     - 2059.4
     - 0.038
     - 0.022
     - 0.082
     - 0.023
     - 0.087
   * - mirror_n_long
     - NMOS, cascode_l 1 um
     - 10 x 10
     - 1:1:1
     - 4
     - 10
     - 5393.2
     - 0.021
     - 0.016
     - 0.033
     - 0.016
     - 0.031

mirror_p_taps is sized like a folding source of the OTA and mirror_n_sink like its NMOS sinks. mirror_n_long stands at an edge of the range, with cascodes a tenth of the bottom devices' length, like the OTA's bias stacks. mirror_p_taps is mirror_p_fold with taps on, and it reads the same figures and area, because its taps are left open and the strap extensions end at the top of the island wells.

The ff_cold and ff_hot columns of the PMOS cells are the test of finding O1. We also drew a copy of mirror_p_small with cascode_body common (all cascodes and the bottom row in one n-well on VDD) and ran the same testbench on it at three corners with ``signoff sim`` on 2026-12-20, outside the configuration. It read +0.54 % at ff_hot, -0.15 % at ff_cold and -0.30 % at tt, against -0.31 %, -0.08 % and -0.14 % with own wells. The ff_hot error grows and changes sign with the well on VDD, as O1 describes, but in this testbench it stays far below the +6.2 % that the review reports for a 1:1 mirror at ff_hot, so we have not reproduced that figure.

Logic family
------------

The logic family is the digital glue of the stage: clock phases, decision latches and switch drivers. It draws four functions at three drive strengths, every device thick oxide at L = 0.5 um. No matched device is drawn with it.

.. list-table:: Cells
   :header-rows: 1

   * - Function
     - Cells
     - Ports, in subcircuit order
     - Finger width, NMOS / PMOS (um)
     - Area (um2)
   * - inverter
     - inverter_x1, inverter_x2, inverter_x4
     - A Y VDD VSS
     - 1 / 2
     - 69.9, 84.6, 114.1
   * - NAND2
     - nand2_x1, nand2_x2, nand2_x4
     - A B Y VDD VSS
     - 2 / 2
     - 93.0, 125.4, 190.2
   * - NOR2
     - nor2_x1, nor2_x2, nor2_x4
     - A B Y VDD VSS
     - 1 / 4
     - 113.9, 153.5, 232.9
   * - SR latch
     - sr_latch_x1, sr_latch_x2, sr_latch_x4
     - S R Q QB VDD VSS
     - 1 / 4
     - 200.8, 297.7, 491.3

The drive strength is the finger count of every device (1, 2 or 4). Devices in series are drawn at twice the width, so that each function drives about as strongly as the inverter of the same strength. The SR latch is two cross-coupled NOR2 gates, Q = NOR(R, QB) and QB = NOR(S, Q). S high sets Q, R high resets it, both low hold, and both high give Q = QB = 0.

Each cell is two finger rows side by side: the NMOS row in a p ring on VSS and, right of it, the PMOS row in an n ring in n-well on VDD. A row repeats one unit of its function for each step of drive. A unit that ends on another net than it starts is mirrored in every second copy, so neighbouring copies share their joining strip. Metal 2 tracks run straight through both rings, the inputs above the rows and the outputs and the supply rail below. The rail is VSS under the NMOS ring and VDD under the PMOS ring, and a via ties each part to its ring. The latch's outputs also drive gates, so each has a second track above the rows, joined to its output track by a metal 1 jumper outside a ring (Q left of the NMOS ring, QB right of the PMOS ring). Inputs and outputs are ports on metal 2 in the middle of the cell, and VDD and VSS are ports on metal 1 on their rings. Every cell passes signoff's drc, lvs and pex alone in the whole run of ``signoff run signoff/primitives.toml`` on 2026-12-21, which also gives the areas (CELL.area_um2).

Function and delay
~~~~~~~~~~~~~~~~~~

benches/logic_function.sp (bench ``logic``) runs all twelve cells together from VDD. The three strengths of a function share its inputs, which come from ideal sources with 0.1 ns edges and step through their states in 10 ns slots.

.. list-table:: Input states
   :header-rows: 1

   * - Function
     - Inputs
     - States, one per slot
   * - inverter
     - A
     - 0 1 0 1
   * - NAND2, NOR2
     - A B
     - 00 10 11 01 00 11 00
   * - SR latch
     - S R
     - reset, set, hold, reset, hold, set, hold

Every output drives 100 fF, about the CK gate of switch_cmos_w40, the largest switch, with its wire. The transient runs with steps of at most 50 ps, and the operating-point search is bounded by count.

The post script benches/logic_function.py reads the waveforms that the deck writes to logic_function.txt in the run folder. The 50 % crossings of the inputs start the states, where crossings less than 0.1 ns apart start one state. Every input and output is sampled 0.1 ns before the next state starts and at the end of the run. An input must then be above 90 % of VDD or below 10 %. An output is wrong when it is not above 90 % of VDD for a 1 or not below 10 % for a 0, and the latch is expected to hold the level of its last set or reset. Each crossing of VDD/2 by an output is timed from the last input crossing before it. The script prints a line for each transition and for each cell, then ``wrong_outputs`` and ``delay_ns``, the worst delay of all cells. The own row logic_function holds ``wrong_outputs`` to 0, and the delay is printed only.

The script fails the run on a missing, short or unreadable file, a missing vector, an input at neither level, a latch hold with no known state before it, and a function that was not driven through every state (both inverter inputs, all four input pairs, and set, reset and hold at both levels for the latch). The last catches an input source that ngspice holds at 0 V.

The deck also reads back every load. Each load hangs from its output through a 0 V sense source that carries 1 V of AC, and at 1 kHz the current through it gives the load's capacitance, because the load's reactance is about a million times the output resistance of any cell. The own row logic_load holds these 15 readings between 99 fF and 101 fF. A load line that ngspice drops fails the dropped-line check, and without that check it reads 0 fF.

.. list-table:: Extracted cells, whole run of ``signoff run signoff/primitives.toml`` on 2026-12-21
   :header-rows: 1

   * - Corner
     - Wrong outputs
     - Worst delay (ns)
     - Loads (fF)
   * - tt
     - 0
     - 1.688 (sr_latch_x1)
     - 100, all 15
   * - ss_cold
     - 0
     - 1.636 (sr_latch_x1)
     - 100, all 15
   * - ss_hot
     - 0
     - 2.162 (sr_latch_x1)
     - 100, all 15
   * - ff_cold
     - 0
     - 1.372 (sr_latch_x1)
     - 100, all 15
   * - ff_hot
     - 0
     - 1.800 (sr_latch_x1)
     - 100, all 15

.. list-table:: Worst delay of each cell in ns, same run
   :header-rows: 1

   * - Cell
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - inverter_x1
     - 0.626
     - 0.610
     - 0.764
     - 0.518
     - 0.644
   * - inverter_x2
     - 0.334
     - 0.326
     - 0.406
     - 0.279
     - 0.344
   * - inverter_x4
     - 0.192
     - 0.188
     - 0.231
     - 0.161
     - 0.197
   * - nand2_x1
     - 0.665
     - 0.648
     - 0.812
     - 0.549
     - 0.684
   * - nand2_x2
     - 0.375
     - 0.366
     - 0.457
     - 0.312
     - 0.386
   * - nand2_x4
     - 0.232
     - 0.227
     - 0.282
     - 0.194
     - 0.238
   * - nor2_x1
     - 0.643
     - 0.607
     - 0.799
     - 0.518
     - 0.682
   * - nor2_x2
     - 0.361
     - 0.347
     - 0.460
     - 0.295
     - 0.384
   * - nor2_x4
     - 0.227
     - 0.222
     - 0.295
     - 0.189
     - 0.246
   * - sr_latch_x1
     - 1.688
     - 1.636
     - 2.162
     - 1.372
     - 1.800
   * - sr_latch_x2
     - 1.014
     - 0.980
     - 1.300
     - 0.825
     - 1.086
   * - sr_latch_x4
     - 0.674
     - 0.649
     - 0.864
     - 0.547
     - 0.724

The latch is slowest, because the output that follows the other one passes two NOR2 gates. Each x1 cell is slowest when its PMOS side pulls up. The cells are slower hot than cold at both process corners, so ss_hot is the slowest corner and ff_cold the fastest.

Hand comparison
^^^^^^^^^^^^^^^

The falling output of inverter_x1 at tt is compared with t = C VDD / (2 I). I is the on-current of the kit's nfet_g5v0d10v5 at W = 1 um, L = 0.5 um and VGS = VDS = 3.3 V. C is the 100 fF load plus the cell's own output capacitance. benches/logic_on_current.sp reads both. It holds a copy of inverter_x1 with A at VDD and Y at VDD/2, as at the 50 % point of the transition, and 1 V of AC on Y gives the capacitance from Y to every other net and, once more, the part from Y to A, which counts twice because input and output swing in opposite directions. Another copy with Y at VDD must carry the same current as the kit device, which checks that the deck found its cell.

.. list-table:: inverter_x1, falling output at tt, ``signoff sim signoff/primitives.toml logic_on_current --corner tt`` and ``signoff sim signoff/primitives.toml logic --corner tt`` (``--schematic`` for the schematic), 2026-12-21
   :header-rows: 1

   * - Netlist
     - I (uA)
     - Own capacitance (fF)
     - Hand delay (ns)
     - Bench delay (ns)
     - Bench over hand
   * - schematic
     - 346.37
     - 1.83
     - 0.485
     - 0.526
     - 1.085
   * - extracted
     - 346.37
     - 5.54
     - 0.503
     - 0.546
     - 1.085

The bench reads 8.5 % above the hand value on both netlists. The hand value takes the full on-current from the first instant, while in the bench the NMOS turns on during the input edge and its current falls with its drain voltage before the output reaches VDD/2. The extracted cell adds its drain junctions and wiring, 3.7 fF more on Y. The test logic-hand-delay in tests/logic_function.test runs both decks on the schematic and requires the two to agree within 35 %, which a factor of 2 either way would fail.

Tests
^^^^^

tests/logic_function.test runs the deck on a stand-in of ideal cells (tests/cases/logic_stand_in_and.spice), in which each output follows its function through a resistor of 4 kohm, 2 kohm or 1 kohm by drive, and nand2_x1 is an AND. The AND gives 7 wrong outputs, one in every state, and no other cell gives any. Every cell's worst delay lies within 15 ps of R C ln 2, or twice that for the latch, and the worst of all is that of sr_latch_x1 (0.555 ns by hand). Loads of 101.1 fF and 98.9 fF on two outputs read as such and lie outside logic_load, and a load line without a value fails the dropped-line check. The same deck on the library's schematic cells at tt gives no wrong output. tests/test_logic_function.py gives the post script small hand-written waveform files in tests/cases: a correct run of one cell of each function, outputs at 0.89 VDD and 0.11 VDD (wrong) and at 0.91 VDD and 0.09 VDD (right), a latch that loses its state while holding, two cells with delays of 0.25 ns and 0.45 ns in both orders, and each input that it must refuse.

Testbench self-checks
---------------------

ngspice drops a capacitor or resistor line that it can't read with only a warning, and takes a source without a value as 0 A with only a note. In both cases it exits 0 and the rest of the netlist still gives figures. Our testbenches therefore check their own input in two ways.

- Every testbench of signoff/primitives.toml has ``benches/dropped_lines.py`` as its post script. It reads the run's log and exits non-zero when ngspice reports a line that it dropped or set to zero (an invalid instance line, a source with no value, an illegal continuation line, an unreadable instance name or a repeated subcircuit), which voids the run. signoff already voids a run on the first of these warnings, but not on a source with no value, and the tests run the testbenches outside signoff.
- Every testbench also measures what it expects to find and prints it as a figure held by an own row of the configuration.

.. list-table:: Own rows, whole run of ``signoff run signoff/primitives.toml`` on 2026-12-21
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - What it catches
     - Least, greatest
   * - pair_tail
     - ``pair.tail_error_pct``, current through both loads against the tail
     - -0.1 % to 0.1 %
     - a tail source that lost its value (the pair is off and its offset reads zero), or drain current that leaves by another path
     - 0.00004 %, 0.00077 %
   * - capacitor_bank
     - ``capacitors.bank_excess_pct``, each bank over its unit count times one kit unit of the same size, measured in the same run
     - 0 % to 10 %
     - a lost unit or coupling line, because wiring can only add to a bank
     - 4.55 %, 7.19 %
   * - mirror_reference
     - ``mirror.reference_error_pct``, current into REF against the rated reference
     - -0.1 % to 0.1 %
     - a reference source that lost its value. The outputs are now taken against this current, not against the rated one
     - 0 %, 0 %
   * - route_leg
     - ``route.leg_fringe_share``, each leg's capacitance per micron between the hand bounds of the route's hand check, as the share of the free fringe it keeps
     - 0 to 1
     - a leg that lost a segment, its plane or its shields
     - 0.448, 0.622
   * - switch_sample
     - ``switch.sample_pf``, each held node's capacitance, read back from 10 fC pushed into it after the pedestal is read
     - 1.0 pF to 1.3 pF
     - a lost sampling capacitor or OUT net. The stand-in case with an ideal switch and 50 fF of junction reads 1.05 pF, the charge over the capacitance
     - 1.190 pF, 1.243 pF

The kit units of capacitor_bank are three cap_mim_m3_1 devices of 2 um, 4 um and 8 um in the testbench itself, which signoff notes as kit devices that are in no layout. The mirror testbench holds two more, the unit device and its cascode that feed the REF of mirror_n_sink, which has no reference of its own (see current_mirror). With the kit's C = Ca (w + dw)(l + dw) and no mismatch, 8 units of 8 um hold 8 x 2.0 x 8.15^2 = 1062.76 fF, and CFP of cap_stage holds 1111.16 fF in the same run, 4.55 % more, as printed. The route bounds use Magic's coefficients for a 0.5 um wire with neighbours 0.5 um away on both sides over its plane: 191.93 aF/um without fringe and 326.03 aF/um with it on metal 2, 207.54 aF/um and 347.24 aF/um on metal 3. route_short keeps 0.622 of the fringe, the 62 % of the hand check above.

The tests run each testbench on stand-in netlists in tests/cases with the same post script. The three garbled cases that used to be listed misses (a capacitor and a route line without a node or value, and a mirror output source without a value) now fail their testbench. Without the post script the garbled capacitor case still fails capacitor_bank (C4 reads -0.05 %), but the garbled route and mirror cases do not fail any figure, because the lines they lose are smaller than any bound we can hold. The tests also hold a case just past each own row, a reference or tail source without a value, and a sampling capacitor without a value. The pedestal attempts script (see Pedestal) runs the same testbench text and reads the same held capacitance.

OTA testbenches
~~~~~~~~~~~~~~~

The testbenches of the OTA's rows in signoff/mdac.toml (ota_gain, ota_loop, ota_step, ota_cm_amplify and ota_cm_sampling) are tested by tests/ota_benches.test on a stand-in ``ota`` of ideal elements in tests/cases/ota_stand_in.spice. It has the cell's 14 ports and the folding nodes FOLDP and FOLDN that the testbenches load, and each case file sets its values.

- The input pair is a transconductance into each folding node, which has its own resistance and capacitance. A current transfer of unit gain passes the node's current to its output, so the folding node sets the second pole.
- Each output has a resistance to VCM and a capacitance. A bridge between the outputs carries no common-mode current, and its conductance moves with the output difference, so the two swing ends of ota_gain read different gains.
- A common-mode sense drives CMFB_OUT through its own resistance and capacitance, and CMFB_IN sets a sink current on both outputs.
- The supply current from VDD can move with the output difference. IBIAS sees 100 kohm to VSS.

The test file gives the hand calculation of every case. The readings below come from ``KIESEL_TESTS=ota_benches.test tests/run`` on 2026-12-20.

.. list-table:: Stand-in cases, hand value and testbench reading
   :header-rows: 1

   * - Testbench
     - Case
     - Hand value
     - Reading
   * - ota_gain
     - exact
     - 80 dB at rest, 78.2728 dB with OUTP high, 82.1581 dB with OUTP low
     - 80, 78.2728, 82.1581 dB
   * - ota_gain
     - high_end_low, low_end_low
     - 71.8692 dB at one end, 76.7726 dB at the other
     - the same, in both orders
   * - ota_gain (supply)
     - supply_high_end, supply_low_end
     - 1.18 mA at rest, 1.202 mA at one end, 1.158 mA at the other
     - the same, in both orders
   * - ota_loop
     - exact
     - 83.634 deg at 59.295 MHz, 73.829 dB at 10 Hz
     - 83.633 deg at 59.294 MHz, 73.828 dB
   * - ota_loop
     - margin_low
     - 59.773 deg
     - 59.768 deg
   * - ota_loop
     - swapped
     - -96.366 deg
     - -96.367 deg
   * - ota_step
     - exact
     - 0.1015 mV
     - 0.101 mV
   * - ota_step
     - error_high
     - 1.0368 mV
     - 1.036 mV
   * - ota_cm_amplify
     - exact, margin_low
     - 87.005 deg, 59.703 deg
     - 87.001 deg, 59.702 deg
   * - ota_cm_sampling
     - exact, margin_low
     - 72.436 deg, 59.785 deg
     - 72.422 deg, 59.781 deg

Every row has a case just past its limit, and the gain and supply rows have one at each swing end in turn. Each testbench also runs a stand-in whose CMFB_IN moves nothing while its sinks draw 1 uA, which voids the run because no held point is found, a stand-in with its ROUTN line garbled, which fails the dropped-line check, a stand-in without the folding nodes and a case netlist that is missing. Without the dropped-line check the garbled stand-in meets the gain row, because the lost resistor raises the gain.

``ota_step.step_error_mv`` is the difference of two levels that ngspice's meas keeps to 7 digits, so it resolves 1 uV. The row's 0.008 mV at ff_cold therefore has a single digit.

The stand-in without folding nodes showed a fault of the testbenches, which we fixed. Its bench capacitors on x1.foldp and x1.foldn land on new nodes with no DC path, so every operating point is singular. After gmin and source stepping fail, ngspice 45 falls back by default to a transient operating point, which the testbenches' .options do not bound. ota_step, ota_cm_amplify and ota_cm_sampling then reported a held point and printed their figures without the 214.6 fF wells, and nothing voided the run. ota_loop voided only because its search failed, and ota_gain ran for 900 s without ending. The five row testbenches now deselect the fallback with ``optran 1 20 20 0 10u 0`` at the start of their control block, which keeps the stepping counts of .options, and the case fails each of them in under 0.4 s. No run of the OTA schematic had reached the fallback, and every figure of the five testbenches at the five corners is the same before and after the change (``signoff sim signoff/mdac.toml BENCH --schematic`` for each testbench, 2026-12-20). The one-off testbenches ota_overshoot, ota_cm_step_amplify and ota_cm_step_sampling have no tests and still have the fallback.
