* comparator decision time, ready order and kickback at 1 mV of overdrive, clock_phases driven from CLK

.include sizing/stage.param

.param supply = {vdd}
.param common = 1.65
.param source_ohm = 50
.param decoupling = 100p
.param input_load = {c_sample + c_feedback}
.param overdrive = 1m
.param edge = 0.2n
.param load_phase = 1p
.param load_early = 0.5p
.param load_latch = 0.2p
.param output_load = 10f
.csparam common = {common}
.csparam reference = {vref}
.csparam expected_input_load = {input_load}
.csparam expected_decoupling = {decoupling}
.csparam expected_output_load = {output_load}

* CLOCK
* CLK starts high, in P1, whose operating point has the gates at VCM. The
* first fall is a warm-up decision. Three whole periods follow, whose
* decisions are timed. The period is 50 ns, half the stage's, to save run
* time. Every edge of the clock generator lies within 8 ns of its CLK edge,
* and the gates settle within a few ns of P1.
.param first_fall = 5n
.param period = 50n
.csparam first_fall = {first_fall}
.csparam period = {period}
.csparam stop = {first_fall + 3*period + 20n}
VCLK clk 0 pwl(0 {supply} {first_fall - edge/2} {supply} {first_fall + edge/2} 0
+ {first_fall + period/2 - edge/2} 0 {first_fall + period/2 + edge/2} {supply}
+ {first_fall + period - edge/2} {supply} {first_fall + period + edge/2} 0
+ {first_fall + 1.5*period - edge/2} 0 {first_fall + 1.5*period + edge/2} {supply}
+ {first_fall + 2*period - edge/2} {supply} {first_fall + 2*period + edge/2} 0
+ {first_fall + 2.5*period - edge/2} 0 {first_fall + 2.5*period + edge/2} {supply}
+ {first_fall + 3*period - edge/2} {supply} {first_fall + 3*period + edge/2} 0)

VDDCLOCK vddclock 0 {supply}
XCLOCK clk p1 p1b p1e p1eb p2 p2b latch vddclock 0 clock_phases

* CLOCK LOADS
* The clock testbench's loads, which stand for the rest of the stage
CP1 p1 0 {load_phase}
CP1B p1b 0 {load_phase}
CP1E p1e 0 {load_early}
CP1EB p1eb 0 {load_early}
CP2 p2 0 {load_phase}
CP2B p2b 0 {load_phase}
CLATCH latch 0 {load_latch}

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

* INPUTS
* Each input comes through the same 50 ohm and carries the stage's own
* Cs + Cf. Each comparator sits 1 mV from its threshold, on the side that
* PATTERN gives and that changes in the middle of P2. The upper one goes
* below, above, below, below, and the lower one the reverse, so that the
* timed decisions change up, change down and hold.
VPATTERN pattern 0 pwl(0 -1 {first_fall + 0.2*period} -1 {first_fall + 0.2*period + edge} 1
+ {first_fall + 1.2*period} 1 {first_fall + 1.2*period + edge} -1)
BHIGHP high_p_source 0 V = {common} + ({threshold_high} + v(pattern) * {overdrive}) / 2
BHIGHN high_n_source 0 V = {common} - ({threshold_high} + v(pattern) * {overdrive}) / 2
BLOWP low_p_source 0 V = {common} + ({threshold_low} - v(pattern) * {overdrive}) / 2
BLOWN low_n_source 0 V = {common} - ({threshold_low} - v(pattern) * {overdrive}) / 2
RHIGHP high_p_source high_p {source_ohm}
CHIGHP high_p 0 {input_load}
RHIGHN high_n_source high_n {source_ohm}
CHIGHN high_n 0 {input_load}
RLOWP low_p_source low_p {source_ohm}
CLOWP low_p 0 {input_load}
RLOWN low_n_source low_n {source_ohm}
CLOWN low_n 0 {input_load}

* COMPARATORS
* The upper one takes VREFN on its positive side, the lower one VREFP.
VDDC vddc 0 {supply}
XHIGH high_p high_n refn refp vcm p1 p1b p2 p2b latch high highb high_ready vddc 0 comparator
XLOW low_p low_n refp refn vcm p1 p1b p2 p2b latch low lowb low_ready vddc 0 comparator

* OUTPUT LOADS
* The decision logic's NAND2 and NOR2 inputs and wiring
CHIGH high 0 {output_load}
CHIGHB highb 0 {output_load}
CHIGH_READY high_ready 0 {output_load}
CLOW low 0 {output_load}
CLOWB lowb 0 {output_load}
CLOW_READY low_ready 0 {output_load}

* START POINT
* In P1, as the generator holds it while CLK is high
.nodeset v(p1)={supply} v(p1b)=0 v(p1e)={supply} v(p1eb)=0 v(p2)=0 v(p2b)={supply} v(latch)=0
.nodeset v(high)=0 v(highb)={supply} v(low)=0 v(lowb)={supply}

* At trtol 2 the delay from CLK to ready reads within 20 ps of a run at
* reltol 1e-4, and 0.12 ns long at the default tolerances. Without the
* 1e12 ohm shunts KLU takes about ten Newton iterations a time point on the
* floating gates, with them three and a half.
.options klu rshunt=1e12 trtol=2 itl1=100 itl2=50 gminsteps=10 srcsteps=10

.control
set num_threads=1
* No transient operating-point fallback, which can run for minutes on a
* broken circuit
optran 1 10 10 0 10u 0

* LOADS AS WRITTEN
let loads_off = abs(@chighp[capacitance] / const.expected_input_load - 1) + abs(@chighn[capacitance] / const.expected_input_load - 1)
let loads_off = loads_off + abs(@clowp[capacitance] / const.expected_input_load - 1) + abs(@clown[capacitance] / const.expected_input_load - 1)
let loads_off = loads_off + abs(@crefp[capacitance] / const.expected_decoupling - 1) + abs(@crefn[capacitance] / const.expected_decoupling - 1)
let loads_off = loads_off + abs(@cvcm[capacitance] / const.expected_decoupling - 1)
let loads_off = loads_off + abs(@chigh[capacitance] / const.expected_output_load - 1) + abs(@chighb[capacitance] / const.expected_output_load - 1)
let loads_off = loads_off + abs(@chigh_ready[capacitance] / const.expected_output_load - 1) + abs(@clow[capacitance] / const.expected_output_load - 1)
let loads_off = loads_off + abs(@clowb[capacitance] / const.expected_output_load - 1) + abs(@clow_ready[capacitance] / const.expected_output_load - 1)
let input_load_pf = 1e12 * @chighp[capacitance]
echo "input_load_pf = $&input_load_pf"
if loads_off gt 1e-6
  let void = load_not_as_written
end

* RUN
tran 0.05n $&const.stop 0 0.5n
let run_end = time[length(time) - 1]
if run_end lt const.stop * (1 - 1e-9)
  let void = run_stopped_early
end
meas tran supply_level find v(vddc) at=1n
let low_rail = 0.1 * supply_level
let middle = 0.5 * supply_level
let high_rail = 0.9 * supply_level

* LEVELS
* Each source's level late in the second P1
let quiet = const.first_fall + 0.9 * const.period
meas tran refp_level find v(refp) at=$&quiet
meas tran refn_level find v(refn) at=$&quiet
meas tran vcm_level find v(vcm) at=$&quiet
echo "reference_p_v = $&refp_level"
echo "reference_n_v = $&refn_level"
echo "vcm_v = $&vcm_level"
let levels_off = (abs(refp_level - (const.common + const.reference / 2)) gt 1e-3) + (abs(refn_level - (const.common - const.reference / 2)) gt 1e-3)
let levels_off = levels_off + (abs(vcm_level - const.common) gt 1e-3)
if levels_off gt 0
  let void = reference_level_off
end

* DECISIONS
* Three timed decisions of each comparator. Ready must be low through P1
* and when LATCH rises, and rise only once the pair shows the decision
* that the overdrive asks for, OUT above 90 % and OUTB below 10 % or the
* reverse. A wrong decision counts as well.
let clk_to_ready = 0
let latch_to_ready = 0
let violations = 0
let decision = 0
repeat 3
  let decision = decision + 1
  set k = "$&decision"
  let clk_fall = const.first_fall + decision * const.period
  let p1_middle = clk_fall - const.period / 4
  let high_expected = decision eq 1
  let low_expected = 1 - high_expected
  meas tran latch_rise_$k when v(latch)=$&middle rise=1 from=$&clk_fall
  meas tran high_ready_rise_$k when v(high_ready)=$&middle rise=1 from=$&clk_fall
  meas tran low_ready_rise_$k when v(low_ready)=$&middle rise=1 from=$&clk_fall
  let at_time = high_ready_rise_$k
  meas tran high_at_ready_$k find v(high) at=$&at_time
  meas tran highb_at_ready_$k find v(highb) at=$&at_time
  let at_time = low_ready_rise_$k
  meas tran low_at_ready_$k find v(low) at=$&at_time
  meas tran lowb_at_ready_$k find v(lowb) at=$&at_time
  let at_time = latch_rise_$k
  meas tran high_ready_at_latch_$k find v(high_ready) at=$&at_time
  meas tran low_ready_at_latch_$k find v(low_ready) at=$&at_time
  meas tran high_ready_in_p1_$k max v(high_ready) from=$&p1_middle to=$&clk_fall
  meas tran low_ready_in_p1_$k max v(low_ready) from=$&p1_middle to=$&clk_fall

  let high_shown = high_expected * (high_at_ready_$k gt high_rail) * (highb_at_ready_$k lt low_rail)
  let high_shown = high_shown + (1 - high_expected) * (high_at_ready_$k lt low_rail) * (highb_at_ready_$k gt high_rail)
  let low_shown = low_expected * (low_at_ready_$k gt high_rail) * (lowb_at_ready_$k lt low_rail)
  let low_shown = low_shown + (1 - low_expected) * (low_at_ready_$k lt low_rail) * (lowb_at_ready_$k gt high_rail)
  let violations = violations + (1 - high_shown) + (1 - low_shown)
  let violations = violations + (high_ready_at_latch_$k gt low_rail) + (low_ready_at_latch_$k gt low_rail)
  let violations = violations + (high_ready_in_p1_$k gt low_rail) + (low_ready_in_p1_$k gt low_rail)

  let delay = high_ready_rise_$k - clk_fall
  let clk_to_ready = clk_to_ready + (delay - clk_to_ready) * (delay gt clk_to_ready)
  let delay = low_ready_rise_$k - clk_fall
  let clk_to_ready = clk_to_ready + (delay - clk_to_ready) * (delay gt clk_to_ready)
  let delay = high_ready_rise_$k - latch_rise_$k
  let latch_to_ready = latch_to_ready + (delay - latch_to_ready) * (delay gt latch_to_ready)
  let delay = low_ready_rise_$k - latch_rise_$k
  let latch_to_ready = latch_to_ready + (delay - latch_to_ready) * (delay gt latch_to_ready)
end
let clk_to_ready_ns = 1e9 * clk_to_ready
let latch_to_ready_ns = 1e9 * latch_to_ready
echo "clk_to_ready_ns = $&clk_to_ready_ns"
echo "latch_to_ready_ns = $&latch_to_ready_ns"
echo "ready_violations = $&violations"

* KICKBACK
* Over the whole period from the second timed decision's CLK fall: each
* node's peak distance from its source, and the time from that peak until
* it stays within 0.05 mV
let window_start = const.first_fall + 2 * const.period
let inside = (time ge window_start) * (time lt window_start + const.period)
let distance = abs(v(refp) - v(refp_source)) * inside
let peak = vecmax(distance)
let peak_at = vecmax(time * (distance ge peak))
let settled_at = vecmax(time * (time gt peak_at) * (distance gt 5e-5))
let kick_refp_mv = 1000 * peak
let kick_refp_recovery_ns = 1e9 * (settled_at - peak_at) * (settled_at gt peak_at)
let distance = abs(v(refn) - v(refn_source)) * inside
let peak = vecmax(distance)
let peak_at = vecmax(time * (distance ge peak))
let settled_at = vecmax(time * (time gt peak_at) * (distance gt 5e-5))
let kick_refn_mv = 1000 * peak
let kick_refn_recovery_ns = 1e9 * (settled_at - peak_at) * (settled_at gt peak_at)
let distance = abs(v(vcm) - v(vcm_source)) * inside
let peak = vecmax(distance)
let peak_at = vecmax(time * (distance ge peak))
let settled_at = vecmax(time * (time gt peak_at) * (distance gt 5e-5))
let kick_vcm_mv = 1000 * peak
let kick_vcm_recovery_ns = 1e9 * (settled_at - peak_at) * (settled_at gt peak_at)
let distance = abs(v(high_p) - v(high_p_source))
let distance = distance + (abs(v(high_n) - v(high_n_source)) - distance) * (abs(v(high_n) - v(high_n_source)) gt distance)
let distance = distance + (abs(v(low_p) - v(low_p_source)) - distance) * (abs(v(low_p) - v(low_p_source)) gt distance)
let distance = distance + (abs(v(low_n) - v(low_n_source)) - distance) * (abs(v(low_n) - v(low_n_source)) gt distance)
let distance = distance * inside
let peak = vecmax(distance)
let peak_at = vecmax(time * (distance ge peak))
let settled_at = vecmax(time * (time gt peak_at) * (distance gt 5e-5))
let kick_input_mv = 1000 * peak
let kick_input_recovery_ns = 1e9 * (settled_at - peak_at) * (settled_at gt peak_at)
echo "kick_refp_mv = $&kick_refp_mv"
echo "kick_refp_recovery_ns = $&kick_refp_recovery_ns"
echo "kick_refn_mv = $&kick_refn_mv"
echo "kick_refn_recovery_ns = $&kick_refn_recovery_ns"
echo "kick_vcm_mv = $&kick_vcm_mv"
echo "kick_vcm_recovery_ns = $&kick_vcm_recovery_ns"
echo "kick_input_mv = $&kick_input_mv"
echo "kick_input_recovery_ns = $&kick_input_recovery_ns"

* SUPPLY
* Both comparators' charge over three whole periods, each with one
* decision, at the stage's 10 MHz
let supply_start = const.first_fall + 10n
let supply_end = supply_start + 3 * const.period
meas tran comparator_charge integ i(vddc) from=$&supply_start to=$&supply_end
let comparators_ma = -1000 * comparator_charge / 3 * 10e6
echo "comparators_ma = $&comparators_ma"
.endc

.end
