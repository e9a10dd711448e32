# CDU excess phase

The CDU's n path carries the feedback of gm1 and gm2 into node 1, so its phase at 10 MHz is part of every loop through that node. The cdu bench measures -2.85 degrees of excess phase on that path at tt (-3.30 at ss, 1.08 V, 85 C), with 0.2 pF on n for the two output copies and the wiring. The budget for a node-to-node path is 0.5 degree. The p path, which carries the input alone, lags 6.9 degrees.

## Cause
The pole at n is the diode's gm (0.58 mS at 45 uA) against the gate capacitance of xnn1 and xnn2 (16 by 1 um each) and the 0.2 pF of the copies. With the load removed the path lags 1.62 degrees, and with it 2.85. The 1 um length is there for gm/gds near 25, which holds the mirror gain and the z offset.

## Attempts
1. n mirror at 8 by 0.5 um (same W/L): -1.9 degrees, but the z offset rose from 0.23 to 1.62 uA at tt (2.03 at ff_hot, limit 1 uA) and gain_n fell to 0.89 against gain_p 0.92. Not kept.
2. Class-A current doubled (xpsp and xpsn at 80 um): -2.0 degrees, but xpa and xpz lost their saturation (-23 mV at tt, -38 mV at ss_cold) and the supply transadmittance at z doubled. Keeping the density would need twice the width, which keeps the pole where it is. Not kept.

3. A resistor between the diode's drain and its gate, with xnn2's gate on the drain. It carries no DC current, so the mirror's DC is unchanged, and it puts a zero at 1/(R Cgs1) against the pole at n. An rppd of 0.5 by 15 um gave -0.06 degree at tt, -0.64 at ff_hot and +0.4 at ss_cold, with the path peaking 1.32 to 1.65 times near 450 MHz. The resistor's corner runs against the lag (bcs resistors at ff_hot, where the lag is largest), so no one length holds the phase within 0.5 degree both ways at every corner. In the whole filter an ideal 6 kohm moved the cutoff at code 256 by 0.2 % at tt and 0.5 % at ff_hot, and the in-band peaking by less than 0.02 dB, so the path's lag costs the filter little. Not kept.

At a fixed length and current density the mirror's pole does not depend on the width, so the mirror alone cannot reach 0.5 degree without giving up gain or offset, and a lead that tracks the lag needs a resistor that follows the devices rather than the poly. The row stays open with its figures.

## Command

    signoff sim signoff/causal_trim.toml cdu --corner tt
