# Tuning range not centred at tt

The dac bench gave tune_down 31.1 % at tt against the specification's 35 %. The calibrated tt code was 105 of 511, and the replica gm at code 0 was 0.69 of the target.

## Cause
The DAC carried 15 always-on units (120 LSB), so code 0 still gave 14 uA of tail reference, 0.53 of the tt current. With gm following the tail current at an exponent near 0.59, the bottom of the range only reached 0.69 of the target.

## Fix
The offset is cut to 8 units (64 LSB). That is the least that holds the bottom step under 1.5 % of gm, because the gm step at code 0 is the exponent over the offset in LSB. The full scale is set by one device, the NMOS copy that feeds the array's gate line (xns, 7.1 um for 35.5 uA and an LSB of 0.1 uA), so it can be trimmed again when gm against DAC current moves.

A linear DAC cannot put tt at mid-code and still reach 1.54 of the target at code 511, since the top can never be more than twice the mid-code current. With the exponent near 0.6 at the top, tt lands near code 180 to 205.

## Command
    signoff sim signoff/causal_trim.toml dac --corner tt
