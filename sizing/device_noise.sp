* channel noise factor of the OTA's devices at ss and 125 C, against gm/Id
* One finger each of the input pair (10/1 um, source at the tail's 0.6 V),
* the sinks (6/2 um) and the folding sources (20/2 um PMOS), each drain held
* near its OTA voltage. A 1 ohm transresistance turns the drain current into
* the noise output, and gamma is its thermal part over 4kT gm at 10 MHz.

.option temp=125
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss

* INPUT PAIR FINGER
VGPAIR gpair 0 dc 1.6 ac 1
VSPAIR spair 0 0.6
VDPAIR dpair 0 2.8
XPAIR dpairx gpair spair 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1
VSENSEPAIR dpair dpairx 0
HPAIR outpair 0 VSENSEPAIR 1

* SINK FINGER
VGSINK gsink 0 dc 0.9 ac 1
VDSINK dsink 0 0.58
XSINK dsinkx gsink 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=6 l=2
VSENSESINK dsink dsinkx 0
HSINK outsink 0 VSENSESINK 1

* FOLDING SOURCE FINGER
VDD vdd 0 3.3
VGSOURCE gsource 0 dc 2.1 ac 1
VDSOURCE dsource 0 2.8
XSOURCE dsourcex gsource vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2
VSENSESOURCE dsourcex dsource 0
HSOURCE outsource 0 VSENSESOURCE 1

.control
set num_threads=1
set here = $curplot
setplot const
let kt = 1.380649e-23 * (273.15 + 125)
setplot $here

* FINGER SIZES
op
if abs(@m.xpair.msky130_fd_pr__nfet_g5v0d10v5[w] - 10e-6) gt 1e-12 or abs(@m.xpair.msky130_fd_pr__nfet_g5v0d10v5[l] - 1e-6) gt 1e-12
  echo "device_noise: the pair finger is not 10/1 um"
  quit 1
end
if abs(@m.xsink.msky130_fd_pr__nfet_g5v0d10v5[w] - 6e-6) gt 1e-12 or abs(@m.xsink.msky130_fd_pr__nfet_g5v0d10v5[l] - 2e-6) gt 1e-12
  echo "device_noise: the sink finger is not 6/2 um"
  quit 1
end
if abs(@m.xsource.msky130_fd_pr__pfet_g5v0d10v5[w] - 20e-6) gt 1e-12 or abs(@m.xsource.msky130_fd_pr__pfet_g5v0d10v5[l] - 2e-6) gt 1e-12
  echo "device_noise: the source finger is not 20/2 um"
  quit 1
end

* ROWS
* The sense source must carry the device's own drain current to 0.1 %, the
* rest being junction leakage at 125 C, so a dropped line fails the run
* instead of giving a row.
foreach vg 1.55 1.6 1.65 1.7 1.75
  alter vgpair dc = $vg
  op
  set operating = $curplot
  let density = @m.xpair.msky130_fd_pr__nfet_g5v0d10v5[id] / 10 * 1e6
  let gm_id = @m.xpair.msky130_fd_pr__nfet_g5v0d10v5[gm] / @m.xpair.msky130_fd_pr__nfet_g5v0d10v5[id]
  let gm = @m.xpair.msky130_fd_pr__nfet_g5v0d10v5[gm]
  if abs(i(vsensepair) / @m.xpair.msky130_fd_pr__nfet_g5v0d10v5[id] - 1) gt 1e-3
    echo "device_noise: part of the pair finger's drain current misses its sense source"
    quit 1
  end
  noise v(outpair) vgpair lin 2 10e6 10.01e6 1
  set integrated = $curplot
  let gamma = {$integrated}.onoise_total.m.xpair.msky130_fd_pr__nfet_g5v0d10v5.id^2 / 1e4 / (4 * const.kt * {$operating}.gm)
  let density = {$operating}.density
  let gm_id = {$operating}.gm_id
  echo "pair $&density uA/um gm/Id $&gm_id gamma $&gamma"
end

foreach vg 0.85 0.875 0.9 0.925 0.95
  alter vgsink dc = $vg
  op
  set operating = $curplot
  let density = @m.xsink.msky130_fd_pr__nfet_g5v0d10v5[id] / 6 * 1e6
  let gm_id = @m.xsink.msky130_fd_pr__nfet_g5v0d10v5[gm] / @m.xsink.msky130_fd_pr__nfet_g5v0d10v5[id]
  let gm = @m.xsink.msky130_fd_pr__nfet_g5v0d10v5[gm]
  if abs(i(vsensesink) / @m.xsink.msky130_fd_pr__nfet_g5v0d10v5[id] - 1) gt 1e-3
    echo "device_noise: part of the sink finger's drain current misses its sense source"
    quit 1
  end
  noise v(outsink) vgsink lin 2 10e6 10.01e6 1
  set integrated = $curplot
  let gamma = {$integrated}.onoise_total.m.xsink.msky130_fd_pr__nfet_g5v0d10v5.id^2 / 1e4 / (4 * const.kt * {$operating}.gm)
  let density = {$operating}.density
  let gm_id = {$operating}.gm_id
  echo "sink $&density uA/um gm/Id $&gm_id gamma $&gamma"
end

foreach vg 2.2 2.15 2.1 2.05 2.0
  alter vgsource dc = $vg
  op
  set operating = $curplot
  let density = @m.xsource.msky130_fd_pr__pfet_g5v0d10v5[id] / 20 * 1e6
  let gm_id = @m.xsource.msky130_fd_pr__pfet_g5v0d10v5[gm] / @m.xsource.msky130_fd_pr__pfet_g5v0d10v5[id]
  let gm = @m.xsource.msky130_fd_pr__pfet_g5v0d10v5[gm]
  if abs(i(vsensesource) / @m.xsource.msky130_fd_pr__pfet_g5v0d10v5[id] - 1) gt 1e-3
    echo "device_noise: part of the source finger's drain current misses its sense source"
    quit 1
  end
  noise v(outsource) vgsource lin 2 10e6 10.01e6 1
  set integrated = $curplot
  let gamma = {$integrated}.onoise_total.m.xsource.msky130_fd_pr__pfet_g5v0d10v5.id^2 / 1e4 / (4 * const.kt * {$operating}.gm)
  let density = {$operating}.density
  let gm_id = {$operating}.gm_id
  echo "source $&density uA/um gm/Id $&gm_id gamma $&gamma"
end
.endc
.end
