# Replica droop and the CT window step

The replica integrates onto CR from vrst and onto CT from vth, so its output sits about half the decision higher during the CT window than during the CR window. With the copy's own output resistance on that node, the lost current does not cancel between the windows and shifts the decision by about 2.5/(G R). The CT window also opens with a step, because the output waits on the dump node at vrst and then shares its charge with CT at vth.

## Figures

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| replica_gr (replica_droop bench) | 138 | | |
| droop_shift_pct (replica_droop bench) | 1.74 | 2.09 | 1.66 |
| ct_window_step_pct (replica bench) | -4.21 | -3.74 | -4.69 |

The two errors have opposite signs and move differently over the corners. The calibrated cutoff spreads from 9.34 to 9.99 MHz over the corners and crossings, and these errors are the first suspects.

## Attempt: common-gate stage and parked output
A common-gate PMOS after rep_out held the copy's output still, and the steered node was parked on vth in the dump cycle ahead of the CT window. Its sink was a long NMOS cascode in weak inversion and its gate followed vth through a filtered NMOS follower. At tt it reached G R of 868 and a droop shift of 0.28 %, with 0.27 % at ss_cold and 0.64 % at ff_hot. The CT step fell to -1.2 %, because the replica current pulled vth down by about 23 mV through the segment while the node was parked on it.

With the reworked transconductors the stage moved the calibrated cutoff to 10.74 MHz at tt and 11.60 MHz at ff_hot, against 10.02 and 10.56 MHz without it (32 plates on CR and CT, calibrate bench). The steered node added about 130 fF to both integrators, and the droop that it removed had offset part of the CT step. The stage was taken out, and it is kept on the branch replica-output-stage.

## Present state
CR and CT carry 31 plates each instead of 32, which centres the calibrated cutoff at the three corners (9.67 to 9.97 MHz). Both rows, replica_droop and ct_step, stay in signoff/pending. The next attempt should keep the stage's output resistance and park the node from a low-impedance copy of vth rather than from vth itself.
