* comparator trip points of the upper and lower comparator by a bounded bisection

.include sizing/stage.param

.param supply = {vdd}
.param common = 1.65
.param source_ohm = 50
.param decoupling = 100p
.param span = 0.06
.csparam steps = 9
.csparam span = {span}
.csparam high_ideal = {threshold_high}
.csparam low_ideal = {threshold_low}
.csparam common = {common}
.csparam reference = {vref}

* PHASES
* Each step starts from the operating point in P1, with the gates held at
* VCM, which stands for the end of a whole P1. CLK then falls, and the
* phases follow with the clock generator's delays at ss_hot (Clock phases
* and decision logic, Timing), each edge a ramp as long as P1's there.
.param edge = 0.675n
.param clk_fall = 1n
.param stop = 11n
.csparam stop = {stop}
.csparam level_read = {clk_fall + 2n}
.csparam ready_low_read = {clk_fall + 4n}
.csparam decision_read = {stop - 0.1n}

VDD vdd 0 {supply}
VP1 p1 0 pwl(0 {supply} {clk_fall + 2.76n - edge/2} {supply} {clk_fall + 2.76n + edge/2} 0)
VP1B p1b 0 pwl(0 0 {clk_fall + 3.04n - edge/2} 0 {clk_fall + 3.04n + edge/2} {supply})
VLATCH latch 0 pwl(0 0 {clk_fall + 4.32n - edge/2} 0 {clk_fall + 4.32n + edge/2} {supply})
VP2B p2b 0 pwl(0 {supply} {clk_fall + 6.51n - edge/2} {supply} {clk_fall + 6.51n + edge/2} 0)
VP2 p2 0 pwl(0 0 {clk_fall + 6.79n - edge/2} 0 {clk_fall + 6.79n + edge/2} {supply})

* REFERENCE MODEL
VREFP_SOURCE refp_source 0 {common + vref/2}
RREFP refp_source refp {source_ohm}
CREFP refp 0 {decoupling}
VREFN_SOURCE refn_source 0 {common - vref/2}
RREFN refn_source refn {source_ohm}
CREFN refn 0 {decoupling}
VCM_SOURCE vcm_source 0 {common}
RVCM vcm_source vcm {source_ohm}
CVCM vcm 0 {decoupling}

* COMPARATORS
* The upper one takes VREFN on its positive side, the lower one VREFP.
* The control script sets each input pair about its threshold.
VHIGHP high_p 0 {common + threshold_high/2}
VHIGHN high_n 0 {common - threshold_high/2}
VLOWP low_p 0 {common + threshold_low/2}
VLOWN low_n 0 {common - threshold_low/2}
XHIGH high_p high_n refn refp vcm p1 p1b p2 p2b latch high highb high_ready vdd 0 comparator
XLOW low_p low_n refp refn vcm p1 p1b p2 p2b latch low lowb low_ready vdd 0 comparator

* Each comparator starts in a latched state, not at its latch's balance
.nodeset v(high)=0 v(highb)={supply} v(low)=0 v(lowb)={supply}

* On two mismatch samples at tt the trip points read within 0.12 mV of runs
* with a 20 ps step at reltol 1e-4, and moved by up to 0.47 mV at the
* default truncation tolerance.
.options klu trtol=1 itl1=100 itl2=50 gminsteps=10 srcsteps=10

.control
set num_threads=1
* No transient operating-point fallback, which can run for minutes on a
* broken circuit
optran 1 10 10 0 10u 0

* SEARCH STATE
* The state lives in the const plot, which every transient leaves alone.
* Each step tries the middle of both brackets and keeps the half that
* holds the trip point. The steps are written without nested ifs, which
* ngspice runs wrongly.
set here = $curplot
setplot const
let high_below = high_ideal - span
let high_above = high_ideal + span
let low_below = low_ideal - span
let low_above = low_ideal + span
let high_try = high_ideal
let low_try = low_ideal
let undecided = 0
let index = 0
let high_gate = vector(4) * 0
let high_input = vector(4) * 0
let low_gate = vector(4) * 0
let low_input = vector(4) * 0
let levels = vector(3) * 0
setplot $here

repeat $&const.steps
  alter vhighp dc = const.common + const.high_try/2
  alter vhighn dc = const.common - const.high_try/2
  alter vlowp dc = const.common + const.low_try/2
  alter vlown dc = const.common - const.low_try/2
  tran 0.05n $&const.stop 0 0.5n

  * GATES AT THE END, LEVELS LATE IN P1
  meas tran supply_level find v(vdd) at=1n
  meas tran high_gp find v(xhigh.gp) at=$&const.decision_read
  meas tran high_gn find v(xhigh.gn) at=$&const.decision_read
  meas tran low_gp find v(xlow.gp) at=$&const.decision_read
  meas tran low_gn find v(xlow.gn) at=$&const.decision_read
  meas tran refp_level find v(refp) at=$&const.level_read
  meas tran refn_level find v(refn) at=$&const.level_read
  meas tran vcm_level find v(vcm) at=$&const.level_read

  * DECISIONS
  * A step counts only when ready was low before LATCH rose, is high at the
  * end, and the pair is complementary there.
  meas tran high_ready_low find v(high_ready) at=$&const.ready_low_read
  meas tran high_ready_end find v(high_ready) at=$&const.decision_read
  meas tran high_end find v(high) at=$&const.decision_read
  meas tran highb_end find v(highb) at=$&const.decision_read
  meas tran low_ready_low find v(low_ready) at=$&const.ready_low_read
  meas tran low_ready_end find v(low_ready) at=$&const.decision_read
  meas tran low_end find v(low) at=$&const.decision_read
  meas tran lowb_end find v(lowb) at=$&const.decision_read
  let low_rail = 0.1 * supply_level
  let high_rail = 0.9 * supply_level
  let high_pair = ((high_end gt high_rail) and (highb_end lt low_rail)) or ((high_end lt low_rail) and (highb_end gt high_rail))
  let high_decided = (high_ready_low lt low_rail) and (high_ready_end gt high_rail) and high_pair
  let high_up = high_end gt 0.5 * supply_level
  let low_pair = ((low_end gt high_rail) and (lowb_end lt low_rail)) or ((low_end lt low_rail) and (lowb_end gt high_rail))
  let low_decided = (low_ready_low lt low_rail) and (low_ready_end gt high_rail) and low_pair
  let low_up = low_end gt 0.5 * supply_level
  let gates = vector(4) * 0
  let gates[0] = high_gp
  let gates[1] = high_gn
  let gates[2] = low_gp
  let gates[3] = low_gn
  let reference_levels = vector(3) * 0
  let reference_levels[0] = refp_level
  let reference_levels[1] = refn_level
  let reference_levels[2] = vcm_level

  set here = $curplot
  setplot const
  let undecided = undecided + (1 - {$here}.high_decided) + (1 - {$here}.low_decided)

  * gates and inputs of the first two steps, for the network's ratio
  let first = index eq 0
  let second = index eq 1
  let high_gate[0] = high_gate[0] + first * {$here}.gates[0]
  let high_gate[1] = high_gate[1] + first * {$here}.gates[1]
  let high_gate[2] = high_gate[2] + second * {$here}.gates[0]
  let high_gate[3] = high_gate[3] + second * {$here}.gates[1]
  let low_gate[0] = low_gate[0] + first * {$here}.gates[2]
  let low_gate[1] = low_gate[1] + first * {$here}.gates[3]
  let low_gate[2] = low_gate[2] + second * {$here}.gates[2]
  let low_gate[3] = low_gate[3] + second * {$here}.gates[3]
  let high_input[0] = high_input[0] + first * high_try
  let high_input[2] = high_input[2] + second * high_try
  let low_input[0] = low_input[0] + first * low_try
  let low_input[2] = low_input[2] + second * low_try
  let levels[0] = levels[0] + first * {$here}.reference_levels[0]
  let levels[1] = levels[1] + first * {$here}.reference_levels[1]
  let levels[2] = levels[2] + first * {$here}.reference_levels[2]

  let high_above = high_above + (high_try - high_above) * {$here}.high_up
  let high_below = high_below + (high_try - high_below) * (1 - {$here}.high_up)
  let low_above = low_above + (low_try - low_above) * {$here}.low_up
  let low_below = low_below + (low_try - low_below) * (1 - {$here}.low_up)
  let high_try = (high_above + high_below) / 2
  let low_try = (low_above + low_below) / 2
  let index = index + 1
  setplot $here
  destroy $curplot
end

* BRACKET ENDS
* Only one end of each bracket can still be where the search began, and
* the trip point might lie beyond it. One more step tries that end, or the
* middle when both ends have moved.
setplot const
let high_open_below = abs(high_below - (high_ideal - span)) lt 1e-12
let high_open_above = abs(high_above - (high_ideal + span)) lt 1e-12
let low_open_below = abs(low_below - (low_ideal - span)) lt 1e-12
let low_open_above = abs(low_above - (low_ideal + span)) lt 1e-12
let high_try = high_try + (high_below - high_try) * high_open_below + (high_above - high_try) * high_open_above
let low_try = low_try + (low_below - low_try) * low_open_below + (low_above - low_try) * low_open_above
alter vhighp dc = const.common + const.high_try/2
alter vhighn dc = const.common - const.high_try/2
alter vlowp dc = const.common + const.low_try/2
alter vlown dc = const.common - const.low_try/2
tran 0.05n $&const.stop 0 0.5n
meas tran supply_level find v(vdd) at=1n
meas tran high_ready_low find v(high_ready) at=$&const.ready_low_read
meas tran high_ready_end find v(high_ready) at=$&const.decision_read
meas tran high_end find v(high) at=$&const.decision_read
meas tran highb_end find v(highb) at=$&const.decision_read
meas tran low_ready_low find v(low_ready) at=$&const.ready_low_read
meas tran low_ready_end find v(low_ready) at=$&const.decision_read
meas tran low_end find v(low) at=$&const.decision_read
meas tran lowb_end find v(lowb) at=$&const.decision_read
let low_rail = 0.1 * supply_level
let high_rail = 0.9 * supply_level
let high_pair = ((high_end gt high_rail) and (highb_end lt low_rail)) or ((high_end lt low_rail) and (highb_end gt high_rail))
let high_decided = (high_ready_low lt low_rail) and (high_ready_end gt high_rail) and high_pair
let high_up = high_end gt 0.5 * supply_level
let low_pair = ((low_end gt high_rail) and (lowb_end lt low_rail)) or ((low_end lt low_rail) and (lowb_end gt high_rail))
let low_decided = (low_ready_low lt low_rail) and (low_ready_end gt high_rail) and low_pair
let low_up = low_end gt 0.5 * supply_level
set here = $curplot
setplot const
let undecided = undecided + (1 - {$here}.high_decided) + (1 - {$here}.low_decided)
* A bracket end that the search never moved must decide as its side does.
let outside = high_open_below * {$here}.high_up + high_open_above * (1 - {$here}.high_up)
let outside = outside + low_open_below * {$here}.low_up + low_open_above * (1 - {$here}.low_up)
let high_moved = 1 - high_open_below - high_open_above
let low_moved = 1 - low_open_below - low_open_above
let high_above = high_above + (high_try - high_above) * {$here}.high_up * high_moved
let high_below = high_below + (high_try - high_below) * (1 - {$here}.high_up) * high_moved
let low_above = low_above + (low_try - low_above) * {$here}.low_up * low_moved
let low_below = low_below + (low_try - low_below) * (1 - {$here}.low_up) * low_moved

* FIGURES
let high_mv = 1000 * ((high_above + high_below) / 2 - high_ideal)
let low_mv = 1000 * ((low_above + low_below) / 2 - low_ideal)
let bracket_mv = 1000 * (high_above - high_below)
let low_bracket = 1000 * (low_above - low_below)
let bracket_mv = bracket_mv + (low_bracket - bracket_mv) * (low_bracket gt bracket_mv)
echo "high_mv = $&high_mv"
echo "low_mv = $&low_mv"
echo "bracket_mv = $&bracket_mv"
echo "undecided_steps = $&undecided"
echo "outside_steps = $&outside"

* NETWORK
* At the end of a step the plates of each pair are shared and both drains
* are low, and each gate sits away from VCM by -(a_in (input - VCM) +
* a_ref (reference - VCM)) and shifts common to both sides. Across the
* sides the common part drops out, and the first two steps differ in their
* inputs only, which gives a_in and then a_ref. Their ratio is the
* network's, whatever the parasitics to ground, and their sum its
* attenuation.
let high_in = -((high_gate[2] - high_gate[3]) - (high_gate[0] - high_gate[1])) / (high_input[2] - high_input[0])
let high_ref = -((high_gate[0] - high_gate[1]) + high_in * high_input[0]) / (levels[1] - levels[0])
let low_in = -((low_gate[2] - low_gate[3]) - (low_gate[0] - low_gate[1])) / (low_input[2] - low_input[0])
let low_ref = -((low_gate[0] - low_gate[1]) + low_in * low_input[0]) / (levels[0] - levels[1])
let ratio_high = high_ref / high_in
let ratio_low = low_ref / low_in
let attenuation_high = high_in + high_ref
let attenuation_low = low_in + low_ref
echo "ratio_high = $&ratio_high"
echo "ratio_low = $&ratio_low"
echo "attenuation_high = $&attenuation_high"
echo "attenuation_low = $&attenuation_low"
let reference_p_v = levels[0]
let reference_n_v = levels[1]
let vcm_v = levels[2]
echo "reference_p_v = $&reference_p_v"
echo "reference_n_v = $&reference_n_v"
echo "vcm_v = $&vcm_v"

* EXPECTED
* Four input units to one reference unit within 2 %, and the reference
* model's levels within 1 mV at the end of P1
let ratio_off = (abs(ratio_high / 0.25 - 1) gt 0.02) + (abs(ratio_low / 0.25 - 1) gt 0.02)
let levels_off = (abs(reference_p_v - (common + reference / 2)) gt 1e-3) + (abs(reference_n_v - (common - reference / 2)) gt 1e-3)
let levels_off = levels_off + (abs(vcm_v - common) gt 1e-3)
if ratio_off gt 0
  let void = network_ratio_not_four_to_one
end
if levels_off gt 0
  let void = reference_level_off
end
if undecided gt 0
  let void = step_left_undecided
end
if outside gt 0
  let void = trip_point_outside_the_search
end
.endc

.end
