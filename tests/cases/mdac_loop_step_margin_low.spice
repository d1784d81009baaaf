* the loop-gain case of 59.90 deg
.include mdac_loopgain_margin_low.spice
