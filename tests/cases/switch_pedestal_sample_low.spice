* an ideal switch whose OUT junction reads -2 fF, so the held node holds 0.2 % less than the sampling capacitor
.subckt switch_cmos_w40 IN OUT CK CKB VDD VSS
SMAIN IN OUT CK VSS closed
CJ OUT VSS -2f
.model closed sw vt=1.65 vh=0.1 ron=100 roff=1e15
.ends switch_cmos_w40
