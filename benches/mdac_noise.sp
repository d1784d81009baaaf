* stage input-referred noise in the amplify phase, per-device contributions with the on-switches as 4kT Ron

.include sizing/stage.param
.include build/stage/stage_load.spice

.param supply = {vdd}
.param common = 1.65
.param source_ohm = 50
.param decoupling = 100p
.csparam common = {common}
.csparam expected_feedback = {c_feedback}
.csparam expected_sample = {c_sample}
.csparam capacitor_tolerance = 0.05
.csparam supply = {supply}

VDD vdd 0 {supply}
IBIAS vdd ibias 10u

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

* AMPLIFY PHASE, HELD
* CLK low holds P2. The next stage samples while we amplify, so its clock
* is high.
VCLK clk 0 0
VCLKB clkb 0 {supply}

X1 vdd 0 vcm vcm outp outn fbp fbn refp refn vcm ibias clk d1 d0 mdac_stage
XLOAD outp outn vcm clkb vdd 0 stage_load

* ESTIMATED LAYOUT CAPACITANCE
* The OTA testbenches' estimate of the fold cascodes' own wells and the
* wiring, on the same nets, until the stage is drawn and extracted.
CWELLP x1.xota.foldp 0 214.6f
CWELLN x1.xota.foldn 0 214.6f
CWIREP outp 0 20f
CWIREN outn 0 20f
CWIRECM x1.cmfb 0 10f

* FEEDBACK SENSE
VSENSEP fbp outp 0
VSENSEN fbn outn 0

* PROBES
* A current into one summing node and out of the other flows through Cf,
* because the loop holds the summing nodes still. A current into one Cs
* bottom plate and out of the other flows through the ZERO switches, and
* the outputs answer with -Cs/Cf of the plates' difference. The second
* probe is also the noise analysis' input source.
ISUM x1.sumn x1.sump dc 0 ac 0
IPROBE x1.bsn x1.bsp dc 0 ac 0

* SWITCH NOISE
* Each on-switch of the signal path gets a noise current of 4kT/Ron from a
* resistor of its on-resistance, cancelled by a noiseless negative one, so
* the circuit is unchanged. The control script sets both from the measured
* Ron. The kit's own noise of these devices is left out by the post script.
RNOISEFLIPP fbp x1.bfp 1e12
RCANCELFLIPP fbp x1.bfp -1e12 noisy=0
RNOISEFLIPN fbn x1.bfn 1e12
RCANCELFLIPN fbn x1.bfn -1e12 noisy=0
RNOISEZERO x1.bsp x1.bsn 1e12
RCANCELZERO x1.bsp x1.bsn -1e12 noisy=0

* SUMMING NODES AND BOTTOM PLATES
* Both are held at VCM through 1e14 H, which passes DC only. Through 1 Tohm
* to VCM the summing nodes sat at 2.16 V at tt, held there by ngspice's gmin
* on the junctions of the top-plate switches. The Cs bottom plates float in
* P2 and keep the input's common mode.
LSUMP vcm x1.sump 1e14
LSUMN vcm x1.sumn 1e14
LBOTTOMP vcm x1.bsp 1e14
LBOTTOMN vcm x1.bsn 1e14

* LOGIC HELD
* Every hold passes DC only. The clock generators' phases are held at our
* P2 and the next stage's P1, because without them Newton and gmin stepping
* wandered through the generators' delay chains and latches and failed at
* some CMFB values. Both comparators are held decided and ready, the upper
* one high and the lower one low. Both latches of the decision logic are
* then set, which it decodes as D = 0 (ZERO on), so the held point does not
* rest on a latch state that only P1 can clear.
VHIGHLEVEL high_level 0 {supply}
VLOWLEVEL low_level 0 0
LP1 low_level x1.p1 1e14
LP1B high_level x1.p1b 1e14
LP1E low_level x1.p1e 1e14
LP1EB high_level x1.p1eb 1e14
LP2 high_level x1.p2 1e14
LP2B low_level x1.p2b 1e14
LLATCH high_level x1.latch 1e14
LLOADP1 high_level xload.p1 1e14
LLOADP1B low_level xload.p1b 1e14
LLOADP1E high_level xload.p1e 1e14
LLOADP1EB low_level xload.p1eb 1e14
LLOADP2 low_level xload.p2 1e14
LLOADP2B high_level xload.p2b 1e14
LLOADLATCH low_level xload.latch 1e14
LHIGH high_level x1.high 1e14
LHIGHB low_level x1.highb 1e14
LHIGHREADY high_level x1.high_ready 1e14
LLOW low_level x1.low 1e14
LLOWB high_level x1.lowb 1e14
LLOWREADY high_level x1.low_ready 1e14

* TEMPERATURE
BTEMPERATURE temperature 0 V = temper

* DC HOLD
* The outputs are held at VCM and CMFB is set through 1e14 H, which passes
* DC only. The control script moves CMFB until the output sources carry no
* current, so the held point is the free one.
VHOLDP holdp 0 {common}
VHOLDN holdn 0 {common}
LHOLDP holdp outp 1e14
LHOLDN holdn outn 1e14
VCMFB drive 0 1
LCMFB drive x1.cmfb 1e14

.options klu itl1=300 itl2=200 gminsteps=20 srcsteps=20

.control
set num_threads=1
* Straight to gmin stepping, because Newton alone failed on the stage after
* its 300 iterations. No transient operating point after a failed search,
* so a broken circuit fails in seconds and not in minutes.
optran 1 20 20 0 10u 0

* OPERATING POINT
op
set here = $curplot
setplot const
let cmfb = {$here}.ibias
setplot $here
* Secant search, at most 30 steps, on CMFB for the common-mode current,
* with each step held to 50 mV so that it can't jump to a dead state.
* The values live in the const plot, which keeps them at full
* precision, and the steps are written without nested ifs, which
* ngspice runs wrongly.
set here = $curplot
setplot const
let found = 0
let started = 0
let cmfb_last = 0
let common_last = 0
setplot $here
repeat 30
  alter vcmfb dc = const.cmfb
  op
  set here = $curplot
  let common = (i(vholdp) + i(vholdn))/2
  let held = (abs(i(vholdp)) lt 1e-10) and (abs(i(vholdn)) lt 1e-10)
  setplot const
  let settled = {$here}.held
  if settled
    let found = 1
    setplot $here
    break
  end
  let change = {$here}.common - common_last
  let usable = started and (abs(change) gt 1e-15)
  let jump = (1 - started)*1e-3 - usable*{$here}.common*(cmfb - cmfb_last)/(change + 1 - usable)
  let jump = jump - (jump - 0.05)*(jump gt 0.05) - (jump + 0.05)*(jump lt -0.05)
  let cmfb_last = cmfb
  let common_last = {$here}.common
  let cmfb = cmfb + jump
  let started = 1
  setplot $here
end
let search_found = const.found
let supply_ma = -1000 * i(vdd)
let vocm_v = (v(outp) + v(outn))/2
let residual_na = 1e9 * abs(i(vholdp))
if abs(i(vholdn)) gt abs(i(vholdp))
  let residual_na = 1e9 * abs(i(vholdn))
end
let temperature_c = v(temperature)
echo "supply_ma = $&supply_ma"
echo "vocm_v = $&vocm_v"
echo "residual_na = $&residual_na"
echo "search_found = $&search_found"
echo "temperature_c = $&temperature_c"
if search_found eq 0
  let void = held_point_not_found
end
if residual_na gt 0.1
  let void = holding_current_left
end
let d1_v = v(d1)
let d0_v = v(d0)
echo "d1_v = $&d1_v"
echo "d0_v = $&d0_v"
if (d1_v gt const.supply/2) or (d0_v lt const.supply/2)
  let void = decision_not_zero
end

* DEVICES AT THE HELD POINT
* The post script keeps the saturated devices, so every MOSFET's operating
* point goes to a file in the run folder. altshow prints whole names.
set altshow
show m : vds vdsat id gm gds > operating_point.txt

* FEEDBACK CAPACITOR AND FLIP SWITCHES
* Cf at 10 kHz, where the loop gain is large. Each flip switch carries Cf's
* current at 1 MHz, and its drop gives Ron.
alter isum ac = 1
ac dec 1 10k 1meg
let feedback_f = mag(1/(2*pi*frequency*(v(x1.bfp) - v(x1.sump))))
let feedback_n_f = mag(1/(2*pi*frequency*(v(x1.sumn) - v(x1.bfn))))
let flip_p_ohm = mag((v(fbp) - v(x1.bfp))/i(vsensep))
let flip_n_ohm = mag((v(fbn) - v(x1.bfn))/i(vsensen))
let feedback_pf = 1e12 * feedback_f[0]
let feedback_n_pf = 1e12 * feedback_n_f[0]
let flip_p_ron = flip_p_ohm[2]
let flip_n_ron = flip_n_ohm[2]
set feedback_plot = $curplot

* SAMPLING CAPACITOR AND ZERO SWITCHES
alter isum ac = 0
alter iprobe ac = 1
ac dec 1 10k 1meg
let bottom = v(x1.bsp) - v(x1.bsn)
let probe_gain = mag((v(outp) - v(outn))/bottom)
let zero_ohm = mag(bottom)
let feedback_pf = {$feedback_plot}.feedback_pf
let feedback_n_pf = {$feedback_plot}.feedback_n_pf
let flip_p_ron = {$feedback_plot}.flip_p_ron
let flip_n_ron = {$feedback_plot}.flip_n_ron
let sample_pf = feedback_pf * probe_gain[0]
let closed_loop_gain = probe_gain[0] * (sample_pf + feedback_pf)/sample_pf
let zero_ron = zero_ohm[0]
echo "feedback_pf = $&feedback_pf"
echo "feedback_n_pf = $&feedback_n_pf"
echo "sample_pf = $&sample_pf"
echo "closed_loop_gain = $&closed_loop_gain"
echo "zero_ron_ohm = $&zero_ron"
echo "flip_p_ron_ohm = $&flip_p_ron"
echo "flip_n_ron_ohm = $&flip_n_ron"
let capacitors_off = abs(feedback_pf/(1e12*const.expected_feedback) - 1) gt const.capacitor_tolerance
let capacitors_off = capacitors_off or (abs(feedback_n_pf/(1e12*const.expected_feedback) - 1) gt const.capacitor_tolerance)
let capacitors_off = capacitors_off or (abs(sample_pf/(1e12*const.expected_sample) - 1) gt const.capacitor_tolerance)
if capacitors_off
  let void = capacitor_not_as_sized
end
* An on-switch of the signal path is a few hundred ohms at most.
if (zero_ron gt 10k) or (flip_p_ron gt 10k) or (flip_n_ron gt 10k)
  let void = switch_not_on
end
alter rnoiseflipp = flip_p_ron
alter rcancelflipp = -flip_p_ron
alter rnoiseflipn = flip_n_ron
alter rcancelflipn = -flip_n_ron
alter rnoisezero = zero_ron
alter rcancelzero = -zero_ron

* HELD POINT ON THE SPARSE SOLVER
* ngspice's noise analysis does not run with KLU, so the held point is
* solved again on the sparse solver and must still hold.
option sparse
op
let sparse_residual_na = 1e9 * abs(i(vholdp))
if abs(i(vholdn)) gt abs(i(vholdp))
  let sparse_residual_na = 1e9 * abs(i(vholdn))
end
echo "sparse_residual_na = $&sparse_residual_na"
if sparse_residual_na gt 0.1
  let void = sparse_point_moved
end

* NOISE
* 1 kHz to 30 GHz. Every device's integrated output noise goes to a file
* for the post script.
noise v(outp,outn) iprobe dec 20 1k 30g 1
print all > noise_totals.txt
let everything_uv = 1e6 * onoise_total
echo "ngspice total at the output, every device: $&everything_uv uV"
.endc

.end
