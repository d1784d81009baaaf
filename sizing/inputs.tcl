set stage_inputs {}

# SPECIFICATION
# tests/sizing.test holds these to the locked limits of the stage
dict set stage_inputs specification residue_error_mv 2.0
dict set stage_inputs specification recovery_error_mv 2.0
dict set stage_inputs specification residue_time_ns 50
dict set stage_inputs specification input_noise_uv 200
dict set stage_inputs specification supply_current_ma 1.5
dict set stage_inputs specification comparator_offset_mv 50
dict set stage_inputs specification comparator_threshold_mv 50
dict set stage_inputs specification hot_temperature_c 125
dict set stage_inputs specification reference_v 1.0
dict set stage_inputs specification full_scale_vpp 2.0
dict set stage_inputs specification common_mode_v 1.65
dict set stage_inputs specification clock_mhz 10

# RESIDUE BUDGET
# Each share is the term's own peak over the ramp. The sum is then taken
# at every input point and decision, and its worst value plus the reserve
# must stay inside the residue limit.
dict set stage_inputs budget gain_mv 0.7        ;# finite DC gain, sets the gain at the swing ends
dict set stage_inputs budget settling_mv 0.3    ;# slewing and linear settling, sets the OTA current
dict set stage_inputs budget ratio_mv 0.15      ;# systematic Cs/Cf error, sets the ratio allowance
dict set stage_inputs budget injection_mv 0.2   ;# charge injection and feedthrough, held by the residue bench
dict set stage_inputs budget reference_mv 0.2   ;# reference settling and kickback, held by the residue bench
dict set stage_inputs budget reserve_mv 0.3     ;# design review O3

# KIT
# The MIM mismatch coefficient is read from this kit under PDK_ROOT.
dict set stage_inputs kit name sky130A

# RECOVERY
# The recovery row's 1.5 times full-scale input asks for a residue of
# 2 x 1.5 - 1 = 2.0 V, where the output clipped in design review R2.
dict set stage_inputs recovery clip_v 2.0

# NOISE
dict set stage_inputs noise sampled_uv 75       ;# kT/C share, sets Cs + Cf
dict set stage_inputs noise switches_uv 30      ;# switches on in P2, the architecture's estimate until the noise bench
# Channel noise over 4kT gm at 10 MHz, ss and 125 C, from
# `ngspice -b sizing/device_noise.sp` (one thread). The NMOS pair finger
# reads 1.356 at gm/Id 10 and the sink finger 1.351 at 7.5, the PMOS
# source finger 0.585 at 5.6.
dict set stage_inputs noise gamma_n 1.35        ;# input pair and sinks
dict set stage_inputs noise gamma_p 0.58        ;# folding sources

# CORNER
# MIM density (fF/um2) and width offset (um) from the kit's capacitor
# parameters. Settling is sized with high capacitance, because it gives
# the largest Ceff / f, and noise is checked with low capacitance.
dict set stage_inputs corner mim_nominal {density 2.0 offset 0.15}
dict set stage_inputs corner mim_high {density 2.23 offset 0.245}
dict set stage_inputs corner mim_low {density 1.78 offset 0.055}

# TIMING
# nonoverlap_ns runs from CLK falling to P2 rising, with P1E's lead and the
# gap after P1. It is clk_to_p2_ns of the clock_phases testbench on the
# schematic, 6.79 ns at ss_hot, the worst of the five corners
# (`signoff run signoff/mdac.toml --only spec`, 2026-12-21).
dict set stage_inputs timing nonoverlap_ns 6.79
# decision_ns runs from P2 rising to the applied sub-DAC control, the worst
# over the five corners of the later of ready and P2 plus the decision
# logic's delay from it, less the 6.79 ns above. At ss_hot ready comes
# 6.818 ns after CLK at 1 mV of overdrive (comparator_decision) and the
# control 2.857 ns later (decision_logic), both on their schematics
# (`signoff run signoff/mdac.toml --only spec`, 2026-12-21).
dict set stage_inputs timing decision_ns 2.89

# RAMP
dict set stage_inputs ramp end_v 1.05           ;# the residue bench's ramp, 5 % past full scale
dict set stage_inputs ramp step_mv 1            ;# grid of the worst-point search

# OTA
dict set stage_inputs ota input_gm_id 10        ;# input device at ss, 125 C, where gm/Id is lowest
dict set stage_inputs ota source_gm_id 5.6      ;# PMOS folding sources, 5.59 at ss_hot in ota_operating_point
dict set stage_inputs ota sink_gm_id 7.5        ;# NMOS sinks, 7.48 on the OTA schematic at ss_hot (ota_noise)
dict set stage_inputs ota branch_ratio 1.25     ;# output branch over input device current, keeps the branch on while slewing
dict set stage_inputs ota supply_low_v 3.0      ;# lowest VDD of the crossings

# LENGTHS (um)
dict set stage_inputs lengths pair 1            ;# gain and matching, design review B2
dict set stage_inputs lengths sink 2            ;# output resistance at ff_hot
dict set stage_inputs lengths source 2
dict set stage_inputs lengths cascode 2
dict set stage_inputs lengths switch 0.5

# MATCHING
dict set stage_inputs matching nmos_avt_mv_um 8.2

# CAPACITORS
dict set stage_inputs capacitors bank_units 8         ;# units per Cs or Cf bank in the common-centroid array
dict set stage_inputs capacitors unit_step_um 0.05    ;# unit side is rounded up to this step
dict set stage_inputs capacitors top_plate_pf 0.03    ;# summing node without the pair's gate, VCM switch and route
dict set stage_inputs capacitors output_pf 0.33       ;# OTA drains, CMFB sense capacitor and wiring estimate per output, out_cap_ff of ota_gain at ss_hot 0.326
dict set stage_inputs capacitors comparator_unit_ff 30
dict set stage_inputs capacitors comparator_load_units 8  ;# two comparators of the next stage, four input units each

# INPUT DEVICE
# nfet_g5v0d10v5, L = 1 um, ss, 125 C, from `ngspice -b sizing/pair_device.sp`
# (one thread). Rows are density (uA/um), gm/Id (1/V) and Cgg (fF/um).
# At tt and ff, 125 C, gm/Id reads 1 % to 2 % higher at the same density.
dict set stage_inputs input_device length_um 1
dict set stage_inputs input_device rows {
    {0.400 13.446 1.810}
    {0.601 12.326 1.823}
    {0.800 11.410 1.833}
    {1.000 10.643 1.840}
    {1.200  9.994 1.846}
    {1.400  9.437 1.850}
    {1.609  8.933 1.855}
    {1.807  8.514 1.858}
    {2.006  8.139 1.862}
    {2.205  7.804 1.865}
    {2.405  7.503 1.867}
}

# OTHER CURRENTS (mA)
dict set stage_inputs currents bias_ma 0.10       ;# bias network
# Clock phases 0.262 mA and decision logic 0.058 mA at ff_hot with their
# testbench loads, whole signoff run signoff/mdac.toml --only spec (2026-12-21)
dict set stage_inputs currents clocks_ma 0.32     ;# clock phases, switch drivers and decision logic
# Both comparators 0.0358 mA at ff_hot, comparator_decision on the
# schematic (`signoff run signoff/mdac.toml --only spec`, 2026-12-21)
dict set stage_inputs currents comparators_ma 0.036
dict set stage_inputs currents ibias_ma 0.01
