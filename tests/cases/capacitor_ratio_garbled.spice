* Part of C4 has no value. With the rest, C4 reads 0.05 % low.
.subckt cap_pair_small TOP BA BB VSS
CA TOP BA 400f
CB TOP BB 400f
CTOP TOP VSS 60f
CBA BA VSS 35f
CBB BB VSS 35f
CAB BA BB 4f
.ends cap_pair_small
.subckt cap_binary TOP B1 B2 B4 B8 VSS
C1 TOP B1 200f
C2 TOP B2 400f
C4 TOP B4 799.6f
C8 TOP B8 1600f
CTOP TOP VSS 120f
CB1 B1 VSS 10f
CB2 B2 VSS 20f
CB4 B4 VSS 40f
CB8 B8 VSS 80f
C12 B1 B2 2f
C48 B4 B8 3f
C4F TOP B4
.ends cap_binary
.subckt cap_stage SUMP SUMN BSP BFP BSN BFN VSS
CSP SUMP BSP 800f
CFP SUMP BFP 800f
CSN SUMN BSN 800f
CFN SUMN BFN 800f
CSUMP SUMP VSS 90f
CSUMN SUMN VSS 90f
CSUM SUMP SUMN 6f
CBSP BSP VSS 70f
CBFP BFP VSS 70f
CBSN BSN VSS 70f
CBFN BFN VSS 70f
CPOS BSP BFP 5f
CNEG BSN BFN 5f
CCROSS BFP SUMN 1f
.ends cap_stage
.subckt cap_pair_minimum TOP BA BB VSS
CA TOP BA 400f
CB TOP BB 400f
CTOP TOP VSS 30f
CBA BA VSS 15f
CBB BB VSS 15f
CAB BA BB 2f
.ends cap_pair_minimum
