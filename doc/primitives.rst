Primitive notes
===============

Every primitive is a proc of the Tcl package ``kiesel`` under lib/. It takes a parameter dict, rejects an unknown key or a value out of range with an error that names the parameter, draws one cell in the open Magic session and writes the cell's subcircuit from its parameters. Lengths are given in um on the 5 nm grid. The three sizes of each primitive are listed in cells/primitive_sizes.tcl and built by ``make layouts``.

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

The areas are signoff's figures CELL.area_um2 from the whole run of ``signoff run signoff/primitives.toml`` on 2026-12-20. All six rings pass drc and pex there. signoff's lvs refuses them because their schematic holds no device, so that item is open on a tool row of signoff/pending, and checks/ring_nets.tcl stands in for it in ``make test``: it extracts each ring with Magic and requires one net, carrying the port of the schematic, and no device.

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
