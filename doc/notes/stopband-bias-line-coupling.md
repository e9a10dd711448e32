# Stopband floor from shared bias lines

The first whole-filter .ac at tt gave only 20 dB of attenuation at 40 MHz, against 48 dB for the ideal response.

## Cause
Node 1 swings about 30 dB more than node 4 at 40 MHz, because C1 is the smallest capacitor and the CDU puts the input current straight onto it. The gm1 pair's Cgs pumps that swing into its inn gate, and every transconductor shared that vcm line, so gm4 turned it into output current. Ideal decoupling of vcm alone recovered 12 dB. The PMOS source line (vbp) and the tail line carried the next largest share.

## Fix so far
Each transconductor gets vcm through its own rppd and MIM filter, and vbp and the tail line have MIM decoupling. That gives 35.7 dB at tt after calibration (calibrate bench, schematic). The stopband row is still open. The next step is separate tail and source lines for gm1, whose input carries the large swing.
