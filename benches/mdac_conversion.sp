* mdac_stage converting a coherent full-scale sine near Nyquist into its next stage's load

.include sizing/stage.param

.param supply = {vdd}
.param common = 1.65
.param source_ohm = 50
.param decoupling = 100p
.param bias_current = 10u
.param code_load = 10f
.param charge_scale = 1p
.param supply_scale = 1n
.param period = 100n
.param edge = 0.2n
.param read_delay = 50n
.param code_delay = 40n      $ the stage clears D1 D0 early in P1
.param warm_cycles = 2

* RECORD
* The CI form holds 17 samples and 8 cycles, the long form (long_form = 1)
* 128 samples and 61 cycles. The sine passes its first record sample at
* 0.3 rad, the phase of the behavioural model's own sine.
.param long_form = 0
.param record_samples = {long_form ? 128 : 17}
.param record_cycles = {long_form ? 61 : 8}
.param first_phase = 0.3
.param amplitude = {vref}
.param frequency = {record_cycles / (record_samples * period)}
.param first_fall = {period / 2}
.param record_fall = {first_fall + warm_cycles * period}
.param start_degrees = {first_phase * 45 / atan(1) - 360 * frequency * record_fall}
.param stop = {record_fall + (record_samples - 1) * period + read_delay + 1n}
.csparam common = {common}
.csparam reference = {vref}
.csparam amplitude = {amplitude}
.csparam frequency = {frequency}
.csparam first_phase = {first_phase}
.csparam period = {period}
.csparam read_delay = {read_delay}
.csparam code_delay = {code_delay}
.csparam record_samples = {record_samples}
.csparam record_cycles = {record_cycles}
.csparam record_fall = {record_fall}
.csparam stop = {stop}
.csparam expected_load = {c_load}
.csparam expected_memory = {c_sample + c_feedback}
.csparam expected_decoupling = {decoupling}
.csparam expected_source_ohm = {source_ohm}
.csparam expected_code_load = {code_load}
.csparam charge_scale = {charge_scale}
.csparam supply_scale = {supply_scale}

* CLOCK
* CLK starts high, in P1. The next stage runs on the inverted clock.
VCLK clk 0 pulse({supply} 0 {first_fall - edge / 2} {edge} {edge} {period / 2 - edge} {period})
VCLKB clkb 0 pulse(0 {supply} {first_fall - edge / 2} {edge} {edge} {period / 2 - edge} {period})

* INPUT
VINP inp 0 sin({common} {amplitude / 2} {frequency} 0 0 {start_degrees})
VINN inn 0 sin({common} {-amplitude / 2} {frequency} 0 0 {start_degrees})

* REFERENCE MODEL
VREFP_SOURCE refp_source 0 {common + vref / 2}
RREFP refp_source refp {source_ohm}
CREFP refp 0 {decoupling}
VREFN_SOURCE refn_source 0 {common - vref / 2}
RREFN refn_source refn {source_ohm}
CREFN refn 0 {decoupling}
VCM_SOURCE vcm_source 0 {common}
RVCM vcm_source vcm {source_ohm}
CVCM vcm 0 {decoupling}

* STAGE
* IBIAS comes from the stage's own supply, so the supply figure holds it.
* The supply's charge is integrated on 1 nF, like the next stage's below.
VDD vdd 0 {supply}
IBIAS vdd ibias {bias_current}
FSUPPLY supply_charge 0 vdd 1
CSUPPLY supply_charge 0 {supply_scale}
.ic v(supply_charge)=0
XSTAGE vdd 0 inp inn outp outn outp outn refp refn vcm ibias clk d1 d0 mdac_stage
CD1 d1 0 {code_load}
CD0 d0 0 {code_load}

* NEXT STAGE
* Its own supply keeps its clock and comparators out of the supply figure.
.include build/stage/stage_load.spice
VLOADP outp loadp 0
VLOADN outn loadn 0
VDDLOAD vddload 0 {supply}
XLOAD loadp loadn vcm clkb vddload 0 stage_load

* NEXT STAGE CHARGE
* The differential current into the next stage charges 1 pF. The simulator
* integrates it by its own rule, so its charge follows C dV of the load,
* where an integral of the current's time points falls short after each
* switch closes.
FCHARGEP 0 load_charge vloadp 1
FCHARGEN load_charge 0 vloadn 1
CCHARGE load_charge 0 {charge_scale}
.ic v(load_charge)=0

* PRE-SETTLE
* The CMFB node has no DC path. An ideal common-mode servo sets it through
* 1e14 H at the operating point, where the switched-capacitor loop would
* settle, and the inductor keeps that current through the run. The next
* stage's floating plates start at VCM.
BSERVO servo 0 V = (v(outp) + v(outn)) / 2 - v(vcm) + v(ibias)
LSERVO servo xstage.cmfb 1e14
.ic v(xload.sump)={common} v(xload.sumn)={common} v(xload.bsp)={common} v(xload.bfp)={common}
+ v(xload.bsn)={common} v(xload.bfn)={common}

.options klu rshunt=1e12 itl1=100 itl2=50 gminsteps=10 srcsteps=10

.control
set num_threads=1
* The transient operating-point fallback is switched off, because it can
* run for minutes on a broken circuit.
optran 1 10 10 0 10u 0

* ELEMENTS AS WRITTEN
let elements_off = abs(@crefp[capacitance] / const.expected_decoupling - 1) + abs(@crefn[capacitance] / const.expected_decoupling - 1)
let elements_off = elements_off + abs(@cvcm[capacitance] / const.expected_decoupling - 1)
let elements_off = elements_off + abs(@rrefp[resistance] / const.expected_source_ohm - 1) + abs(@rrefn[resistance] / const.expected_source_ohm - 1)
let elements_off = elements_off + abs(@rvcm[resistance] / const.expected_source_ohm - 1)
let elements_off = elements_off + abs(@cd1[capacitance] / const.expected_code_load - 1) + abs(@cd0[capacitance] / const.expected_code_load - 1)
let elements_off = elements_off + abs(@ccharge[capacitance] / const.charge_scale - 1) + abs(@csupply[capacitance] / const.supply_scale - 1)
if elements_off gt 1e-6
  let void = element_not_as_written
end

* RUN
tran 0.05n $&const.stop 0 0.5n
let run_end = time[length(time) - 1]
if run_end lt const.stop * (1 - 1e-9)
  let void = run_stopped_early
end
echo "record_samples = $&const.record_samples"
echo "record_cycles = $&const.record_cycles"

* INPUT AS APPLIED
* Amplitude and common mode over the record, the frequency from whole
* periods of INP, and the phase at the first record sample
let record_start = const.record_fall - const.period / 2
let record_end = const.record_fall + (const.record_samples - 1) * const.period + const.read_delay
let inside = (time ge record_start) * (time le record_end)
let input = v(inp) - v(inn)
let input_amplitude_v = (vecmax(input * inside) - vecmin(input * inside)) / 2
let input_offset = (vecmax(input * inside) + vecmin(input * inside)) / 2
let input_common = vecmax(abs(v(inp) + v(inn) - 2 * const.common) * inside) / 2
let last_rise = const.record_cycles - 1
meas tran input_rise_first when v(inp)=$&const.common rise=1 from=$&record_start
meas tran input_rise_last when v(inp)=$&const.common rise=$&last_rise from=$&record_start
let input_frequency = (last_rise - 1) / (input_rise_last - input_rise_first)
let input_frequency_mhz = 1e-6 * input_frequency
meas tran input_first find v(inp) at=$&const.record_fall
meas tran input_first_n find v(inn) at=$&const.record_fall
let input_phase_error = input_first - input_first_n - const.amplitude * sin(const.first_phase)
echo "input_amplitude_v = $&input_amplitude_v"
echo "input_frequency_mhz = $&input_frequency_mhz"
let inputs_off = (abs(input_amplitude_v - const.amplitude) gt 1e-3) + (abs(input_offset) gt 1e-3)
let inputs_off = inputs_off + (input_common gt 1e-3) + (abs(input_phase_error) gt 1e-3)
let inputs_off = inputs_off + (abs(input_frequency / const.frequency - 1) gt 1e-4)
if inputs_off gt 0
  let void = input_not_as_applied
end

* REFERENCE LEVELS
* Mean of each node over the record, kickback included
let record_time = record_end - record_start
meas tran supply_level avg v(vdd) from=$&record_start to=$&record_end
meas tran refp_mean integ v(refp) from=$&record_start to=$&record_end
meas tran refn_mean integ v(refn) from=$&record_start to=$&record_end
meas tran vcm_mean integ v(vcm) from=$&record_start to=$&record_end
let reference_p_v = refp_mean / record_time
let reference_n_v = refn_mean / record_time
let vcm_v = vcm_mean / record_time
echo "reference_p_v = $&reference_p_v"
echo "reference_n_v = $&reference_n_v"
echo "vcm_v = $&vcm_v"
let levels_off = (abs(reference_p_v - (const.common + const.reference / 2)) gt 2e-3) + (abs(reference_n_v - (const.common - const.reference / 2)) gt 2e-3)
let levels_off = levels_off + (abs(vcm_v - const.common) gt 2e-3)
if levels_off gt 0
  let void = reference_level_off
end

* BIAS
* A stage that does not sink IBIAS lets the source drive the node to a rail.
meas tran bias_low min v(ibias) from=$&record_start to=$&record_end
meas tran bias_high max v(ibias) from=$&record_start to=$&record_end
if (bias_low lt 0.1 * supply_level) + (bias_high gt 0.9 * supply_level) gt 0
  let void = bias_not_sunk
end

* SAMPLES
* Each residue 50 ns after the CLK fall that starts P2, when the next stage
* samples, and its decision 10 ns earlier, clear of the clock generator's
* delay into P1. The next stage's charge from one reading to the next is
* fitted to two terms: plates that still hold the previous residue take
* C dV, and plates that were cleared in between (the comparators' input
* networks) take C V.
let decisions = vector(const.record_samples)
let residues = vector(const.record_samples)
let low_rail = 0.1 * supply_level
let high_rail = 0.9 * supply_level
let undecided = 0
let invalid = 0
let sum_step_step = 0
let sum_step_level = 0
let sum_level_level = 0
let sum_charge_step = 0
let sum_charge_level = 0
let read_at = const.record_fall - const.period + const.read_delay
meas tran previous_p find v(outp) at=$&read_at
meas tran previous_n find v(outn) at=$&read_at
meas tran previous_charge find v(load_charge) at=$&read_at
let previous = previous_p - previous_n
let sample = 0
repeat $&const.record_samples
  let clk_fall = const.record_fall + sample * const.period
  let read_at = clk_fall + const.read_delay
  let code_at = clk_fall + const.code_delay
  meas tran code_high find v(d1) at=$&code_at
  meas tran code_low find v(d0) at=$&code_at
  meas tran output_p find v(outp) at=$&read_at
  meas tran output_n find v(outn) at=$&read_at
  meas tran charge_level find v(load_charge) at=$&read_at
  let undecided = undecided + (code_high gt low_rail) * (code_high lt high_rail) + (code_low gt low_rail) * (code_low lt high_rail)
  let invalid = invalid + (code_high gt high_rail) * (code_low gt high_rail)
  let decisions[sample] = (code_high gt high_rail) - (code_high lt low_rail) * (code_low lt low_rail)
  let residues[sample] = output_p - output_n
  let level = residues[sample]
  let step = level - previous
  let moved = (charge_level - previous_charge) * const.charge_scale
  let sum_step_step = sum_step_step + step * step
  let sum_step_level = sum_step_level + step * level
  let sum_level_level = sum_level_level + level * level
  let sum_charge_step = sum_charge_step + moved * step
  let sum_charge_level = sum_charge_level + moved * level
  let previous = residues[sample]
  let previous_charge = charge_level
  let sample = sample + 1
end
if undecided + invalid gt 0
  let void = code_not_valid
end

* NEXT STAGE LOAD
* Its total must lie within 15 % of the sizing's load per output, and the
* plates that hold the previous residue must carry at least 90 % of Cs + Cf.
let determinant = sum_step_step * sum_level_level - sum_step_level * sum_step_level
let load_memory = (sum_charge_step * sum_level_level - sum_charge_level * sum_step_level) / determinant
let load_direct = (sum_charge_level * sum_step_step - sum_charge_step * sum_step_level) / determinant
let load_memory_pf = 1e12 * load_memory
let load_direct_pf = 1e12 * load_direct
echo "load_memory_pf = $&load_memory_pf"
echo "load_direct_pf = $&load_direct_pf"
let load_off = (abs((load_memory + load_direct) / const.expected_load - 1) gt 0.15) + (load_memory lt 0.9 * const.expected_memory)
if load_off gt 0
  let void = load_capacitance_off
end

* SUPPLY
* Whole cycles, CLK rise to CLK rise, over the record
let supply_start = const.record_fall - const.period / 2
let supply_end = supply_start + const.record_samples * const.period
meas tran supply_first find v(supply_charge) at=$&supply_start
meas tran supply_last find v(supply_charge) at=$&supply_end
let supply_ma = 1000 * const.supply_scale * (supply_last - supply_first) / (supply_end - supply_start)
echo "supply_ma = $&supply_ma"

* SAMPLE FILE
set run_plot = $curplot
setplot new
let decision = {$run_plot}.decisions
let residue_v = {$run_plot}.residues
setscale decision
set wr_singlescale
set wr_vecnames
wrdata stage_samples.txt residue_v
.endc

.end
