* input pair device at ss and 125 C, gm/Id and gate capacitance against current density
* One 10/1 um finger with the pair's gate at VCM, its drain near the folding
* node and its body on VSS. The current source sets the density.

.option temp=125
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss

VG g 0 1.65
VD d 0 2.8
X1 d g s 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1
I1 s 0 10u

.control
set num_threads=1
set width=160
save all @m.x1.msky130_fd_pr__nfet_g5v0d10v5[gm] @m.x1.msky130_fd_pr__nfet_g5v0d10v5[id] @m.x1.msky130_fd_pr__nfet_g5v0d10v5[cgg]
dc I1 4u 24u 2u
let density_ua_um = @m.x1.msky130_fd_pr__nfet_g5v0d10v5[id] / 10 * 1e6
let gm_id = @m.x1.msky130_fd_pr__nfet_g5v0d10v5[gm] / @m.x1.msky130_fd_pr__nfet_g5v0d10v5[id]
let cgg_ff_um = @m.x1.msky130_fd_pr__nfet_g5v0d10v5[cgg] / 10 * 1e15
print density_ua_um gm_id cgg_ff_um
.endc
.end
