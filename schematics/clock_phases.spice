.subckt clock_phases CLK P1 P1B P1E P1EB P2 P2B LATCH VDD VSS

* CLOCK INPUT
XCLKB CLK clk_b VDD VSS inverter_x2

* SAMPLING PHASES
* P1E and P1 are set together, once P2B has run through its chain. P1E is
* reset by the clock, P1 only once P1EB has run through the lead chain.
XSETSAMPLE clk_b p2_late set_sample VDD VSS nor2_x2
XEARLY set_sample clk_b early early_b VDD VSS sr_latch_x2
XSAMPLE set_sample sample_reset sample sample_b VDD VSS sr_latch_x2

* LEAD
XLEAD1 P1EB lead_1 VDD VSS inverter_x1
XLEAD2 lead_1 lead_2 VDD VSS inverter_x1
XLEAD3 lead_2 lead_3 VDD VSS inverter_x1
XLEAD4 lead_3 lead_4 VDD VSS inverter_x1
XLEAD5 lead_4 lead_5 VDD VSS inverter_x1
XLEAD6 lead_5 lead_6 VDD VSS inverter_x1
XLEAD7 lead_6 lead_7 VDD VSS inverter_x1
XLEAD8 lead_7 sample_reset VDD VSS inverter_x1

* AMPLIFYING PHASE
XSETAMPLIFY CLK p1_late set_amplify VDD VSS nor2_x2
XAMPLIFY set_amplify CLK amplify amplify_b VDD VSS sr_latch_x2

* NON-OVERLAP CHAINS
* Their length sets the gaps at ff_cold, the fastest corner. Each chain
* starts from a complement at the output pin, so its gap counts from the
* real edge under the real load, and it ends in a NOR with the clock, so
* the next phase is never set while the clock still holds it off.
XP1LATE1 P1B p1_late_1 VDD VSS inverter_x1
XP1LATE2 p1_late_1 p1_late_2 VDD VSS inverter_x1
XP1LATE3 p1_late_2 p1_late_3 VDD VSS inverter_x1
XP1LATE4 p1_late_3 p1_late_4 VDD VSS inverter_x1
XP1LATE5 p1_late_4 p1_late_5 VDD VSS inverter_x1
XP1LATE6 p1_late_5 p1_late_6 VDD VSS inverter_x1
XP1LATE7 p1_late_6 p1_late_7 VDD VSS inverter_x1
XP1LATE8 p1_late_7 p1_late_8 VDD VSS inverter_x1
XP1LATE9 p1_late_8 p1_late_9 VDD VSS inverter_x1
XP1LATE10 p1_late_9 p1_late_10 VDD VSS inverter_x1
XP1LATE11 p1_late_10 p1_late_11 VDD VSS inverter_x1
XP1LATE12 p1_late_11 p1_late_12 VDD VSS inverter_x1
XP1LATE13 p1_late_12 p1_late_13 VDD VSS inverter_x1
XP1LATE14 p1_late_13 p1_late_14 VDD VSS inverter_x1
XP1LATE15 p1_late_14 p1_late_15 VDD VSS inverter_x1
XP1LATE16 p1_late_15 p1_late_16 VDD VSS inverter_x1
XP1LATE17 p1_late_16 p1_late_17 VDD VSS inverter_x1
XP1LATE18 p1_late_17 p1_late_18 VDD VSS inverter_x1
XP1LATE19 p1_late_18 p1_late_19 VDD VSS inverter_x1
XP1LATE20 p1_late_19 p1_late_20 VDD VSS inverter_x1
XP1LATE21 p1_late_20 p1_late_21 VDD VSS inverter_x1
XP1LATE22 p1_late_21 p1_late_22 VDD VSS inverter_x1
XP1LATE23 p1_late_22 p1_late_23 VDD VSS inverter_x1
XP1LATE24 p1_late_23 p1_late_24 VDD VSS inverter_x1
XP1LATE25 p1_late_24 p1_late_25 VDD VSS inverter_x1
XP1LATE26 p1_late_25 p1_late_26 VDD VSS inverter_x1
XP1LATE27 p1_late_26 p1_late_27 VDD VSS inverter_x1
XP1LATE28 p1_late_27 p1_late_28 VDD VSS inverter_x1
XP1LATE29 p1_late_28 p1_late_29 VDD VSS inverter_x1
XP1LATE30 p1_late_29 p1_late_30 VDD VSS inverter_x1
XP1LATE31 p1_late_30 p1_late_31 VDD VSS inverter_x1
XP1LATE32 p1_late_31 p1_late_32 VDD VSS inverter_x1
XP1LATE33 p1_late_32 p1_late VDD VSS inverter_x1

XP2LATE1 P2B p2_late_1 VDD VSS inverter_x1
XP2LATE2 p2_late_1 p2_late_2 VDD VSS inverter_x1
XP2LATE3 p2_late_2 p2_late_3 VDD VSS inverter_x1
XP2LATE4 p2_late_3 p2_late_4 VDD VSS inverter_x1
XP2LATE5 p2_late_4 p2_late_5 VDD VSS inverter_x1
XP2LATE6 p2_late_5 p2_late_6 VDD VSS inverter_x1
XP2LATE7 p2_late_6 p2_late_7 VDD VSS inverter_x1
XP2LATE8 p2_late_7 p2_late_8 VDD VSS inverter_x1
XP2LATE9 p2_late_8 p2_late_9 VDD VSS inverter_x1
XP2LATE10 p2_late_9 p2_late_10 VDD VSS inverter_x1
XP2LATE11 p2_late_10 p2_late_11 VDD VSS inverter_x1
XP2LATE12 p2_late_11 p2_late_12 VDD VSS inverter_x1
XP2LATE13 p2_late_12 p2_late_13 VDD VSS inverter_x1
XP2LATE14 p2_late_13 p2_late_14 VDD VSS inverter_x1
XP2LATE15 p2_late_14 p2_late_15 VDD VSS inverter_x1
XP2LATE16 p2_late_15 p2_late_16 VDD VSS inverter_x1
XP2LATE17 p2_late_16 p2_late_17 VDD VSS inverter_x1
XP2LATE18 p2_late_17 p2_late_18 VDD VSS inverter_x1
XP2LATE19 p2_late_18 p2_late_19 VDD VSS inverter_x1
XP2LATE20 p2_late_19 p2_late_20 VDD VSS inverter_x1
XP2LATE21 p2_late_20 p2_late_21 VDD VSS inverter_x1
XP2LATE22 p2_late_21 p2_late_22 VDD VSS inverter_x1
XP2LATE23 p2_late_22 p2_late_23 VDD VSS inverter_x1
XP2LATE24 p2_late_23 p2_late_24 VDD VSS inverter_x1
XP2LATE25 p2_late_24 p2_late_25 VDD VSS inverter_x1
XP2LATE26 p2_late_25 p2_late_26 VDD VSS inverter_x1
XP2LATE27 p2_late_26 p2_late_27 VDD VSS inverter_x1
XP2LATE28 p2_late_27 p2_late_28 VDD VSS inverter_x1
XP2LATE29 p2_late_28 p2_late_29 VDD VSS inverter_x1
XP2LATE30 p2_late_29 p2_late_30 VDD VSS inverter_x1
XP2LATE31 p2_late_30 p2_late_31 VDD VSS inverter_x1
XP2LATE32 p2_late_31 p2_late_32 VDD VSS inverter_x1
XP2LATE33 p2_late_32 p2_late VDD VSS inverter_x1

* COMPARATOR LATCH CLOCK
* Taken after seven stages of the P1B chain, which holds LATCH back until
* the P1 pair is off, and reset by the clock well before P1 rises.
XLATCHSET CLK p1_late_7 latch_b VDD VSS nor2_x1
XLATCHPRE latch_b latch_drive VDD VSS inverter_x1
XLATCHOUT latch_drive LATCH VDD VSS inverter_x4

* OUTPUT DRIVERS
* An SR latch takes one output low before it takes the other high, and
* both outputs of a pair have equal drivers, so a phase and its complement
* are never high together at equal loads.
XP1EPRE1 early p1e_drive VDD VSS inverter_x4
XP1EPRE2 early p1e_drive VDD VSS inverter_x4
XP1EOUT1 p1e_drive P1E VDD VSS inverter_x4
XP1EOUT2 p1e_drive P1E VDD VSS inverter_x4
XP1EOUT3 p1e_drive P1E VDD VSS inverter_x4
XP1EOUT4 p1e_drive P1E VDD VSS inverter_x4

XP1EBPRE1 early_b p1eb_drive VDD VSS inverter_x4
XP1EBPRE2 early_b p1eb_drive VDD VSS inverter_x4
XP1EBOUT1 p1eb_drive P1EB VDD VSS inverter_x4
XP1EBOUT2 p1eb_drive P1EB VDD VSS inverter_x4
XP1EBOUT3 p1eb_drive P1EB VDD VSS inverter_x4
XP1EBOUT4 p1eb_drive P1EB VDD VSS inverter_x4

XP1PRE1 sample p1_drive VDD VSS inverter_x4
XP1PRE2 sample p1_drive VDD VSS inverter_x4
XP1OUT1 p1_drive P1 VDD VSS inverter_x4
XP1OUT2 p1_drive P1 VDD VSS inverter_x4
XP1OUT3 p1_drive P1 VDD VSS inverter_x4
XP1OUT4 p1_drive P1 VDD VSS inverter_x4
XP1OUT5 p1_drive P1 VDD VSS inverter_x4
XP1OUT6 p1_drive P1 VDD VSS inverter_x4
XP1OUT7 p1_drive P1 VDD VSS inverter_x4
XP1OUT8 p1_drive P1 VDD VSS inverter_x4

XP1BPRE1 sample_b p1b_drive VDD VSS inverter_x4
XP1BPRE2 sample_b p1b_drive VDD VSS inverter_x4
XP1BOUT1 p1b_drive P1B VDD VSS inverter_x4
XP1BOUT2 p1b_drive P1B VDD VSS inverter_x4
XP1BOUT3 p1b_drive P1B VDD VSS inverter_x4
XP1BOUT4 p1b_drive P1B VDD VSS inverter_x4
XP1BOUT5 p1b_drive P1B VDD VSS inverter_x4
XP1BOUT6 p1b_drive P1B VDD VSS inverter_x4
XP1BOUT7 p1b_drive P1B VDD VSS inverter_x4
XP1BOUT8 p1b_drive P1B VDD VSS inverter_x4

XP2PRE1 amplify p2_drive VDD VSS inverter_x4
XP2PRE2 amplify p2_drive VDD VSS inverter_x4
XP2OUT1 p2_drive P2 VDD VSS inverter_x4
XP2OUT2 p2_drive P2 VDD VSS inverter_x4
XP2OUT3 p2_drive P2 VDD VSS inverter_x4
XP2OUT4 p2_drive P2 VDD VSS inverter_x4
XP2OUT5 p2_drive P2 VDD VSS inverter_x4
XP2OUT6 p2_drive P2 VDD VSS inverter_x4
XP2OUT7 p2_drive P2 VDD VSS inverter_x4
XP2OUT8 p2_drive P2 VDD VSS inverter_x4

XP2BPRE1 amplify_b p2b_drive VDD VSS inverter_x4
XP2BPRE2 amplify_b p2b_drive VDD VSS inverter_x4
XP2BOUT1 p2b_drive P2B VDD VSS inverter_x4
XP2BOUT2 p2b_drive P2B VDD VSS inverter_x4
XP2BOUT3 p2b_drive P2B VDD VSS inverter_x4
XP2BOUT4 p2b_drive P2B VDD VSS inverter_x4
XP2BOUT5 p2b_drive P2B VDD VSS inverter_x4
XP2BOUT6 p2b_drive P2B VDD VSS inverter_x4
XP2BOUT7 p2b_drive P2B VDD VSS inverter_x4
XP2BOUT8 p2b_drive P2B VDD VSS inverter_x4
.ends clock_phases
