set inputs {}
dict set inputs specification residue_error_mv 2.0
