# Negative copy stronger than the positive copy

In a negative transconductor (gm_unit) the signal current of output a, which feeds back into the previous node, is about 7 % larger than that of output b at every corner. The replica is a positive unit, so the calibration sets the b side, and the feedback copies of gm3 and gm4 come out 7 to 10 % stronger than the forward copies. That lowers the filter's DC gain by about as much, and it is most of the passband loss (-0.80 dB at tt, -1.29 dB at ss 1.08 V 85 C).

| Figure | tt | ss_cold | ff_hot | ss 1.08 V 85 C |
|---|---|---|---|---|
| copy_asymmetry_pct (gm_unit bench, 100 kHz) | 7.07 | 7.05 | 7.27 | 9.95 |

In the whole filter, with current probes on gm4's two outputs (development deck, not kept), out2 over out1 at 10 kHz was 1.081, 1.100 and 1.144 at codes 256, 384 and 511 at tt, and 1.087, 1.117 and 1.189 at ss 1.08 V 85 C, where the DC gain was -1.07, -1.32 and -1.91 dB.

## Cause
Only one gate is driven, so both source nodes follow half the input as a common mode, and each tail's output conductance turns that into current of the same sign in both devices. KCL at the sources gives the difference of the two output currents as the sum of the tails' current changes, so the asymmetry is about 1/(G r_o) of the tail. With G at 400 uS it takes a tail r_o of about 35 kohm to make 7 %. The tails sit near 0.2 V, where the kit's NMOS devices show a low Early voltage almost whatever their length, and there is no room for a tail cascode.

## Attempts
1. Tails of 48 by 2 um in place of 24 by 1 um (same W/L): 6.41 % at tt and 6.42 % at ff_hot, with the negative copy's phase 0.13 degree worse at tt. Not kept.

Other ways, not tried: a share of device a's width with its drain on vdd, as in the positive unit, and a matching cut in output a's folded source, which scales output a down by a fixed ratio (it would not follow the spread of 7 to 10 %), or a common-mode feedback of the source nodes onto the tail gates.

## Command

    signoff sim signoff/causal_trim.toml gm_unit --corner tt
