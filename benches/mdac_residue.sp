* mdac_stage residue at stepped input levels, loaded by the next stage's input network

.include sizing/stage.param
.include build/stage/stage_load.spice

.param supply = {vdd}
.param common = 1.65
.param source_ohm = 50
.param decoupling = 100p
.param bias_current = 10u
.param period = 100n
.param edge = 0.2n
.param first_fall = 5n
.param read_after = 50n
.param level_move = 10n
.param level_edge = 1n
.param ramp_end = 1.05
.param form = 0                 $ 0 CI, 1 long ramp, 2 beside both thresholds
.param previous_residue = 1.1   $ held by the load at the start
.csparam common = {common}
.csparam reference = {vref}
.csparam gain = {1 + c_sample / c_feedback}
.csparam unit_share = {c_sample / 8}
.csparam expected_decoupling = {decoupling}
.csparam period = {period}
.csparam first_fall = {first_fall}
.csparam read_after = {read_after}
.csparam level_move = {level_move}
.csparam level_edge = {level_edge}
.csparam ramp_end = {ramp_end}
.csparam form = {form}

VDD vdd 0 {supply}
IBIAS vdd ibias {bias_current}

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

* CLOCK
* CLK starts high, in P1, and falls first at first_fall. The load takes the
* inverted clock, so it samples our output while we amplify.
VCLK clk 0 pulse({supply} 0 {first_fall - edge/2} {edge} {edge} {period/2 - edge} {period})
VCLKB clkb 0 pulse(0 {supply} {first_fall - edge/2} {edge} {edge} {period/2 - edge} {period})

* INPUT
* The control block writes the level sequence into VLEVEL. Each level moves
* 10 ns into P2, while the input switches are open.
VLEVEL level 0 pwl(0 0 1 0)
BINP inp 0 V = {common} + v(level) / 2
BINN inn 0 V = {common} - v(level) / 2

* STAGE AND LOAD
X1 vdd 0 inp inn outp outn outp outn refp refn vcm ibias clk d1 d0 mdac_stage
XLOAD outp outn vcm clkb vdd 0 stage_load

* ESTIMATED LAYOUT CAPACITANCE
* The OTA testbenches' estimate of the fold cascodes' own wells and the
* wiring, until the OTA is drawn
CWELLP x1.xota.foldp 0 214.6f
CWELLN x1.xota.foldn 0 214.6f
CWIREP outp 0 20f
CWIREN outn 0 20f
CWIRECM x1.cmfb 0 10f

* CMFB PRE-SETTLE
* The switched-capacitor CMFB settles where its control node less the
* output common mode equals the IBIAS node less VCM. This source holds it
* there for the operating point, through 1e14 H, which carries that point's
* current through the whole run and otherwise leaves the node free.
BSETTLE settle 0 V = (v(outp) + v(outn)) / 2 - v(vcm) + v(ibias)
LSETTLE settle x1.cmfb 1e14

* LOAD AT THE START
* The load's plates hold a previous residue of the opposite sign to the
* first level's, as they would after a full-scale sample.
.ic v(xload.sump)={common} v(xload.sumn)={common}
.ic v(xload.bsp)={common + previous_residue/2} v(xload.bfp)={common + previous_residue/2}
.ic v(xload.bsn)={common - previous_residue/2} v(xload.bfn)={common - previous_residue/2}

* At reltol 3e-4 and trtol 14 the residue reads within 0.01 mV of a run at
* reltol 1e-4, trtol 7 and a 0.5 ns step. At the default reltol it reads
* 0.14 mV off at the ramp end, and at trtol 30 a level 12.5 mV from a
* threshold was decided wrongly.
.options klu rshunt=1e12 reltol=3e-4 trtol=14 itl1=500 itl2=100 gminsteps=20 srcsteps=20

.control
set num_threads=1
* No transient operating-point fallback, which can run for minutes on a
* broken circuit
optran 1 20 20 0 10u 0

* LEVELS
* Indices into the 41-level ramp from -ramp_end to +ramp_end. Every form
* but the one beside the thresholds ends with the over-range pair, 1.5
* times full scale and then full scale of the opposite sign. The CI form
* takes the lower ramp end (gain), the level beside the upper threshold on
* each side (D = 0, and D = +1 with the largest |Vin - D Vref|) and the
* pair, each after a residue of the opposite sign.
compose picks values 0 24 25
let pair = 1
if const.form eq 1
  compose picks start=0 stop=40 step=1
end
if const.form eq 2
  compose picks values 25 24 16 15
  let pair = 0
end
let ramp_levels = length(picks)
let samples = ramp_levels + 2 * pair
let levels = vector(samples)
let k = 0
repeat $&ramp_levels
  let levels[k] = const.ramp_end * (picks[k] / 20 - 1)
  let k = k + 1
end
if pair eq 1
  let levels[samples - 2] = 1.5 * const.reference
  let levels[samples - 1] = -const.reference
end
echo "samples = $&samples"

* The sequence as a PWL, each level held until it moves
let points = vector(4 * samples - 2)
let points[0] = 0
let points[1] = levels[0]
let moving = samples - 1
let k = 1
repeat $&moving
  let moves = const.first_fall + (k - 1) * const.period + const.level_move
  let points[4*k - 2] = moves
  let points[4*k - 1] = levels[k - 1]
  let points[4*k] = moves + const.level_edge
  let points[4*k + 1] = levels[k]
  let k = k + 1
end
alter @vlevel[pwl] = points

* ELEMENTS AS WRITTEN
* Each array's 60 units, 32 in the four banks and 28 dummies, against the
* sizing's unit. A shrunk unit moves the total by 0.2 %, a lost one by 1.7 %.
let k = 1
let stage_array = 0
let load_array = 0
repeat 60
  set unit = "$&k"
  let stage_array = stage_array + @c.x1.xarray.xc{$unit}.c1[capacitance]
  let load_array = load_array + @c.xload.xarray.xc{$unit}.c1[capacitance]
  let k = k + 1
end
let stage_array_pf = 1e12 * stage_array
let load_array_pf = 1e12 * load_array
echo "stage_array_pf = $&stage_array_pf"
echo "load_array_pf = $&load_array_pf"
let arrays_off = abs(stage_array / (60 * const.unit_share) - 1) + abs(load_array / (60 * const.unit_share) - 1)
let loads_off = abs(@crefp[capacitance] / const.expected_decoupling - 1) + abs(@crefn[capacitance] / const.expected_decoupling - 1)
let loads_off = loads_off + abs(@cvcm[capacitance] / const.expected_decoupling - 1)
if arrays_off gt 0.01
  let void = array_not_as_written
end
if loads_off gt 1e-6
  let void = reference_model_not_as_written
end

* RUN
let stop = const.first_fall + (samples - 1) * const.period + const.read_after + 0.5n
tran 0.05n $&stop 0 2n
let run_end = time[length(time) - 1]
if run_end lt stop * (1 - 1e-9)
  let void = run_stopped_early
end
meas tran supply_level find v(vdd) at=1n
let low_rail = 0.1 * supply_level
let high_rail = 0.9 * supply_level
let vod = v(outp) - v(outn)
let vid = v(inp) - v(inn)
let vic = (v(inp) + v(inn)) / 2

* START POINT
let output_common = (v(outp) + v(outn)) / 2
meas tran start_common find output_common at=0
meas tran start_cmfb find v(x1.cmfb) at=0
echo "start_common_v = $&start_common"
echo "start_cmfb_v = $&start_cmfb"
if abs(start_common - const.common) gt 0.05
  let void = cmfb_not_settled
end

* SAMPLES
* The level as applied and the reference model's levels 1 ns before each
* sampling edge, the decision 5 ns before the read, and the residue 50 ns
* after the edge that starts P2
let error_mv = 0
let recovery_error_mv = 0
let levels_off = 0
let codes_off = 0
let k = 0
repeat $&samples
  let fall = const.first_fall + k * const.period
  let before = fall - 1n
  let decide = fall + const.read_after - 5n
  let read = fall + const.read_after
  set n = "$&k"
  meas tran applied_$n find vid at=$&fall
  meas tran applied_common_$n find vic at=$&fall
  meas tran refp_$n find v(refp) at=$&before
  meas tran refn_$n find v(refn) at=$&before
  meas tran vcm_$n find v(vcm) at=$&before
  meas tran d1_$n find v(d1) at=$&decide
  meas tran d0_$n find v(d0) at=$&decide
  meas tran residue_$n find vod at=$&read

  let levels_off = levels_off + (abs(applied_$n - levels[k]) gt 1e-5) + (abs(applied_common_$n - const.common) gt 1e-5)
  let levels_off = levels_off + (abs(refp_$n - (const.common + const.reference/2)) gt 1e-3)
  let levels_off = levels_off + (abs(refn_$n - (const.common - const.reference/2)) gt 1e-3)
  let levels_off = levels_off + (abs(vcm_$n - const.common) gt 1e-3)
  let high_bit = d1_$n gt high_rail
  let low_bit = d0_$n gt high_rail
  let codes_off = codes_off + ((d1_$n gt low_rail) and (d1_$n lt high_rail)) + ((d0_$n gt low_rail) and (d0_$n lt high_rail))
  let codes_off = codes_off + (high_bit and low_bit)
  let decision = 2 * high_bit + low_bit - 1
  let level = levels[k]
  let residue = residue_$n
  let sample_error_mv = 1000 * abs(residue - (const.gain * level - decision * const.reference))
  let number = k + 1
  set n = "$&number"
  echo "sample_{$n}_level_v = $&level"
  echo "sample_{$n}_decision = $&decision"
  echo "sample_{$n}_residue_v = $&residue"
  echo "sample_{$n}_error_mv = $&sample_error_mv"

  let over_range = pair and (k eq samples - 2)
  let recovery = pair and (k eq samples - 1)
  let counted = (1 - over_range) * (1 - recovery)
  let error_mv = error_mv + counted * (sample_error_mv - error_mv) * (sample_error_mv gt error_mv)
  let recovery_error_mv = recovery_error_mv + recovery * sample_error_mv
  let k = k + 1
end
echo "levels_off = $&levels_off"
echo "codes_off = $&codes_off"
if levels_off gt 0
  let void = level_not_as_applied
end
if codes_off gt 0
  let void = decision_code_unreadable
end
echo "error_mv = $&error_mv"
if pair eq 1
  echo "recovery_error_mv = $&recovery_error_mv"
end

* SETTLED CMFB
* The control node at the end of the run against its pre-settled start
meas tran end_cmfb find v(x1.cmfb) at=$&stop
let cmfb_drift_mv = 1000 * (end_cmfb - start_cmfb)
echo "cmfb_drift_mv = $&cmfb_drift_mv"
.endc

.end
