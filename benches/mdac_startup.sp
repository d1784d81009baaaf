* stage start-up: VDD ramped from 0 with CLK running, clock cycles until the output common mode stays within 10 mV of VCM

.include sizing/stage.param
.include build/stage/stage_load.spice

.param supply = {vdd}
.param common = 1.65
.param source_ohm = 50
.param decoupling = 100p
.param period = 100n
.param edge = 0.2n
.param ramp = 200n         $ ends on a rising CLK edge
.param reads = 33          $ most clock cycles after the ramp
.param confirm = 3         $ reads in a row inside the window that end the run
.param window = 10m
.csparam supply = {supply}
.csparam period = {period}
.csparam edge = {edge}
.csparam ramp = {ramp}
.csparam reads = {reads}
.csparam confirm = {confirm}
.csparam window = {window}

* SUPPLY RAMP
* The references, VCM and IBIAS come up with VDD, as they would from a
* reference on the same supply.
VDD vdd 0 pwl(0 0 {ramp} {supply})
BIBIAS vdd ibias I = 10u*min(max(v(vdd)/{supply}, 0), 1)

* REFERENCE MODEL
VREFP_SOURCE refp_source 0 pwl(0 0 {ramp} {common + vref/2})
RREFP refp_source refp {source_ohm}
CREFP refp 0 {decoupling}
VREFN_SOURCE refn_source 0 pwl(0 0 {ramp} {common - vref/2})
RREFN refn_source refn {source_ohm}
CREFN refn 0 {decoupling}
VCM_SOURCE vcm_source 0 pwl(0 0 {ramp} {common})
RVCM vcm_source vcm {source_ohm}
CVCM vcm 0 {decoupling}

* CLOCK
* A tick of 0 and 1 scaled by VDD, so CLK swings with the supply from the
* start. CLK is high first, in P1, and the next stage's clock is its
* complement.
VTICK tick 0 pulse(0 1 0 {edge} {edge} {period/2 - edge} {period})
BCLK clk 0 V = v(tick)*v(vdd)
BCLKB clkb 0 V = (1 - v(tick))*v(vdd)

X1 vdd 0 vcm vcm outp outn outp outn refp refn vcm ibias clk d1 d0 mdac_stage
XLOAD outp outn vcm clkb vdd 0 stage_load

* No pre-settle. rshunt gives the CMFB node, which touches only capacitors
* and gates, a DC path, so it starts from 0 V with the sinks off.
.options klu rshunt=1e12 itl1=100 itl2=50 gminsteps=10 srcsteps=10

.control
set num_threads=1
* No transient operating point after a failed search, so a broken circuit
* fails in seconds and not in minutes.
optran 1 10 10 0 10u 0

* READS
* The common mode is read once a cycle, 50 ns after the CLK edge that
* starts P2, as the next stage would sample it. The run stops once confirm
* reads in a row lie inside the window, or after reads cycles, and counts
* from the first read of that last run. Each pause ends just past a read.
let stop_at = const.ramp + (const.reads + 1)*const.period
let next = const.ramp + const.period + const.edge/2
stop when time > $&next
save outp outn vcm vdd
tran 1n $&stop_at
set run_plot = $curplot
let reads = const.reads

setplot const
let count = 0
let inside_run = 0
let first = 1
let error_mv = 0
setplot $run_plot
repeat $&reads
  let at = const.ramp + (const.count + 1)*const.period + const.edge/2
  let common_mode = (v(outp) + v(outn))/2
  meas tran common find common_mode at=$&at
  meas tran reference find v(vcm) at=$&at
  setplot const
  let count = count + 1
  let error_mv = 1000*abs({$run_plot}.common - {$run_plot}.reference)
  let inside = error_mv le 1000*window
  let first = first + (1 - inside)*(count + 1 - first)
  let inside_run = (inside_run + 1)*inside
  echo "read $&count: common mode $&error_mv mV from VCM"
  setplot $run_plot
  if const.inside_run ge const.confirm
    break
  end
  delete all
  let next = at + const.period
  stop when time > $&next
  resume
end
delete all

* CYCLES
let reads_made = const.count
let cycles = const.first
let last_error_mv = const.error_mv
echo "reads_made = $&reads_made"
echo "last_error_mv = $&last_error_mv"
if const.inside_run lt const.confirm
  let void = common_mode_not_settled
end

* SUPPLY AS APPLIED
let target = 0.999*const.supply
meas tran reached when v(vdd)=$&target rise=1
let reached_ns = 1e9*reached
let ramp_ns = 1e9*const.ramp
echo "vdd_reached_ns = $&reached_ns"
if abs(reached_ns - 0.999*ramp_ns) gt 0.5
  let void = supply_ramp_not_as_applied
end
let last_read = const.ramp + const.count*const.period + const.edge/2
meas tran supply_low min v(vdd) from=$&const.ramp to=$&last_read
meas tran supply_high max v(vdd) from=$&const.ramp to=$&last_read
let supply_error_mv = 1000*max(abs(supply_low - const.supply), abs(supply_high - const.supply))
echo "supply_error_mv = $&supply_error_mv"
if supply_error_mv gt 1
  let void = supply_not_held
end
echo "cycles = $&cycles"
.endc

.end
