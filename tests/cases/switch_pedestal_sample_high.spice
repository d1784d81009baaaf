* an ideal switch with 301 fF of junction on OUT
.subckt switch_cmos_w40 IN OUT CK CKB VDD VSS
SMAIN IN OUT CK VSS closed
CJ OUT VSS 301f
.model closed sw vt=1.65 vh=0.1 ron=100 roff=1e15
.ends switch_cmos_w40
