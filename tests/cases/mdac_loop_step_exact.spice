* the loop-gain case of 83.80 deg
.include mdac_loopgain_exact.spice
