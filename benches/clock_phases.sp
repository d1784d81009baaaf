* clock_phases edge order, non-overlap and supply at 10 MHz

.param supply = {vdd}
.param period = 100n
.param edge = 0.2n
.param load_phase = 1p
.param load_early = 0.5p
.param load_latch = 0.2p

VDD vdd 0 {supply}

* CLOCK
* CLK starts high, in the sampling phase, so the first edge starts P2.
VCLK clk 0 pulse({supply} 0 5n {edge} {edge} {period/2 - edge} {period})

X1 clk p1 p1b p1e p1eb p2 p2b latch vdd 0 clock_phases

* SWITCH LOADS
* Gate capacitance of the stage's switches and their wiring, taken
* generously (Clock phases and decision logic, Loads). Each load is fed
* through a 0 V source, so that the control script can read its
* capacitance back from the charge of one edge.
VSENSEP1 p1 loadp1 0
CP1 loadp1 0 {load_phase}
VSENSEP1B p1b loadp1b 0
CP1B loadp1b 0 {load_phase}
VSENSEP1E p1e loadp1e 0
CP1E loadp1e 0 {load_early}
VSENSEP1EB p1eb loadp1eb 0
CP1EB loadp1eb 0 {load_early}
VSENSEP2 p2 loadp2 0
CP2 loadp2 0 {load_phase}
VSENSEP2B p2b loadp2b 0
CP2B loadp2b 0 {load_phase}
VSENSELATCH latch loadlatch 0
CLATCH loadlatch 0 {load_latch}

.options klu reltol=1e-4 itl1=100 itl2=50 gminsteps=10 srcsteps=10

.control
set num_threads=1
* ngspice falls back to a transient operating point when gmin and source
* stepping fail, which can run for minutes on a broken circuit, so it is
* deselected (step 0).
optran 1 10 10 0 10u 0

* Four clock edges after the start. Every edge of every output is found in
* the 15 ns after its clock edge, and every level is checked in the 30 ns
* before the next one. With reltol 1e-4 the gaps read within 10 ps and the
* delay to P2 within 15 ps of a run with a 10 ps step.
tran 0.1n 200n 0 0.5n

* LEVELS
meas tran supply_level find v(vdd) at=1n
let low = 0.1 * supply_level
let middle = 0.5 * supply_level
let high = 0.9 * supply_level

* LOADS
* Each load's charge over its rising edge, over the voltage it rose by
meas tran charge_p1 integ i(vsensep1) from=50n to=100n
meas tran charge_p1b integ i(vsensep1b) from=0 to=50n
meas tran charge_p1e integ i(vsensep1e) from=50n to=100n
meas tran charge_p1eb integ i(vsensep1eb) from=0 to=50n
meas tran charge_p2 integ i(vsensep2) from=0 to=50n
meas tran charge_p2b integ i(vsensep2b) from=50n to=100n
meas tran charge_latch integ i(vsenselatch) from=0 to=50n
meas tran p1_start_level find v(p1) at=50n
meas tran p1_end_level find v(p1) at=100n
meas tran p1b_start_level find v(p1b) at=0
meas tran p1b_end_level find v(p1b) at=50n
meas tran p1e_start_level find v(p1e) at=50n
meas tran p1e_end_level find v(p1e) at=100n
meas tran p1eb_start_level find v(p1eb) at=0
meas tran p1eb_end_level find v(p1eb) at=50n
meas tran p2_start_level find v(p2) at=0
meas tran p2_end_level find v(p2) at=50n
meas tran p2b_start_level find v(p2b) at=50n
meas tran p2b_end_level find v(p2b) at=100n
meas tran latch_start_level find v(latch) at=0
meas tran latch_end_level find v(latch) at=50n
let load_p1_pf = 1e12 * charge_p1 / (p1_end_level - p1_start_level)
let load_p1b_pf = 1e12 * charge_p1b / (p1b_end_level - p1b_start_level)
let load_p1e_pf = 1e12 * charge_p1e / (p1e_end_level - p1e_start_level)
let load_p1eb_pf = 1e12 * charge_p1eb / (p1eb_end_level - p1eb_start_level)
let load_p2_pf = 1e12 * charge_p2 / (p2_end_level - p2_start_level)
let load_p2b_pf = 1e12 * charge_p2b / (p2b_end_level - p2b_start_level)
let load_latch_pf = 1e12 * charge_latch / (latch_end_level - latch_start_level)
echo "load_p1_pf = $&load_p1_pf"
echo "load_p1b_pf = $&load_p1b_pf"
echo "load_p1e_pf = $&load_p1e_pf"
echo "load_p1eb_pf = $&load_p1eb_pf"
echo "load_p2_pf = $&load_p2_pf"
echo "load_p2b_pf = $&load_p2b_pf"
echo "load_latch_pf = $&load_latch_pf"
* a load off by 2 % or more is not the bench's
let load_errors = (abs(load_p1_pf / (1e12 * @cp1[capacitance]) - 1) gt 0.02)
let load_errors = load_errors + (abs(load_p1b_pf / (1e12 * @cp1b[capacitance]) - 1) gt 0.02)
let load_errors = load_errors + (abs(load_p1e_pf / (1e12 * @cp1e[capacitance]) - 1) gt 0.02)
let load_errors = load_errors + (abs(load_p1eb_pf / (1e12 * @cp1eb[capacitance]) - 1) gt 0.02)
let load_errors = load_errors + (abs(load_p2_pf / (1e12 * @cp2[capacitance]) - 1) gt 0.02)
let load_errors = load_errors + (abs(load_p2b_pf / (1e12 * @cp2b[capacitance]) - 1) gt 0.02)
let load_errors = load_errors + (abs(load_latch_pf / (1e12 * @clatch[capacitance]) - 1) gt 0.02)
if load_errors gt 0
  let void = load_not_read_back
end

* SUPPLY
meas tran supply_average avg i(vdd) from=5n to=105n
let supply_ma = -1000 * supply_average
echo "supply_ma = $&supply_ma"

* EDGES
* Worst values over both periods. A pair is off once the phase is below
* 10 % and its complement above 90 %, and starts on once either has left
* that level.
let gap_p1_p2 = 1
let gap_p1e_p2 = 1
let gap_p2_p1 = 1
let gap_p2_p1e = 1
let lead = 1
let overlap = -1
let clk_to_p2 = 0
let p1_edge = 0
let latch_after_p1 = 1
let latch_before_p1 = 1
let latch_violations = 0
let level_errors = 0
let p1e_fall = 0
let p1eb_rise = 0
let p1_fall = 0
let p1b_rise = 0
let p2b_fall = 0
let latch_rise = 0
let p2_fall = 0
let p2b_rise = 0
let latch_fall = 0
let p1b_fall = 0
let p1_rise = 0
let p1eb_fall = 0
let p1e_rise = 0
let index = 0
repeat 2
  let index = index + 1
  set k = "$&index"

  * CLK falls, P1E and P1 open, P2 closes
  meas tran clk_fall_$k when v(clk)=$&middle fall=$k
  let window_start = clk_fall_$k
  let window_end = window_start + 15n
  meas tran p1e_off_$k when v(p1e)=$&low fall=1 from=$&window_start to=$&window_end
  meas tran p1eb_off_$k when v(p1eb)=$&high rise=1 from=$&window_start to=$&window_end
  meas tran p1_leave_$k when v(p1)=$&high fall=1 from=$&window_start to=$&window_end
  meas tran p1b_leave_$k when v(p1b)=$&low rise=1 from=$&window_start to=$&window_end
  meas tran p1_off_$k when v(p1)=$&low fall=1 from=$&window_start to=$&window_end
  meas tran p1b_off_$k when v(p1b)=$&high rise=1 from=$&window_start to=$&window_end
  meas tran p2_start_$k when v(p2)=$&low rise=1 from=$&window_start to=$&window_end
  meas tran p2b_start_$k when v(p2b)=$&high fall=1 from=$&window_start to=$&window_end
  meas tran latch_start_$k when v(latch)=$&low rise=1 from=$&window_start to=$&window_end
  meas tran p1e_fall_$k when v(p1e)=$&middle fall=1 from=$&window_start to=$&window_end
  meas tran p1eb_rise_$k when v(p1eb)=$&middle rise=1 from=$&window_start to=$&window_end
  meas tran p1_fall_$k when v(p1)=$&middle fall=1 from=$&window_start to=$&window_end
  meas tran p1b_rise_$k when v(p1b)=$&middle rise=1 from=$&window_start to=$&window_end
  meas tran p2_rise_$k when v(p2)=$&middle rise=1 from=$&window_start to=$&window_end
  meas tran p2b_fall_$k when v(p2b)=$&middle fall=1 from=$&window_start to=$&window_end
  meas tran latch_rise_$k when v(latch)=$&middle rise=1 from=$&window_start to=$&window_end

  let early_off = p1e_off_$k + (p1eb_off_$k - p1e_off_$k) * (p1eb_off_$k gt p1e_off_$k)
  let sample_leave = p1_leave_$k + (p1b_leave_$k - p1_leave_$k) * (p1b_leave_$k lt p1_leave_$k)
  let sample_off = p1_off_$k + (p1b_off_$k - p1_off_$k) * (p1b_off_$k gt p1_off_$k)
  let amplify_on = p2_start_$k + (p2b_start_$k - p2_start_$k) * (p2b_start_$k lt p2_start_$k)
  let gap = amplify_on - sample_off
  let gap_p1_p2 = gap_p1_p2 + (gap - gap_p1_p2) * (gap lt gap_p1_p2)
  let gap = amplify_on - early_off
  let gap_p1e_p2 = gap_p1e_p2 + (gap - gap_p1e_p2) * (gap lt gap_p1e_p2)
  let gap = sample_leave - early_off
  let lead = lead + (gap - lead) * (gap lt lead)
  let gap = latch_start_$k - sample_off
  let latch_after_p1 = latch_after_p1 + (gap - latch_after_p1) * (gap lt latch_after_p1)
  let latch_violations = latch_violations + (gap le 0)
  let delay = p2_rise_$k - window_start
  let clk_to_p2 = clk_to_p2 + (delay - clk_to_p2) * (delay gt clk_to_p2)

  * both above 50 %, P1E and P1 falling, P2 rising
  let both = p1e_fall_$k - p1eb_rise_$k
  let overlap = overlap + (both - overlap) * (both gt overlap)
  let both = p1_fall_$k - p1b_rise_$k
  let overlap = overlap + (both - overlap) * (both gt overlap)
  let both = p2b_fall_$k - p2_rise_$k
  let overlap = overlap + (both - overlap) * (both gt overlap)

  let delay = p1_off_$k - p1_leave_$k
  let p1_edge = p1_edge + (delay - p1_edge) * (delay gt p1_edge)
  let delay = p1b_off_$k - p1b_leave_$k
  let p1_edge = p1_edge + (delay - p1_edge) * (delay gt p1_edge)

  let delay = p1e_fall_$k - window_start
  let p1e_fall = p1e_fall + (delay - p1e_fall) * (delay gt p1e_fall)
  let delay = p1eb_rise_$k - window_start
  let p1eb_rise = p1eb_rise + (delay - p1eb_rise) * (delay gt p1eb_rise)
  let delay = p1_fall_$k - window_start
  let p1_fall = p1_fall + (delay - p1_fall) * (delay gt p1_fall)
  let delay = p1b_rise_$k - window_start
  let p1b_rise = p1b_rise + (delay - p1b_rise) * (delay gt p1b_rise)
  let delay = p2b_fall_$k - window_start
  let p2b_fall = p2b_fall + (delay - p2b_fall) * (delay gt p2b_fall)
  let delay = latch_rise_$k - window_start
  let latch_rise = latch_rise + (delay - latch_rise) * (delay gt latch_rise)

  * levels through the amplifying phase
  let window_start = clk_fall_$k + 15n
  let window_end = window_start + 30n
  meas tran p1_top_$k max v(p1) from=$&window_start to=$&window_end
  meas tran p1b_bottom_$k min v(p1b) from=$&window_start to=$&window_end
  meas tran p1e_top_$k max v(p1e) from=$&window_start to=$&window_end
  meas tran p1eb_bottom_$k min v(p1eb) from=$&window_start to=$&window_end
  meas tran p2_bottom_$k min v(p2) from=$&window_start to=$&window_end
  meas tran p2b_top_$k max v(p2b) from=$&window_start to=$&window_end
  meas tran latch_bottom_$k min v(latch) from=$&window_start to=$&window_end
  let level_errors = level_errors + (p1_top_$k gt low) + (p1b_bottom_$k lt high) + (p1e_top_$k gt low)
  let level_errors = level_errors + (p1eb_bottom_$k lt high) + (p2_bottom_$k lt high) + (p2b_top_$k gt low)
  let level_errors = level_errors + (latch_bottom_$k lt high)

  * CLK rises, P2 opens, P1 and P1E close
  meas tran clk_rise_$k when v(clk)=$&middle rise=$k
  let window_start = clk_rise_$k
  let window_end = window_start + 15n
  meas tran p2_off_$k when v(p2)=$&low fall=1 from=$&window_start to=$&window_end
  meas tran p2b_off_$k when v(p2b)=$&high rise=1 from=$&window_start to=$&window_end
  meas tran p1_start_$k when v(p1)=$&low rise=1 from=$&window_start to=$&window_end
  meas tran p1b_start_$k when v(p1b)=$&high fall=1 from=$&window_start to=$&window_end
  meas tran p1e_start_$k when v(p1e)=$&low rise=1 from=$&window_start to=$&window_end
  meas tran p1eb_start_$k when v(p1eb)=$&high fall=1 from=$&window_start to=$&window_end
  meas tran latch_end_$k when v(latch)=$&low fall=1 from=$&window_start to=$&window_end
  meas tran p2_fall_$k when v(p2)=$&middle fall=1 from=$&window_start to=$&window_end
  meas tran p2b_rise_$k when v(p2b)=$&middle rise=1 from=$&window_start to=$&window_end
  meas tran p1_rise_$k when v(p1)=$&middle rise=1 from=$&window_start to=$&window_end
  meas tran p1b_fall_$k when v(p1b)=$&middle fall=1 from=$&window_start to=$&window_end
  meas tran p1e_rise_$k when v(p1e)=$&middle rise=1 from=$&window_start to=$&window_end
  meas tran p1eb_fall_$k when v(p1eb)=$&middle fall=1 from=$&window_start to=$&window_end
  meas tran latch_fall_$k when v(latch)=$&middle fall=1 from=$&window_start to=$&window_end

  let amplify_off = p2_off_$k + (p2b_off_$k - p2_off_$k) * (p2b_off_$k gt p2_off_$k)
  let sample_on = p1_start_$k + (p1b_start_$k - p1_start_$k) * (p1b_start_$k lt p1_start_$k)
  let early_on = p1e_start_$k + (p1eb_start_$k - p1e_start_$k) * (p1eb_start_$k lt p1e_start_$k)
  let gap = sample_on - amplify_off
  let gap_p2_p1 = gap_p2_p1 + (gap - gap_p2_p1) * (gap lt gap_p2_p1)
  let gap = early_on - amplify_off
  let gap_p2_p1e = gap_p2_p1e + (gap - gap_p2_p1e) * (gap lt gap_p2_p1e)
  let gap = sample_on - latch_end_$k
  let latch_before_p1 = latch_before_p1 + (gap - latch_before_p1) * (gap lt latch_before_p1)
  let latch_violations = latch_violations + (gap le 0)

  * both above 50 %, P1 and P1E rising, P2 falling
  let both = p1b_fall_$k - p1_rise_$k
  let overlap = overlap + (both - overlap) * (both gt overlap)
  let both = p1eb_fall_$k - p1e_rise_$k
  let overlap = overlap + (both - overlap) * (both gt overlap)
  let both = p2_fall_$k - p2b_rise_$k
  let overlap = overlap + (both - overlap) * (both gt overlap)

  let delay = p2_fall_$k - window_start
  let p2_fall = p2_fall + (delay - p2_fall) * (delay gt p2_fall)
  let delay = p2b_rise_$k - window_start
  let p2b_rise = p2b_rise + (delay - p2b_rise) * (delay gt p2b_rise)
  let delay = latch_fall_$k - window_start
  let latch_fall = latch_fall + (delay - latch_fall) * (delay gt latch_fall)
  let delay = p1b_fall_$k - window_start
  let p1b_fall = p1b_fall + (delay - p1b_fall) * (delay gt p1b_fall)
  let delay = p1_rise_$k - window_start
  let p1_rise = p1_rise + (delay - p1_rise) * (delay gt p1_rise)
  let delay = p1eb_fall_$k - window_start
  let p1eb_fall = p1eb_fall + (delay - p1eb_fall) * (delay gt p1eb_fall)
  let delay = p1e_rise_$k - window_start
  let p1e_rise = p1e_rise + (delay - p1e_rise) * (delay gt p1e_rise)

  * levels through the sampling phase
  let window_start = clk_rise_$k + 15n
  let window_end = window_start + 30n
  meas tran p1_bottom_$k min v(p1) from=$&window_start to=$&window_end
  meas tran p1b_top_$k max v(p1b) from=$&window_start to=$&window_end
  meas tran p1e_bottom_$k min v(p1e) from=$&window_start to=$&window_end
  meas tran p1eb_top_$k max v(p1eb) from=$&window_start to=$&window_end
  meas tran p2_top_$k max v(p2) from=$&window_start to=$&window_end
  meas tran p2b_bottom_$k min v(p2b) from=$&window_start to=$&window_end
  meas tran latch_top_$k max v(latch) from=$&window_start to=$&window_end
  let level_errors = level_errors + (p1_bottom_$k lt high) + (p1b_top_$k gt low) + (p1e_bottom_$k lt high)
  let level_errors = level_errors + (p1eb_top_$k gt low) + (p2_top_$k gt low) + (p2b_bottom_$k lt high)
  let level_errors = level_errors + (latch_top_$k gt low)
end

* FIGURES
let nonoverlap = gap_p1_p2
let nonoverlap = nonoverlap + (gap_p1e_p2 - nonoverlap) * (gap_p1e_p2 lt nonoverlap)
let nonoverlap = nonoverlap + (gap_p2_p1 - nonoverlap) * (gap_p2_p1 lt nonoverlap)
let nonoverlap = nonoverlap + (gap_p2_p1e - nonoverlap) * (gap_p2_p1e lt nonoverlap)
let nonoverlap_ns = 1e9 * nonoverlap
let p1e_lead_ns = 1e9 * lead
* A phase whose complement crosses 50 % first is never high with it, and
* counts as no overlap.
let complement_overlap_ns = 1e9 * (overlap + abs(overlap)) / 2
let clk_to_p2_ns = 1e9 * clk_to_p2
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "p1e_lead_ns = $&p1e_lead_ns"
echo "complement_overlap_ns = $&complement_overlap_ns"
echo "clk_to_p2_ns = $&clk_to_p2_ns"
echo "latch_violations = $&latch_violations"

let gap_p1_p2_ns = 1e9 * gap_p1_p2
let gap_p1e_p2_ns = 1e9 * gap_p1e_p2
let gap_p2_p1_ns = 1e9 * gap_p2_p1
let gap_p2_p1e_ns = 1e9 * gap_p2_p1e
let latch_after_p1_ns = 1e9 * latch_after_p1
let latch_before_p1_ns = 1e9 * latch_before_p1
let p1_edge_ns = 1e9 * p1_edge
echo "gap_p1_p2_ns = $&gap_p1_p2_ns"
echo "gap_p1e_p2_ns = $&gap_p1e_p2_ns"
echo "gap_p2_p1_ns = $&gap_p2_p1_ns"
echo "gap_p2_p1e_ns = $&gap_p2_p1e_ns"
echo "latch_after_p1_ns = $&latch_after_p1_ns"
echo "latch_before_p1_ns = $&latch_before_p1_ns"
echo "p1_edge_ns = $&p1_edge_ns"

* CLK falling to each output's 50 % crossing, then CLK rising
let p1e_fall_ns = 1e9 * p1e_fall
let p1eb_rise_ns = 1e9 * p1eb_rise
let p1_fall_ns = 1e9 * p1_fall
let p1b_rise_ns = 1e9 * p1b_rise
let p2b_fall_ns = 1e9 * p2b_fall
let latch_rise_ns = 1e9 * latch_rise
let p2_fall_ns = 1e9 * p2_fall
let p2b_rise_ns = 1e9 * p2b_rise
let latch_fall_ns = 1e9 * latch_fall
let p1b_fall_ns = 1e9 * p1b_fall
let p1_rise_ns = 1e9 * p1_rise
let p1eb_fall_ns = 1e9 * p1eb_fall
let p1e_rise_ns = 1e9 * p1e_rise
echo "p1e_fall_ns = $&p1e_fall_ns"
echo "p1eb_rise_ns = $&p1eb_rise_ns"
echo "p1_fall_ns = $&p1_fall_ns"
echo "p1b_rise_ns = $&p1b_rise_ns"
echo "p2b_fall_ns = $&p2b_fall_ns"
echo "latch_rise_ns = $&latch_rise_ns"
echo "p2_fall_ns = $&p2_fall_ns"
echo "p2b_rise_ns = $&p2b_rise_ns"
echo "latch_fall_ns = $&latch_fall_ns"
echo "p1b_fall_ns = $&p1b_fall_ns"
echo "p1_rise_ns = $&p1_rise_ns"
echo "p1eb_fall_ns = $&p1eb_fall_ns"
echo "p1e_rise_ns = $&p1e_rise_ns"

echo "level_errors = $&level_errors"
if level_errors gt 0
  let void = output_left_its_level
end
.endc

.end
