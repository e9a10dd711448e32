# CDU mirror gain and output offset

The first CDU with 0.5 um mirror devices had a small-signal gain of 0.90 in the n path and a 12.8 uA DC offset at z.

## Cause
At L = 0.5 um and about 50 uA, gm/gds of the mirror devices is near 21, so the diode's own gds takes a large share of the input current. The cascode gate of the p-side copy also left the PMOS mirror in triode.

## Fix
Mirror devices were lengthened to 1 um and the weak cascode diodes resized (zp near vdd - 0.33 V, zn near 0.33 V). The DC offset at z fell to 5.8 uA and both gains rose to about 0.95. The n-path phase at 10 MHz is now 1.5 degrees, which is above the 0.5 degree budget and is still open.
