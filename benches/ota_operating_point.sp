* ota operating point and gm times Rout by hand at the held points of the gain bench

.param supply = {vdd}
.param common_mode = 1.65
.param load = 2.566p

VDD vdd 0 {supply}
VSS vss 0 0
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

* VSS goes through its own 0 V source so that its current can be read.
X1 vdd vss inp inn outp outn ibias vcm p1 p1b p2 p2b cmfb cmfb ota

* ESTIMATED LAYOUT CAPACITANCE
* As in the gain bench, so that the quiescent gain here is the same figure.
CWELLP x1.foldp 0 214.6f
CWELLN x1.foldn 0 214.6f
CWIREP outp 0 20f
CWIREN outn 0 20f
CWIRECM cmfb 0 10f
CLP outp 0 {load}
CLN outn 0 {load}

* DC HOLD
VHOLDP holdp 0 1.65
VHOLDN holdn 0 1.65
LHOLDP holdp outp 1e14
LHOLDN holdn outn 1e14
VCMFB drive 0 1
LCMFB drive cmfb 1e14

.options klu itl1=300 itl2=200 gminsteps=20 srcsteps=20

.control
set num_threads=1
* ngspice falls back to a transient operating point when gmin and source
* stepping fail. On a singular circuit that gives a false held point or runs
* for minutes, so it is deselected (step 0) and the stepping counts above kept.
optran 1 20 20 0 10u 0

* DEVICES
* One finger stands for each device, and its figures are multiplied by the
* device's finger count. The names are the ones the library writes into the
* parts, so this bench runs only on the schematic (signoff sim --schematic).
* An extracted netlist renumbers the devices and voids the run.
set labels = ( pair_a pair_b tail_reference tail fold_reference fold_reference_cascode source_p cascode_p source_n cascode_n source_tail cascode_tail source_stack cascode_stack sink_p sink_cascode_p sink_n sink_cascode_n bias_reference bias_fold bias_stack stack_n_bottom stack_n_top stack_p_bottom stack_p_top )
set paths = ( xpair.xma1 xpair.xmb3 xtail.xm1 xtail.xm3 xfold.xm1 xfold.xc0.1 xfold.xm3 xfold.xc1.1 xfold.xm5 xfold.xc2.1 xfold.xm7 xfold.xc3.1 xfold.xm9 xfold.xc4.1 xsink.xm1 xsink.xc1.1 xsink.xm3 xsink.xc2.1 xbias.xm1 xbias.xm3 xbias.xm5 xstackn.xm1 xstackn.xc1.1 xstackp.xm1 xstackp.xc1.1 )
set types = ( n n n n p p p p p p p p p p n n n n n n n n n p p )
set fingers = ( 16 16 2 26 2 2 28 28 28 28 2 2 2 2 44 44 44 44 2 6 4 4 4 2 2 )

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
  * The gain bench's search, unchanged: at most 30 secant steps on CMFB and
  * on the input, held to 50 mV and 1 mV, with its values in the const plot
  * and no nested ifs.
  alter vholdp dc = $high
  alter vholdn dc = $low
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

  * DEVICE OPERATING POINTS
  * Channel current, drain-to-bulk current (isub), gm, gmbs and gds of the
  * whole device, and the margin |Vds| - |Vdsat| of one finger.
  let count = $#labels
  let current = vector(count) * 0
  let substrate = vector(count) * 0
  let gm = vector(count) * 0
  let gmb = vector(count) * 0
  let gds = vector(count) * 0
  let margin = vector(count) * 0
  let index = 0
  foreach label $labels
    let position = index + 1
    set path = $paths[$&position]
    set type = $types[$&position]
    set finger_count = $fingers[$&position]
    set device = m.x1.{$path}.msky130_fd_pr__{$type}fet_g5v0d10v5
    let current[index] = $finger_count * abs(@{$device}[id])
    let substrate[index] = $finger_count * abs(@{$device}[isub])
    let gm[index] = $finger_count * @{$device}[gm]
    let gmb[index] = $finger_count * @{$device}[gmbs]
    let gds[index] = $finger_count * @{$device}[gds]
    let margin[index] = abs(@{$device}[vds]) - abs(@{$device}[vdsat])
    let device_ua = 1e6 * current[index]
    let device_gm_id = gm[index] / current[index]
    let device_margin = margin[index]
    let device_bulk_pct = 100 * substrate[index] / current[index]
    echo "device $label $side: $finger_count fingers, $&device_ua uA, gm/Id $&device_gm_id 1/V, margin $&device_margin V, drain to bulk $&device_bulk_pct %"
    let index = index + 1
  end

  * CURRENT BALANCE
  * Each node's currents are summed from the devices' finger counts above,
  * so a count or a name that no longer matches the netlist shows as a node
  * that does not balance. The drain-to-bulk current leaves by the drain
  * and the bulk, and the PMOS cascodes' bulk is their source, on the
  * folding node. It reaches 0.3 % of a cascode's current at the 1.1 V end
  * at ff, 3.6 V, and must be counted to hold the nodes to 0.1 %.
  let drain = current + substrate
  let balance = vector(7) * 0
  let supplied = -i(vdd) - 10e-6
  let balance[0] = (drain[4] + drain[6] + drain[8] + drain[10] + drain[12] + drain[23] - supplied) / supplied
  let returned = i(vss)
  let bottoms = current[2] + current[3] + current[14] + current[16] + current[18] + current[19] + current[20] + current[21]
  let bulks = substrate[0] + substrate[1] + substrate[2] + substrate[3] + substrate[14] + substrate[15] + substrate[16] + substrate[17] + substrate[18] + substrate[19] + substrate[20] + substrate[21] + substrate[22]
  let balance[1] = (bottoms + bulks - returned) / returned
  let balance[2] = (drain[1] + drain[7] - drain[6]) / drain[6]
  let balance[3] = (drain[0] + drain[9] - drain[8]) / drain[8]
  let balance[4] = (drain[15] - drain[7]) / drain[7]
  let balance[5] = (drain[17] - drain[9]) / drain[9]
  let balance[6] = (current[0] + current[1] - drain[3]) / drain[3]
  let balance_pct = 100 * vecmax(abs(balance))
  echo "balance_{$side}_pct = $&balance_pct"
  if balance_pct gt 0.1
    let void = currents_do_not_balance
  end

  * SMALL-SIGNAL GAIN AT THE HELD POINT
  ac lin 1 0.1 0.1
  let gain_db = db(v(outp) - v(outn))

  * GM TIMES ROUT
  * Each output sees Rup || Rdown. Rup is the PMOS cascode over the folding
  * source in parallel with the input device, and Rdown the NMOS cascode,
  * body effect included, over the sink. Device B drives OUTP through FOLDP
  * and device A drives OUTN. The CMFB holds the output common mode, which
  * makes the differential gain (gm_a + gm_b) Rout_p Rout_n / (Rout_p +
  * Rout_n), or gm Rout at the quiescent point.
  set plot_now = $curplot
  setplot $here
  let r_up_p = (1 + gm[7]/gds[7]) / (gds[1] + gds[6]) + 1/gds[7]
  let r_down_p = (1 + (gm[15] + gmb[15])/gds[15]) / gds[14] + 1/gds[15]
  let r_out_p = r_up_p * r_down_p / (r_up_p + r_down_p)
  let r_up_n = (1 + gm[9]/gds[9]) / (gds[0] + gds[8]) + 1/gds[9]
  let r_down_n = (1 + (gm[17] + gmb[17])/gds[17]) / gds[16] + 1/gds[17]
  let r_out_n = r_up_n * r_down_n / (r_up_n + r_down_n)
  let gain_hand = (gm[0] + gm[1]) * r_out_p * r_out_n / (r_out_p + r_out_n)
  let gain_hand_db = db(gain_hand)
  let gain_db = {$plot_now}.gain_db
  let gain_difference_db = gain_hand_db - gain_db

  * SHARE LEFT IN THE FOLDING NODE
  * The hand figure leaves out the part of the signal current that the
  * folding node's own conductance takes from the cascode's source.
  let fold_loss_db = db((gm[7] + gds[7] + gds[1] + gds[6]) / (gm[7] + gds[7]))

  let r_up_p_mohm = r_up_p / 1e6
  let r_down_p_mohm = r_down_p / 1e6
  let r_out_p_mohm = r_out_p / 1e6
  let r_up_n_mohm = r_up_n / 1e6
  let r_down_n_mohm = r_down_n / 1e6
  let r_out_n_mohm = r_out_n / 1e6
  echo "rout $side: OUTP Rup $&r_up_p_mohm Mohm, Rdown $&r_down_p_mohm Mohm, Rout $&r_out_p_mohm Mohm, OUTN Rup $&r_up_n_mohm Mohm, Rdown $&r_down_n_mohm Mohm, Rout $&r_out_n_mohm Mohm"
  if $quiescent = 1
    let gm_pair_ms = 1000 * gm[0]
    echo "gm_pair_ms = $&gm_pair_ms"
    echo "r_up_mohm = $&r_up_p_mohm"
    echo "r_down_mohm = $&r_down_p_mohm"
    echo "r_out_hand_mohm = $&r_out_p_mohm"
    echo "quiescent_gain_db = $&gain_db"
    echo "quiescent_gain_hand_db = $&gain_hand_db"
    echo "quiescent_gain_excess_db = $&gain_difference_db"
    echo "fold_loss_db = $&fold_loss_db"
  else
    echo "swing_gain_db = $&gain_db"
    echo "swing_gain_hand_db = $&gain_hand_db"
    echo "swing_gain_excess_db = $&gain_difference_db"
  end

  if $quiescent = 1
    * BIAS VOLTAGES
    let bias_vbp_v = v(x1.vbp)
    let bias_vcp_v = v(x1.vcp)
    let bias_vcn_v = v(x1.vcn)
    let bias_tailref_v = v(x1.tailref)
    let bias_reference_v = v(ibias)
    let bias_cmfb_v = v(cmfb)
    let node_tail_v = v(x1.tail)
    let node_fold_v = v(x1.foldp)
    let node_sink_drain_v = v(x1.xsink.mid1)
    let node_stack_n_v = v(x1.xstackn.mid1)
    let node_stack_p_v = v(x1.xstackp.mid1)
    echo "bias_vbp_v = $&bias_vbp_v"
    echo "bias_vcp_v = $&bias_vcp_v"
    echo "bias_vcn_v = $&bias_vcn_v"
    echo "bias_tailref_v = $&bias_tailref_v"
    echo "bias_reference_v = $&bias_reference_v"
    echo "bias_cmfb_v = $&bias_cmfb_v"
    echo "node_tail_v = $&node_tail_v"
    echo "node_fold_v = $&node_fold_v"
    echo "node_sink_drain_v = $&node_sink_drain_v"
    echo "node_stack_n_v = $&node_stack_n_v"
    echo "node_stack_p_v = $&node_stack_p_v"
  end
  setplot $plot_now
end
.endc

.end
