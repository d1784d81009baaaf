* ota dc gain at the quiescent point and at both swing ends

.param supply = {vdd}
.param common_mode = 1.65
.param load = 2.566p

VDD vdd 0 {supply}
VCM vcm 0 {common_mode}
IBIAS vdd ibias 10u

* AMPLIFY PHASE, HELD
VP1 p1 0 0
VP1B p1b 0 {supply}
VP2 p2 0 {supply}
VP2B p2b 0 0

* DIFFERENTIAL INPUT
VID vid 0 dc 0 ac 1
EINP inp vcm vid 0 0.5
EINN inn vcm vid 0 -0.5

X1 vdd 0 inp inn outp outn ibias vcm p1 p1b p2 p2b cmfb cmfb ota

* ESTIMATED LAYOUT CAPACITANCE
* Until the OTA is drawn, each fold cascode's own well (215 fF to the
* substrate) and the wiring are added here on the cell's nets.
CWELLP x1.foldp 0 214.6f
CWELLN x1.foldn 0 214.6f
CWIREP outp 0 20f
CWIREN outn 0 20f
CWIRECM cmfb 0 10f

* Effective load of the amplify phase at the low capacitor corner
CLP outp 0 {load}
CLN outn 0 {load}

* DC HOLD
* Each output is held at its DC value and CMFB is set, all through 1e14 H,
* which passes DC only. The control script moves CMFB and the input until
* neither output source carries current, so the held point is the free one,
* and every AC run sees the outputs and CMFB free above about 1 Hz.
VHOLDP holdp 0 1.65
VHOLDN holdn 0 1.65
LHOLDP holdp outp 1e14
LHOLDN holdn outn 1e14
VCMFB drive 0 1
LCMFB drive cmfb 1e14

* PROBES
* Off in the gain runs, switched on one at a time for the output and
* folding-node impedances.
IOUTP 0 outp dc 0 ac 0
IOUTN 0 outn dc 0 ac 0
IFOLDP 0 x1.foldp dc 0 ac 0
IFOLDN 0 x1.foldn dc 0 ac 0

.options klu itl1=300 itl2=200 gminsteps=20 srcsteps=20

.control
set num_threads=1
* ngspice falls back to a transient operating point when gmin and source
* stepping fail. On a singular circuit that gives a false held point or runs
* for minutes, so it is deselected (step 0) and the stepping counts above kept.
optran 1 20 20 0 10u 0

op
set here = $curplot
setplot const
let cmfb = {$here}.ibias
let offset = 0
setplot $here

foreach output 1.65 2.2 1.1
  set quiescent = 0
  if $output = 1.65
    set quiescent = 1
    set side = quiescent
    set high = 1.65
    set low = 1.65
  end
  if $output = 2.2
    set side = high
    set high = 2.2
    set low = 1.1
  end
  if $output = 1.1
    set side = low
    set high = 1.1
    set low = 2.2
  end

  * HELD POINT
  alter vholdp dc = $high
  alter vholdn dc = $low
  * Secant search, at most 30 steps, on CMFB for the common-mode current
  * and on the input for the differential current, with each step held
  * to 50 mV and 1 mV so that it can't jump to a dead state. The values
  * live in the const plot, which keeps them at full precision, and the
  * steps are written without nested ifs, which ngspice runs wrongly.
  set here = $curplot
  setplot const
  let found = 0
  let started = 0
  let cmfb_last = 0
  let common_last = 0
  let offset_last = 0
  let difference_last = 0
  setplot $here
  repeat 30
    alter vcmfb dc = const.cmfb
    alter vid dc = const.offset
    op
    set here = $curplot
    let common = (i(vholdp) + i(vholdn))/2
    let difference = (i(vholdp) - i(vholdn))/2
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
    let change = {$here}.difference - difference_last
    let usable = started and (abs(change) gt 1e-15)
    let jump = (1 - started)*1e-5 - usable*{$here}.difference*(offset - offset_last)/(change + 1 - usable)
    let jump = jump - (jump - 1e-3)*(jump gt 1e-3) - (jump + 1e-3)*(jump lt -1e-3)
    let offset_last = offset
    let difference_last = {$here}.difference
    let offset = offset + jump
    let started = 1
    setplot $here
  end
  let search_found = const.found

  let supply_ma = -1000 * i(vdd)
  let vocm_v = (v(outp) + v(outn))/2
  let vod_v = v(outp) - v(outn)
  let vid_uv = 1e6 * v(vid)
  let residual_na = 1e9 * abs(i(vholdp))
  if abs(i(vholdn)) gt abs(i(vholdp))
    let residual_na = 1e9 * abs(i(vholdn))
  end
  let cmfb_v = v(cmfb)
  echo "supply_ma = $&supply_ma"
  echo "held $side: output common mode $&vocm_v V, output difference $&vod_v V, input $&vid_uv uV, CMFB $&cmfb_v V, holding current $&residual_na nA"
  if search_found eq 0
    let void = held_point_not_found
  end
  if residual_na gt 0.1
    let void = holding_current_left
  end
  if abs(vod_v - ($high - $low)) gt 1e-6
    let void = outputs_not_at_the_held_point
  end

  * SMALL-SIGNAL GAIN AT THE HELD POINT
  ac lin 1 0.1 0.1
  let gain_db = db(v(outp) - v(outn))
  if $quiescent = 1
    echo "quiescent_gain_db = $&gain_db"
  else
    echo "swing_gain_db = $&gain_db"
  end

  if $quiescent = 1
    * OUTPUT RESISTANCE, DIFFERENTIAL CURRENT INTO THE OUTPUTS
    alter vid ac = 0
    alter ioutp ac = 0.5
    alter ioutn ac = -0.5
    ac lin 1 0.1 0.1
    let r_out_ac_mohm = real(v(outp) - v(outn)) / 1e6
    echo "r_out_ac_mohm = $&r_out_ac_mohm"
    alter ioutp ac = 0
    alter ioutn ac = 0

    * FOLDING NODE, DIFFERENTIAL CURRENT INTO FOLDP AND FOLDN
    alter ifoldp ac = 0.5
    alter ifoldn ac = -0.5
    ac lin 1 100e6 100e6
    let admittance = 1/(v(x1.foldp) - v(x1.foldn))
    let fold_cap_ff = 1e15 * imag(admittance)/(2*pi*100e6)
    let fold_conductance_ms = 1000 * real(admittance)
    let second_pole_mhz = 1e-6 * real(admittance)/(2*pi*imag(admittance)/(2*pi*100e6))
    echo "fold_cap_ff = $&fold_cap_ff"
    echo "fold_conductance_ms = $&fold_conductance_ms"
    echo "second_pole_mhz = $&second_pole_mhz"
    alter ifoldp ac = 0
    alter ifoldn ac = 0

    * OUTPUT CAPACITANCE, THE BENCH'S LOAD TAKEN OFF
    alter ioutp ac = 0.5
    alter ioutn ac = -0.5
    ac lin 1 100e6 100e6
    let admittance = 1/(v(outp) - v(outn))
    let out_cap_ff = 1e15 * (imag(admittance)/(2*pi*100e6) - @clp[capacitance])
    echo "out_cap_ff = $&out_cap_ff"
    alter ioutp ac = 0
    alter ioutn ac = 0
    alter vid ac = 1
  end
end

.endc

.end
