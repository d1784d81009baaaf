* ota input-referred noise in the flip-around amplify configuration

.param supply = {vdd}
.param common_mode = 1.65
.param c_sample = 0.98596p
.param c_feedback = 0.98596p
.param c_parasitic = 0.03p
.param load = 2.36192p
.csparam expected_sample = {c_sample}
.csparam expected_feedback = {c_feedback}
.csparam expected_parasitic = {c_parasitic}
.csparam expected_load = {load}

VDD vdd 0 {supply}
VCM vcm 0 {common_mode}
IBIAS vdd ibias 10u

* AMPLIFY PHASE, HELD
VP1 p1 0 0
VP1B p1b 0 {supply}
VP2 p2 0 {supply}
VP2B p2b 0 0

X1 vdd 0 sump sumn outp outn ibias vcm p1 p1b p2 p2b cmfb cmfb ota

* ESTIMATED LAYOUT CAPACITANCE
* Until the OTA is drawn, each fold cascode's own well (215 fF to the
* substrate) and the wiring are added here on the cell's nets.
CWELLP x1.foldp 0 214.6f
CWELLN x1.foldn 0 214.6f
CWIREP outp 0 20f
CWIREN outn 0 20f
CWIRECM cmfb 0 10f

* FLIP-AROUND NETWORK, NOMINAL CAPACITORS
* OUTP returns to the INN summing node and OUTN to INP. The bottom plates
* of Cs sit on VCM and carry the gain probe in antiphase, through noiseless
* controlled sources.
VSIGNAL signal 0 dc 0 ac 1
EBOTTOMP bottomp vcm signal 0 0.5
EBOTTOMN bottomn vcm signal 0 -0.5
CFP outp sumn {c_feedback}
CSN sumn bottomn {c_sample}
CPN sumn 0 {c_parasitic}
CFN outn sump {c_feedback}
CSP sump bottomp {c_sample}
CPP sump 0 {c_parasitic}
RSUMP sump vcm 1e12
RSUMN sumn vcm 1e12
CLP outp 0 {load}
CLN outn 0 {load}

* DC HOLD
* The outputs are held at VCM and CMFB is set through 1e14 H, which passes
* DC only. The control script moves CMFB until the output sources carry no
* current, so the held point is the free one.
VHOLDP holdp 0 {common_mode}
VHOLDN holdn 0 {common_mode}
LHOLDP holdp outp 1e14
LHOLDN holdn outn 1e14
VCMFB drive 0 1
LCMFB drive cmfb 1e14

.options klu itl1=300 itl2=200 gminsteps=20 srcsteps=20

.control
set num_threads=1
* No transient operating point after a failed search, so a broken circuit
* fails in seconds and not in minutes.
optran 1 20 20 0 1n 0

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
echo "supply_ma = $&supply_ma"
echo "vocm_v = $&vocm_v"
echo "residual_na = $&residual_na"
echo "search_found = $&search_found"
if search_found eq 0
  let void = held_point_not_found
end
if residual_na gt 0.1
  let void = holding_current_left
end
* Half the sizing's OTA current (0.862 mA). Below it the bias is lost, and
* the noise would be read on a different amplifier.
if supply_ma lt 0.431
  let void = supply_current_low
end

* DEVICES AT THE HELD POINT
* The post script keeps the saturated devices, so every MOSFET's operating
* point goes to a file in the run folder. altshow prints whole names.
set altshow
show m : vds vdsat id gm > operating_point.txt

* BENCH ELEMENTS
let load_pf = 1e12 * @clp[capacitance]
let feedback_pf = 1e12 * @cfp[capacitance]
let sample_pf = 1e12 * @csn[capacitance]
let parasitic_pf = 1e12 * @cpn[capacitance]
echo "load_pf = $&load_pf"
echo "feedback_pf = $&feedback_pf"
echo "sample_pf = $&sample_pf"
echo "parasitic_pf = $&parasitic_pf"
let capacitors_off = abs(sample_pf/(1e12*const.expected_sample) - 1) + abs(feedback_pf/(1e12*const.expected_feedback) - 1)
let capacitors_off = capacitors_off + abs(parasitic_pf/(1e12*const.expected_parasitic) - 1) + abs(load_pf/(1e12*const.expected_load) - 1)
if capacitors_off gt 1e-6
  let void = capacitor_not_as_written
end
let sampled = (sample_pf + feedback_pf)/sample_pf
let ideal_gain = 1 + sample_pf/feedback_pf
set held = $curplot

* CLOSED-LOOP GAIN
* The probe on the bottom plates sees -Cs/Cf. The stage's input is
* sampled on Cs + Cf, so its gain is that reading times (Cs + Cf)/Cs.
ac dec 20 1k 10g
let probe = mag(v(outp) - v(outn))
meas ac probe_low find probe at=10e3
let closed_loop_gain = probe_low * {$held}.sampled
let gain_error_pct = 100 * (closed_loop_gain/{$held}.ideal_gain - 1)
let edge = probe_low/sqrt(2)
meas ac bandwidth when probe=$&edge fall=1
let bandwidth_mhz = 1e-6 * bandwidth
echo "closed_loop_gain = $&closed_loop_gain"
echo "gain_error_pct = $&gain_error_pct"
echo "bandwidth_mhz = $&bandwidth_mhz"
* A loop gain of 40 dB or more at 10 kHz
if abs(gain_error_pct) gt 1
  let void = closed_loop_gain_off
end
* The noise band ends at least 100 times above the closed-loop bandwidth.
if bandwidth_mhz gt 300
  let void = band_too_narrow
end

* HELD POINT ON THE SPARSE SOLVER
* ngspice's noise analysis does not run with KLU, and the sparse solver
* finds no operating point at ff_cold with fixed gmin steps. The held point
* is solved again with adaptive steps and must still hold.
option sparse
optran 1 1 1 0 1n 0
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
noise v(outp,outn) vsignal dec 20 1k 30g 1
print all > noise_totals.txt
let everything_uv = 1e6 * onoise_total
echo "ngspice total at the output, every device: $&everything_uv uV"
.endc

.end
