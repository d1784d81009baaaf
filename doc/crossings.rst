Crossings
=========

The crossings are runs of the stage outside the locked corners, each with the shortest testbench that shows the block's weak point. They are run once outside CI by ``make characterise``, and a case that fails is mended and kept as a row of the project's configuration, or listed on signoff/pending. The stage is not built, so none of them has been run on it. Only the OTA's own gain at ff, 3.6 V has been read, on its schematic (below). The list is held by the pending row plan:crossings:stage.

.. list-table::
   :header-rows: 1

   * - Process, temperature, VDD
     - Capacitors
     - Testbenches
     - Why
   * - ss, -40 C, 3.0 V
     - high
     - residue, conversion
     - slowest switches and lowest headroom, tracking distortion of the input switch
   * - ff, 125 C, 3.0 V
     - low
     - residue, loopgain
     - fast devices at low supply
   * - ss and ff, 125 C, 3.0 V
     - high
     - residue
     - the slowest settling, because gm is lowest hot
   * - ss and ff against the opposite capacitor corner
     - low for ss, high for ff
     - residue
     - capacitance and device speed moving apart
   * - ff, -40 C and 125 C, 3.6 V
     - typical
     - loopgain with the gain read at the swing ends, residue, conversion
     - the drain-to-well current of pfet_g5v0d10v5 at ff grows with source-drain voltage, about 2.6 times for 0.3 V more, and the high supply puts that voltage on the PMOS cascodes (case 7.1 of the design review table)

OTA gain at ff, 3.6 V
---------------------

Case 7.1 asks whether the drain-to-well current of the PMOS cascodes costs gain at the swing ends when the supply is 3.6 V. Until the stage exists we ran the OTA's gain testbench on the OTA's schematic at ff, 3.6 V, once at -40 C and once at 125 C, with the estimated layout capacitance of the OTA notes:

- ``signoff sim signoff/mdac.toml ota_gain --schematic --corner ff_cold --at vdd=3.6``
- ``signoff sim signoff/mdac.toml ota_gain --schematic --corner ff_hot --at vdd=3.6``

The operating-point testbench (``ota_operating_point`` in place of ``ota_gain``, same options) was run at the same two points for the cascodes' drain-to-well current. All runs are of 2026-12-20. The 3.3 V figures are from the whole run of ``signoff run signoff/mdac.toml`` and from ``signoff sim signoff/mdac.toml ota_operating_point --schematic`` on the same day.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff, -40 C, 3.6 V
     - ff, -40 C, 3.3 V
     - ff, 125 C, 3.6 V
     - ff, 125 C, 3.3 V
   * - gain at the swing ends (dB), ota_gain row at least 72
     - 78.77
     - 78.28
     - 75.80
     - 74.23
   * - gain at the quiescent point (dB)
     - 80.26
     - 79.46
     - 77.46
     - 76.20
   * - second pole (MHz)
     - 261.1
     - 258.8
     - 199.3
     - 197.5
   * - supply current (mA), ota_supply row at most 1.2
     - 0.9787
     - 0.9766
     - 0.9810
     - 0.9792
   * - drain-to-well current of the cascode at the 1.1 V output (% of its current)
     - 0.30
     - 0.050
     - 0.10
     - 0.011
   * - gm Rout by hand over the AC gain at the swing ends (dB)
     - 1.18
     - 0.41
     - 0.63
     - 0.25

The gain row holds at both points, with 3.8 dB to spare at 125 C. The output common mode stays at VCM, so the extra 0.3 V goes to the devices above the outputs, and the gain rises by 0.5 dB and 1.6 dB against 3.3 V. The drain-to-well current of the cascode that sees the 1.1 V output grows six to nine times, and it shows as the hand figure's growing excess over the AC gain (OTA notes, Gain against gm times Rout), but it stays far below the 0.4 % to 5 % that the case assumed. The case is therefore met for the OTA on its schematic and needs no change to the circuit. The loop-gain, residue and conversion runs of the case wait on the stage, and the gain must be read again on the drawn OTA.
