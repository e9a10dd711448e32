# Step overshoot at the top code

The step bench applies a 5 uA step at codes 0, 256 and 511. With the reworked transconductors, the overshoot at code 511 reads 15.9 % at ff_hot and 15.5 % at tt, against 15 % (sign-off run of commit 0c51dd3). At code 0 it is 7.7 to 10.2 %. The first cut gave 13.8 % at worst, although its code 511 sat further above the target (1.82 times the target gm at tt, against 1.64 now).

## Cause
The overshoot grows with the code at every corner, and the positive copy's excess phase at 10 MHz grew from -2.0 to -2.6 degrees with the longer cascodes and the bias-line RC of each unit. A fixed delay costs more phase as the poles move out, so the excess phase is the likely cause. This has not been confirmed by a run with the phase removed.

## Fix
Open. Bringing the positive copy's excess phase toward its 0.5 degree budget is the first step, and it is held by its own row. The row stability is in signoff/pending with its figures.
