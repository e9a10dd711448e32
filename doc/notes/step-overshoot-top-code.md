# Step overshoot at the top code

The step bench applies a 5 uA step at codes 0, 256 and 511. With the reworked transconductors, the overshoot at code 511 read 15.9 % at ff_hot and 15.5 % at tt, against 15 % (sign-off run of commit 0c51dd3). At code 0 it was 7.7 to 10.2 %. The first cut gave 13.8 % at worst, although its code 511 sat further above the target (1.82 times the target gm at tt, against 1.64 then).

## Cause
The copies' excess phase. The positive copy lagged 3.4 degrees at 10 MHz in the core, most of it from each unit pumping its own vcm, source and tail lines (see the note on the copies' excess phase). A fixed lag costs more phase as the poles move out with the code, so the top code overshot most.

## Fix
The vcm lines and vcp carry gate capacitance, which takes about 0.9 degree off the positive copy and 0.45 degree off the negative copy. With that the step bench reads:

| Code | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0 | 8.58 % | 8.99 % | 8.30 % |
| 256 | 11.60 % | 11.29 % | 11.99 % |
| 511 | 10.60 % | 10.88 % | 8.95 % |

The worst code is now 256. An intermediate cut that also put 4 pF on every unit's source line read 11.1 % at ff_hot, and the line was taken out again for the bias loop's sake (same note, Attempt 2).

```
signoff sim signoff/causal_trim.toml step --corner tt
signoff sim signoff/causal_trim.toml step --corner ss_cold
signoff sim signoff/causal_trim.toml step --corner ff_hot
```
