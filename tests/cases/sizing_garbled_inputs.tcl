set stage_inputs {}
dict set stage_inputs specification residue_error_mv 2.0
dict set stage_inputs budget {gain_mv 0.7
