* decision_logic applied code and sub-DAC control timing over every decision and ready time

.param supply = {vdd}
* Each sub-DAC control drives the gates of two switch_cmos_w40 switches
* (0.10 pF on the NMOS side and 0.09 pF on the PMOS side each, at tt) and
* about 50 fF of wiring.
.param control_load = 0.25p
.param code_load = 50f
.csparam expected_control_load = {control_load}
.csparam expected_code_load = {code_load}

VDD vdd 0 {supply}

* STIMULUS
* Written by benches/decision_stimulus.py from its schedule (python3
* benches/decision_stimulus.py --update benches/decision_logic.sp).
* Comparator levels are 0 and 1, scaled to the supply below.
.param stop = 4810000p
.csparam stop = {stop}
.csparam cycles_end = 4800000p
VP1 p1 0 pulse(0 {supply} 0p 200p 200p 45800p 100000p)
VP2 p2 0 pulse(0 {supply} 47700p 200p 200p 50400p 100000p)
VHIGH_LEVEL high_level 0 pwl(
+ 0p 1 46550p 1 46650p 0 449050p 0 449150p 1 556050p 1 556150p 0 646550p 0
+ 646650p 1 749050p 1 749150p 0 946550p 0 946650p 1 1049050p 1 1049150p 0 1156050p 0
+ 1156150p 1 1649050p 1 1649150p 0 2056050p 0 2056150p 1 2146550p 1 2146650p 0 2249050p 0
+ 2249150p 1 2356050p 1 2356150p 0 2549050p 0 2549150p 1 2656050p 1 2656150p 0 2746550p 0
+ 2746650p 1 3256050p 1 3256150p 0 3646550p 0 3646650p 1 3749050p 1 3749150p 0 3856050p 0
+ 3856150p 1 3946550p 1 3946650p 0 4156050p 0 4156150p 1 4246550p 1 4246650p 0 4349050p 0
+ 4349150p 1)
VLOW_LEVEL low_level 0 pwl(
+ 0p 0 246550p 0 246650p 1 356050p 1 356150p 0 449050p 0 449150p 1 546550p 1
+ 546650p 0 749050p 0 749150p 1 1146550p 1 1146650p 0 1256050p 0 1256150p 1 1446550p 1
+ 1446650p 0 1856050p 0 1856150p 1 1949050p 1 1949150p 0 2046550p 0 2046650p 1 2156050p 1
+ 2156150p 0 2346550p 0 2346650p 1 2756050p 1 2756150p 0 2849050p 0 2849150p 1 3056050p 1
+ 3056150p 0 3449050p 0 3449150p 1 3546550p 1 3546650p 0 3656050p 0 3656150p 1 3749050p 1
+ 3749150p 0 3956050p 0 3956150p 1 4349050p 1 4349150p 0 4446550p 0 4446650p 1 4649050p 1
+ 4649150p 0)
VHIGH_READY_LEVEL high_ready_level 0 pwl(
+ 0p 0 46550p 0 46650p 1 98850p 1 98950p 0 149050p 0 149150p 1 198850p 1
+ 198950p 0 256050p 0 256150p 1 298850p 1 298950p 0 346550p 0 346650p 1 398850p 1
+ 398950p 0 449050p 0 449150p 1 498850p 1 498950p 0 556050p 0 556150p 1 598850p 1
+ 598950p 0 646550p 0 646650p 1 698850p 1 698950p 0 749050p 0 749150p 1 798850p 1
+ 798950p 0 856050p 0 856150p 1 898850p 1 898950p 0 946550p 0 946650p 1 998850p 1
+ 998950p 0 1049050p 0 1049150p 1 1098850p 1 1098950p 0 1156050p 0 1156150p 1 1198850p 1
+ 1198950p 0 1246550p 0 1246650p 1 1298850p 1 1298950p 0 1349050p 0 1349150p 1 1398850p 1
+ 1398950p 0 1456050p 0 1456150p 1 1498850p 1 1498950p 0 1546550p 0 1546650p 1 1598850p 1
+ 1598950p 0 1649050p 0 1649150p 1 1698850p 1 1698950p 0 1756050p 0 1756150p 1 1798850p 1
+ 1798950p 0 1846550p 0 1846650p 1 1898850p 1 1898950p 0 1949050p 0 1949150p 1 1998850p 1
+ 1998950p 0 2056050p 0 2056150p 1 2098850p 1 2098950p 0 2146550p 0 2146650p 1 2198850p 1
+ 2198950p 0 2249050p 0 2249150p 1 2298850p 1 2298950p 0 2356050p 0 2356150p 1 2398850p 1
+ 2398950p 0 2446550p 0 2446650p 1 2498850p 1 2498950p 0 2549050p 0 2549150p 1 2598850p 1
+ 2598950p 0 2656050p 0 2656150p 1 2698850p 1 2698950p 0 2746550p 0 2746650p 1 2798850p 1
+ 2798950p 0 2849050p 0 2849150p 1 2898850p 1 2898950p 0 2956050p 0 2956150p 1 2998850p 1
+ 2998950p 0 3046550p 0 3046650p 1 3098850p 1 3098950p 0 3149050p 0 3149150p 1 3198850p 1
+ 3198950p 0 3256050p 0 3256150p 1 3298850p 1 3298950p 0 3346550p 0 3346650p 1 3398850p 1
+ 3398950p 0 3449050p 0 3449150p 1 3498850p 1 3498950p 0 3556050p 0 3556150p 1 3598850p 1
+ 3598950p 0 3646550p 0 3646650p 1 3698850p 1 3698950p 0 3749050p 0 3749150p 1 3798850p 1
+ 3798950p 0 3856050p 0 3856150p 1 3898850p 1 3898950p 0 3946550p 0 3946650p 1 3998850p 1
+ 3998950p 0 4049050p 0 4049150p 1 4098850p 1 4098950p 0 4156050p 0 4156150p 1 4198850p 1
+ 4198950p 0 4246550p 0 4246650p 1 4298850p 1 4298950p 0 4349050p 0 4349150p 1 4398850p 1
+ 4398950p 0 4456050p 0 4456150p 1 4498850p 1 4498950p 0 4546550p 0 4546650p 1 4598850p 1
+ 4598950p 0 4649050p 0 4649150p 1 4698850p 1 4698950p 0 4756050p 0 4756150p 1 4798850p 1
+ 4798950p 0)
VLOW_READY_LEVEL low_ready_level 0 pwl(
+ 0p 0 56050p 0 56150p 1 98850p 1 98950p 0 149050p 0 149150p 1 198850p 1
+ 198950p 0 246550p 0 246650p 1 298850p 1 298950p 0 356050p 0 356150p 1 398850p 1
+ 398950p 0 449050p 0 449150p 1 498850p 1 498950p 0 546550p 0 546650p 1 598850p 1
+ 598950p 0 656050p 0 656150p 1 698850p 1 698950p 0 749050p 0 749150p 1 798850p 1
+ 798950p 0 846550p 0 846650p 1 898850p 1 898950p 0 956050p 0 956150p 1 998850p 1
+ 998950p 0 1049050p 0 1049150p 1 1098850p 1 1098950p 0 1146550p 0 1146650p 1 1198850p 1
+ 1198950p 0 1256050p 0 1256150p 1 1298850p 1 1298950p 0 1349050p 0 1349150p 1 1398850p 1
+ 1398950p 0 1446550p 0 1446650p 1 1498850p 1 1498950p 0 1556050p 0 1556150p 1 1598850p 1
+ 1598950p 0 1649050p 0 1649150p 1 1698850p 1 1698950p 0 1746550p 0 1746650p 1 1798850p 1
+ 1798950p 0 1856050p 0 1856150p 1 1898850p 1 1898950p 0 1949050p 0 1949150p 1 1998850p 1
+ 1998950p 0 2046550p 0 2046650p 1 2098850p 1 2098950p 0 2156050p 0 2156150p 1 2198850p 1
+ 2198950p 0 2249050p 0 2249150p 1 2298850p 1 2298950p 0 2346550p 0 2346650p 1 2398850p 1
+ 2398950p 0 2456050p 0 2456150p 1 2498850p 1 2498950p 0 2549050p 0 2549150p 1 2598850p 1
+ 2598950p 0 2646550p 0 2646650p 1 2698850p 1 2698950p 0 2756050p 0 2756150p 1 2798850p 1
+ 2798950p 0 2849050p 0 2849150p 1 2898850p 1 2898950p 0 2946550p 0 2946650p 1 2998850p 1
+ 2998950p 0 3056050p 0 3056150p 1 3098850p 1 3098950p 0 3149050p 0 3149150p 1 3198850p 1
+ 3198950p 0 3246550p 0 3246650p 1 3298850p 1 3298950p 0 3356050p 0 3356150p 1 3398850p 1
+ 3398950p 0 3449050p 0 3449150p 1 3498850p 1 3498950p 0 3546550p 0 3546650p 1 3598850p 1
+ 3598950p 0 3656050p 0 3656150p 1 3698850p 1 3698950p 0 3749050p 0 3749150p 1 3798850p 1
+ 3798950p 0 3846550p 0 3846650p 1 3898850p 1 3898950p 0 3956050p 0 3956150p 1 3998850p 1
+ 3998950p 0 4049050p 0 4049150p 1 4098850p 1 4098950p 0 4146550p 0 4146650p 1 4198850p 1
+ 4198950p 0 4256050p 0 4256150p 1 4298850p 1 4298950p 0 4349050p 0 4349150p 1 4398850p 1
+ 4398950p 0 4446550p 0 4446650p 1 4498850p 1 4498950p 0 4556050p 0 4556150p 1 4598850p 1
+ 4598950p 0 4649050p 0 4649150p 1 4698850p 1 4698950p 0 4746550p 0 4746650p 1 4798850p 1
+ 4798950p 0)
* END OF STIMULUS

* COMPARATOR STAND-INS
* Each pair shows the previous decision until its ready rises and the new
* one from the same edge on.
BHIGH high 0 V = {supply}*v(high_level)
BHIGHB highb 0 V = {supply}*(1 - v(high_level))
BHIGH_READY high_ready 0 V = {supply}*v(high_ready_level)
BLOW low 0 V = {supply}*v(low_level)
BLOWB lowb 0 V = {supply}*(1 - v(low_level))
BLOW_READY low_ready 0 V = {supply}*v(low_ready_level)

X1 high highb high_ready low lowb low_ready p1 p2 d1 d0 plus plusb minus minusb zero zerob vdd 0 decision_logic

* LOADS
CPLUS plus 0 {control_load}
CPLUSB plusb 0 {control_load}
CMINUS minus 0 {control_load}
CMINUSB minusb 0 {control_load}
CZERO zero 0 {control_load}
CZEROB zerob 0 {control_load}
CD1 d1 0 {code_load}
CD0 d0 0 {code_load}

* START POINT
* Every control off and the code at 01, as in P1. Without this guess the
* operating point needs source stepping at most corners.
.nodeset v(plus)=0 v(minus)=0 v(zero)=0 v(plusb)={supply} v(minusb)={supply} v(zerob)={supply}
.nodeset v(d1)=0 v(d0)={supply}
.options itl1=100 itl2=50 gminsteps=10 srcsteps=10

.control
set num_threads=1
* No transient operating-point fallback, as in the OTA testbenches
optran 1 10 10 0 10u 0

* LOADS AS WRITTEN
let control_loads = @cplus[capacitance] + @cplusb[capacitance] + @cminus[capacitance]
let control_loads = control_loads + @cminusb[capacitance] + @czero[capacitance] + @czerob[capacitance]
let control_load_pf = 1e12 * control_loads / 6
let code_load_ff = 1e15 * (@cd1[capacitance] + @cd0[capacitance]) / 2
echo "control_load_pf = $&control_load_pf"
echo "code_load_ff = $&code_load_ff"
let loads_off = abs(@cplus[capacitance]/const.expected_control_load - 1) + abs(@cplusb[capacitance]/const.expected_control_load - 1)
let loads_off = loads_off + abs(@cminus[capacitance]/const.expected_control_load - 1) + abs(@cminusb[capacitance]/const.expected_control_load - 1)
let loads_off = loads_off + abs(@czero[capacitance]/const.expected_control_load - 1) + abs(@czerob[capacitance]/const.expected_control_load - 1)
let loads_off = loads_off + abs(@cd1[capacitance]/const.expected_code_load - 1) + abs(@cd0[capacitance]/const.expected_code_load - 1)
if loads_off gt 1e-6
  let void = load_not_as_written
end

* RUN
* The edges set the time step, and between them it may grow to 20 ns
tran 0.5n $&const.stop 0 20n
let run_end = time[length(time) - 1]
if run_end lt const.stop*(1 - 1e-9)
  let void = run_stopped_early
end
* Whole cycles, the loads' charge included
meas tran supply_current avg i(vdd) from=0 to=$&const.cycles_end
let supply_ua = -1e6 * supply_current
echo "supply_ua = $&supply_ua"
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata decision_logic.txt v(vdd) v(p1) v(p2) v(high) v(highb) v(high_ready) v(low) v(lowb) v(low_ready)
+ v(plus) v(plusb) v(minus) v(minusb) v(zero) v(zerob) v(d1) v(d0)
.endc

.end
