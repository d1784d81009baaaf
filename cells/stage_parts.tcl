# Parts of the stage's cells, drawn by the primitives. The cells' schematics
# call them by name, and the cell layouts will place the same parameters.

set stage_parts {
    differential_pair {
        ota_pair     {type n w 10 l 1 fingers 16 pattern AABBBBAA}
        comparator_pair    {type n w 2 l 1 fingers 4 pattern AABBBBAA}
        comparator_drive   {type n w 0.5 l 0.5 fingers 4 pattern AABBBBAA}
        comparator_latch_n {type n w 0.5 l 0.5 fingers 4 pattern AABBBBAA}
        comparator_latch_p {type p w 2 l 1 fingers 4 pattern AABBBBAA}
    }
    current_mirror {
        ota_tail     {type n w 5 l 2 ratios {13} unit_fingers 2 cascode off pattern interdigitated}
        ota_fold     {type p w 20 l 2 cascode_l 1.5 ratios {14 14 1 1} unit_fingers 2 taps on pattern interdigitated}
        ota_sink     {type n w 6 l 2 ratios {11 11} unit_fingers 4 reference none}
        ota_bias     {type n w 6 l 2 ratios {3 2} unit_fingers 2 cascode off pattern interdigitated}
        ota_stack_n  {type n w 6 l 20 cascode_l 2 ratios {1} unit_fingers 4 reference none}
        ota_stack_p  {type p w 20 l 10 cascode_l 1.5 ratios {1} unit_fingers 2 reference none}
    }
    capacitor_array {
        ota_cmfb_sense   {unit 2 banks {{CCP 8 CMFB_OUT OUTP} {CCN 8 CMFB_OUT OUTN}}}
        ota_cmfb_refresh {unit 2 banks {{CR 2 TOP BOTTOM}}}
        comparator_network {unit 3.72 banks {{CI 4 GATE INPUT} {CR 1 GATE REFERENCE}}}
    }
    sampling_switch {
        ota_cmfb_switch  {form cmos w 1 fingers 2 p_fingers 2}
        comparator_tail       {form nmos w 1 fingers 4}
        comparator_reset      {form pmos w 1 p_fingers 2}
        comparator_latch_tail {form pmos w 2 p_fingers 4}
        comparator_sample     {form cmos w 1 fingers 2 p_fingers 2}
        comparator_short_input     {form cmos w 0.5 fingers 8 p_fingers 8}
        comparator_short_reference {form cmos w 0.5 fingers 2 p_fingers 2}
        stage_input_switch {form cmos w 5 fingers 4 p_fingers 10}
        stage_reset_switch {form cmos w 5 fingers 2 p_fingers 4}
    }
}

# STAGE ARRAY
# Cs and Cf of both sides at the sizing's unit and count, read from the
# generated sizing so that the drawn banks can't drift from it
source [file join [file dirname [file dirname [file normalize [info script]]]] sizing stage.tcl]
set units [dict get $stage_sizing bank_units]
dict set stage_parts capacitor_array stage_array [list unit [dict get $stage_sizing unit_side_um] banks [list \
    [list CSP $units SUMP BSP] [list CFP $units SUMP BFP] [list CSN $units SUMN BSN] [list CFN $units SUMN BFN]]]
unset units
