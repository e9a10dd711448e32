# Tuning range not centred at tt

The dac bench gave tune_down 31.1 % at tt against the specification's 35 %. The calibrated tt code was 105 of 511, and the replica gm at code 0 was 0.69 of the target.

## Cause
The DAC carried 15 always-on units (120 LSB), so code 0 still gave 14 uA of tail reference, 0.53 of the tt current. With gm following the tail current at an exponent near 0.59, the bottom of the range only reached 0.69 of the target.

## Fix
The offset is cut to 8 units (64 LSB). That is the least that holds the bottom step under 1.5 % of gm, because the gm step at code 0 is the exponent over the offset in LSB. The full scale is set by one device, the NMOS copy that feeds the array's gate line (xns, 7.1 um for 35.5 uA and an LSB of 0.1 uA), so it can be trimmed again when gm against DAC current moves.

A linear DAC cannot put tt at mid-code and still reach 1.54 of the target at code 511, since the top can never be more than twice the mid-code current. With the exponent near 0.6 at the top, tt lands near code 180 to 205.

## Command
    signoff sim signoff/causal_trim.toml dac --corner tt

## Full scale after the poly degeneration
The degeneration is now an rppd resistor (see the note on the degeneration's even order). Its resistance no longer falls as the tail current pulls the sources down, so gm grows more slowly at the top of the range, and the old full scale reached only about 1.37 of the target at code 511 in a sweep of one unit's G against its DAC current. xns is now 9.5 um (LSB about 0.134 uA, 73 uA at code 511).

| Figure (dac bench, tt) | xns 11 um | xns 9.5 um |
|---|---|---|
| gm_low_ratio | 0.570 | 0.507 |
| gm_high_ratio | 1.809 | 1.693 |
| step_max_pct | 1.07 | 1.10 |
| tune_down_pct | 43.0 | 49.3 |
| tune_up_pct | 80.9 | 69.3 |

The block bench puts the calibrated DAC current at 29.2 uA at tt, which is near code 154. An rppd of 3.5 um instead of 3 um raised the tail current at ss devices with bcs passives, -20 C, by only 4.6 % (38.4 against 36.7 uA) and took gm_high_ratio to 1.61, so it was not kept.
