* an ideal switch whose junction line has no value
.subckt switch_cmos_w40 IN OUT CK CKB VDD VSS
SMAIN IN OUT CK VSS closed
CJ OUT VSS 
.model closed sw vt=1.65 vh=0.1 ron=100 roff=1e15
.ends switch_cmos_w40
