* random Cs/Cf mismatch of two 8-unit banks of cap_mim_m3_1 at the drawn unit, tt, mismatch on
* Every reset reads the circuit again and draws a new AGAUSS value for each
* unit. The kit's files are included one by one with the switches of its
* tt_mm section, because the whole section spends several seconds on FET
* models that this deck does not use.

.param MC_MM_SWITCH=1 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include stage.param

* CS BANK
XS1 ts bs sky130_fd_pr__cap_mim_m3_1 w={c_unit_side} l={c_unit_side}
XS2 ts bs sky130_fd_pr__cap_mim_m3_1 w={c_unit_side} l={c_unit_side}
XS3 ts bs sky130_fd_pr__cap_mim_m3_1 w={c_unit_side} l={c_unit_side}
XS4 ts bs sky130_fd_pr__cap_mim_m3_1 w={c_unit_side} l={c_unit_side}
XS5 ts bs sky130_fd_pr__cap_mim_m3_1 w={c_unit_side} l={c_unit_side}
XS6 ts bs sky130_fd_pr__cap_mim_m3_1 w={c_unit_side} l={c_unit_side}
XS7 ts bs sky130_fd_pr__cap_mim_m3_1 w={c_unit_side} l={c_unit_side}
XS8 ts bs sky130_fd_pr__cap_mim_m3_1 w={c_unit_side} l={c_unit_side}
VST ts 0 0
VSB bs 0 0 ac 1

* CF BANK
XF1 tf bf sky130_fd_pr__cap_mim_m3_1 w={c_unit_side} l={c_unit_side}
XF2 tf bf sky130_fd_pr__cap_mim_m3_1 w={c_unit_side} l={c_unit_side}
XF3 tf bf sky130_fd_pr__cap_mim_m3_1 w={c_unit_side} l={c_unit_side}
XF4 tf bf sky130_fd_pr__cap_mim_m3_1 w={c_unit_side} l={c_unit_side}
XF5 tf bf sky130_fd_pr__cap_mim_m3_1 w={c_unit_side} l={c_unit_side}
XF6 tf bf sky130_fd_pr__cap_mim_m3_1 w={c_unit_side} l={c_unit_side}
XF7 tf bf sky130_fd_pr__cap_mim_m3_1 w={c_unit_side} l={c_unit_side}
XF8 tf bf sky130_fd_pr__cap_mim_m3_1 w={c_unit_side} l={c_unit_side}
VFT tf 0 0
VFB bf 0 0 ac 1

* MODEL VALUE OF ONE BANK IN FF, MISMATCH LEFT OUT
VMODEL model 0 0 ac {8e15 * sw_cap_mim_ca * (c_unit_side + sw_cap_mim_dw * 1e6) * (c_unit_side + sw_cap_mim_dw * 1e6)}
RMODEL model 0 1

.control
set num_threads=1
setseed 11
let samples = 200
let count = 0
let sum_cs = 0
let sum_cf = 0
let sum_ratio = 0
let sum_square = 0
let bank_model = 0

* SAMPLES
repeat 200
  reset
  ac lin 1 1meg 1meg
  let omega = 2 * pi * 1e6
  let cs = 1e15 * abs(imag(i(vst))) / omega
  let cf = 1e15 * abs(imag(i(vft))) / omega
  let ratio = 100 * (cs / cf - 1)
  let const.count = const.count + 1
  let const.sum_cs = const.sum_cs + cs
  let const.sum_cf = const.sum_cf + cf
  let const.sum_ratio = const.sum_ratio + ratio
  let const.sum_square = const.sum_square + ratio * ratio
  let const.bank_model = real(v(model))
  destroy all
end

* STATISTICS
let cs_mean = sum_cs / count
let cf_mean = sum_cf / count
let ratio_mean = sum_ratio / count
let ratio_sigma = sqrt((sum_square - count * ratio_mean * ratio_mean) / (count - 1))
let cs_error = 100 * (cs_mean / bank_model - 1)
let cf_error = 100 * (cf_mean / bank_model - 1)
echo "samples = $&count"
echo "bank_model_ff = $&bank_model"
echo "cs_mean_ff = $&cs_mean"
echo "cf_mean_ff = $&cf_mean"
echo "ratio_mean_pct = $&ratio_mean"
echo "ratio_sigma_pct = $&ratio_sigma"

* EXPECTED CIRCUIT
* Each bank's mean must be 8 units of the model within 0.01 %, about five
* standard errors of the mean, so a dropped or resized unit stops the run.
if count ne samples
  echo "mim_mismatch: $&count samples ran, $&samples expected"
  quit 1
end
if abs(cs_error) > 0.01
  echo "mim_mismatch: Cs bank mean is $&cs_error % off 8 units of the model"
  quit 1
end
if abs(cf_error) > 0.01
  echo "mim_mismatch: Cf bank mean is $&cf_error % off 8 units of the model"
  quit 1
end
if ratio_sigma < 0.001
  echo "mim_mismatch: no mismatch, sigma $&ratio_sigma %"
  quit 1
end
.endc
.end
