# The signed-off sizes of every primitive. Pair and mirror entries carry the
# rated current that their testbench uses, the rest goes to the proc.

set primitive_sizes {
    guard_ring {
        ring_p_small  {box {0 0 4 4}   tap p net VSS width 0.5 pitch 0.5}
        ring_p_medium {box {0 0 20 10} tap p net VSS width 0.5 pitch 0.5}
        ring_p_large  {box {0 0 60 24} tap p net VSS width 1.0 pitch 0.68}
        ring_n_small  {box {0 0 4 4}   tap n net VDD width 0.5 pitch 0.5}
        ring_n_medium {box {0 0 20 10} tap n net VDD width 0.5 pitch 0.5}
        ring_n_large  {box {0 0 60 24} tap n net VDD width 1.0 pitch 0.68}
    }
    capacitor_array {
        cap_pair_small {unit 4 banks {{A 4 TOP BA} {B 4 TOP BB}}}
        cap_binary     {unit 8 banks {{C1 2 TOP B1} {C2 4 TOP B2} {C4 8 TOP B4} {C8 16 TOP B8}}}
        cap_stage      {unit 8 banks {{CSP 8 SUMP BSP} {CFP 8 SUMP BFP} {CSN 8 SUMN BSN} {CFN 8 SUMN BFN}}}
        cap_pair_minimum {unit 2 banks {{A 4 TOP BA} {B 4 TOP BB}}}
    }
    current_mirror {
        mirror_n_fold  {type n w 10 l 2 ratios {1 1}   unit_fingers 20 reference_current 340e-6}
        mirror_n_small {type n w 4  l 2 ratios {1 2}   unit_fingers 4  reference_current 20e-6}
        mirror_n_three {type n w 2  l 2 ratios {1 1 1} unit_fingers 4  reference_current 10e-6}
        mirror_p_fold  {type p w 10 l 2 ratios {1 1}   unit_fingers 8  reference_current 100e-6}
        mirror_p_small {type p w 4  l 2 ratios {1 2}   unit_fingers 4  reference_current 20e-6}
        mirror_p_three {type p w 2  l 2 ratios {1 1 1} unit_fingers 4  reference_current 10e-6}
        mirror_p_taps  {type p w 10 l 2 ratios {1 1}   unit_fingers 8  taps on reference_current 100e-6}
        mirror_n_sink  {type n w 10 l 2 ratios {1 1}   unit_fingers 8  reference none reference_current 100e-6}
        mirror_n_long  {type n w 10 l 10 cascode_l 1 ratios {1 1} unit_fingers 4 reference_current 10e-6}
    }
    differential_pair {
        pair_n_w8   {type n w 2  l 1 fingers 4  pattern AABBBBAA tail_current 40e-6}
        pair_n_w40  {type n w 5  l 1 fingers 8  pattern AABBBBAA tail_current 100e-6}
        pair_n_w200 {type n w 10 l 1 fingers 20 pattern AABBBBAA tail_current 340e-6}
        pair_p_w8   {type p w 4  l 1 fingers 2  pattern ABBA     tail_current 40e-6}
        pair_p_w40  {type p w 5  l 1 fingers 8  pattern AABBBBAA tail_current 100e-6}
        pair_p_w200 {type p w 10 l 1 fingers 20 pattern AABBBBAA tail_current 340e-6}
    }
    differential_route {
        route_short {layer m2 width 0.5 spacing 0.5 length 20}
        route_long  {layer m2 width 0.5 spacing 0.5 length 100 bends {{left 50} {right 100}}}
        route_m3    {layer m3 width 0.5 spacing 0.5 length 40 bends {{left 20} {left 30} {right 20} {right 40}} middle_shield no}
    }
    sampling_switch {
        switch_cmos_w4  {form cmos w 2  fingers 2 p_fingers 4}
        switch_nmos_w20 {form nmos w 5  fingers 4}
        switch_cmos_w40 {form cmos w 10 fingers 4 p_fingers 10}
    }
    inverter {
        inverter_x1 {drive 1}
        inverter_x2 {drive 2}
        inverter_x4 {drive 4}
    }
    nand2 {
        nand2_x1 {drive 1}
        nand2_x2 {drive 2}
        nand2_x4 {drive 4}
    }
    nor2 {
        nor2_x1 {drive 1}
        nor2_x2 {drive 2}
        nor2_x4 {drive 4}
    }
    sr_latch {
        sr_latch_x1 {drive 1}
        sr_latch_x2 {drive 2}
        sr_latch_x4 {drive 4}
    }
}
