Crossings
=========

The crossings are runs of the stage outside the locked corners, each with the shortest testbench that shows the block's weak point. They are run once outside CI by ``make characterise``, and a case that fails is mended and kept as a row of the project's configuration, or listed on signoff/pending. None of them has been run yet, because the stage is not built. The list is held by the pending row plan:crossings:stage.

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
