* pair offset, every pair cell balanced by a high-gain loop
* Each pair runs at its rated tail current, so each device carries half of it.
* Equal ideal resistor loads drop 0.8 V at balance. The loop moves GA until
* both drains sit at the same voltage, and V(GA) - V(GB) is the offset.
* The loads must also carry the whole tail current, which a pair that has
* lost a device or a tail that has lost its value fails.

.param vsupply = {vdd}
.param cm_n = 1.65
.param cm_p = 1.2
.param drop = 0.8
.param loop = 1000

VDD vdd 0 {vsupply}
VCMN cmn 0 {cm_n}
VCMP cmp 0 {cm_p}

* NMOS PAIRS

X1 da1 db1 ga1 gb1 s1 0 pair_n_w8
R1A vdd da1 {drop / 20e-6}
R1B vdd db1 {drop / 20e-6}
I1 s1 0 40e-6
V1B gb1 cmn 0
E1A ga1 cmn da1 db1 {loop}

X2 da2 db2 ga2 gb2 s2 0 pair_n_w40
R2A vdd da2 {drop / 50e-6}
R2B vdd db2 {drop / 50e-6}
I2 s2 0 100e-6
V2B gb2 cmn 0
E2A ga2 cmn da2 db2 {loop}

X3 da3 db3 ga3 gb3 s3 0 pair_n_w200
R3A vdd da3 {drop / 170e-6}
R3B vdd db3 {drop / 170e-6}
I3 s3 0 340e-6
V3B gb3 cmn 0
E3A ga3 cmn da3 db3 {loop}

* PMOS PAIRS
X4 da4 db4 ga4 gb4 s4 vdd pair_p_w8
R4A da4 0 {drop / 20e-6}
R4B db4 0 {drop / 20e-6}
I4 vdd s4 40e-6
V4B gb4 cmp 0
E4A ga4 cmp da4 db4 {loop}

X5 da5 db5 ga5 gb5 s5 vdd pair_p_w40
R5A da5 0 {drop / 50e-6}
R5B db5 0 {drop / 50e-6}
I5 vdd s5 100e-6
V5B gb5 cmp 0
E5A ga5 cmp da5 db5 {loop}

X6 da6 db6 ga6 gb6 s6 vdd pair_p_w200
R6A da6 0 {drop / 170e-6}
R6B db6 0 {drop / 170e-6}
I6 vdd s6 340e-6
V6B gb6 cmp 0
E6A ga6 cmp da6 db6 {loop}

.control
op
let index = 1
foreach cell pair_n_w8 pair_n_w40 pair_n_w200 pair_p_w8 pair_p_w40 pair_p_w200
  let offset = 1000 * (v(ga$&index) - v(gb$&index))
  let balance = 1000 * (v(da$&index) - v(db$&index))
  echo "offset_mv = $&offset"
  echo "cell $cell offset $&offset mV, drains apart $&balance mV"
  let index = index + 1
end

* TAIL CURRENT THROUGH THE LOADS
let load1 = (2 * v(vdd) - v(da1) - v(db1)) / (@r1a[resistance]) / 40e-6
let load2 = (2 * v(vdd) - v(da2) - v(db2)) / (@r2a[resistance]) / 100e-6
let load3 = (2 * v(vdd) - v(da3) - v(db3)) / (@r3a[resistance]) / 340e-6
let load4 = (v(da4) + v(db4)) / (@r4a[resistance]) / 40e-6
let load5 = (v(da5) + v(db5)) / (@r5a[resistance]) / 100e-6
let load6 = (v(da6) + v(db6)) / (@r6a[resistance]) / 340e-6
let index = 1
foreach cell pair_n_w8 pair_n_w40 pair_n_w200 pair_p_w8 pair_p_w40 pair_p_w200
  let error = 100 * (load$&index - 1)
  echo "tail_error_pct = $&error"
  let index = index + 1
end
.endc
.end
