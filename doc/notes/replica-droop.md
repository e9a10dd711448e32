# Replica droop and the CT window step

The replica integrates onto CR from vrst and onto CT from vth, so its output sits about half the decision higher during the CT window than during the CR window. With the copy's own output resistance on that node, the lost current does not cancel between the windows and shifts the decision by about 2.5/(G R). The CT window also opened with a step, because the output waited on the dump node at vrst and then shared its charge with CT at vth.

## Figures

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| droop_shift_pct, first cut | 1.74 | 2.09 | 1.66 |
| droop_shift_pct, now | 1.50 | 1.79 | 1.40 |
| replica_gr, now | 159 | 126 | 173 |
| ct_window_step_pct, first cut | -4.34 | -3.85 | -4.83 |
| ct_window_step_pct, now | -0.05 | -0.27 | 0.24 |

The droop figures moved with the reworked transconductor unit, not with the replica. Commands: `signoff sim signoff/causal_trim.toml replica_droop --corner CORNER` and `signoff sim signoff/causal_trim.toml replica --corner CORNER`.

## CT step fix
The output is now parked on vth in the dump cycle ahead of CT's window, so it meets CT at CT's own level. The dump select is dmp with rev low, and the park select is dmp with rev high. The park select sees dmp through a buffer, because rev falls on the same edge on which dmp rises at the end of CT's window.

Parking on vth alone is not enough. Near the balance the parked copy draws about CT (vth - vrst)/(2 T), some 8 uA less its offset, out of vth. vth sits on 2.5 kohm of ladder, so it sagged by 10 to 20 mV and the step stayed at -0.38 % at tt. A hold current of about 13 uA is switched into vth for the park cycle and to ground otherwise. It is set by vth across a degenerated NMOS in weak inversion. A first version took the current from a PMOS diode and a resistor to ground, which follows the supply, and the step then spread from -0.37 % at ss_cold to +0.26 % at ff_hot.

What is left is the charge that the steering switch draws from CT as it turns on (cr_window_step_pct, which also carries the reset release, is -0.55 % at tt, -0.70 % at ss_cold and -0.44 % at ff_hot). The hold current is centred against it, so the margin is thin at ss_cold and ff_hot.

At the crossings the CT step is -0.22 % with ss devices at 1.08 V and 85 C, -0.05 % with ff devices at 1.08 V and 85 C, -0.08 % at ss_bcs_cold and -0.06 % at ff_wcs_hot (`--at temp=85`, `--at vdd=1.08`, and the corners of the crossing configuration).

The hold devices act on vth only in the park cycle. A 3 % error in the hold current moves the CT step by about 0.02 %, so their share of tau_match is negligible.

## Cutoff
With the step gone the calibrated cutoff rose, and CR and CT went back to the 32 plates of the time-constant script. Calibrate bench, 32 plates:

| Corner | Code | fc_mhz | gain_1mhz_db | atten_40mhz_db | power_mw |
|---|---|---|---|---|---|
| tt | 169 | 9.97 | -0.80 | 48.3 | 2.51 |
| ss_cold | 203 | 9.85 | -0.90 | 48.7 | 2.21 |
| ff_hot | 152 | 10.28 | -0.50 | 45.6 | 2.86 |

With 31 plates the same replica (an earlier hold current) gave 9.67 MHz at tt and 9.61 MHz at ff_hot. At ss_bcs_cold the calibrated cutoff is now 10.03 MHz (code 112, 9.34 MHz before), and with ss devices at 1.08 V and 85 C it is 10.21 MHz (code 384), where the passband reads -1.29 dB.

## Attempts

### 1. Common-gate stage and parked output
A common-gate PMOS after rep_out held the copy's output still, and the steered node was parked on vth in the dump cycle ahead of the CT window. Its sink was a long NMOS cascode in weak inversion and its gate followed vth through a filtered NMOS follower. At tt it reached G R of 868 and a droop shift of 0.28 %, with 0.27 % at ss_cold and 0.64 % at ff_hot. The CT step fell to -1.2 %, because the replica current pulled vth down by about 23 mV through the segment while the node was parked on it.

With the reworked transconductors the stage moved the calibrated cutoff to 10.74 MHz at tt and 11.60 MHz at ff_hot, against 10.02 and 10.56 MHz without it (32 plates on CR and CT, calibrate bench). The steered node added about 130 fF to both integrators, and the droop that it removed had offset part of the CT step. The stage was taken out, and it is kept on the branch replica-output-stage.

### 2. Folded common-gate stage
rep_out was held one PMOS Vsg above ground by a common-gate PMOS with its own source, and the current was folded through an NMOS return into the steered node, which also had a cascoded PMOS source. The return's gate came from a diode on a divider from vrst, and the fold sink's reference diode was cascoded to the fold level. The steered node was parked on vth with a hold current as above.

- Droop shift 0.43 % at tt (G R 624), 0.34 % at ss_cold (685) and 1.27 % at ff_hot (258), replica_droop bench.
- CT step 0.05 % at tt, 0.04 % at ss_cold and 0.21 % at ff_hot, replica bench.
- Calibrated cutoff 10.46 MHz at tt and 13.28 MHz at ff_hot (31 plates, calibrate bench).

The fold node needs an NMOS sink at about 0.2 V, and long sg13_lv NMOS devices there show only 20 to 90 kohm at 50 uA whatever their length, less when hot. That sink took 5 to 15 % of the copy's current, most at ff_hot. At code 106 the replica bench integrated 0.181 V at tt and 0.146 V at ff_hot in the two windows together, against 0.207 and 0.205 V without the stage. The same sink limited the output resistance to about 1 Mohm at ff_hot. A cascoded sink does not fit below vrst. The stage was taken out.

### 3. Common-gate stage of attempt 1 with the hold current
The netlist of attempt 1 with a vth hold current of 13 uA in its park cycle gave a droop shift of 0.24 % at tt (G R 1008), 0.36 % at ss_cold (406) and 0.52 % at ff_hot (483) with the present transconductor unit. The CT step was -0.72 % at tt with that hold current, which was not tuned further. The stage was taken out because it misses the droop budget at ss_cold and ff_hot and moved the calibrated cutoff at ff_hot in attempt 1.

## Present state
The copy drives CR and CT directly, its output is parked on vth with the hold current, and CR and CT carry 32 plates. ct_step is met at the three corners, and replica_droop stays open. A fix needs an output resistance near 5 Mohm at ff_hot without an NMOS sink in the signal path, for example a gain-boosted return, or window levels raised far enough above ground for a cascoded sink.

## Hold current after the replica drive change
With the replica driven as the filter drives its units, its output carries 0.9 uA of DC instead of 3.3 uA, so the parked copy draws about 8.6 uA. A hold sized to that draw gave a CT step of -0.26 % at tt and -0.38 % at ss_cold (replica bench), because the steering switch's charge is then no longer offset. 12 uA gave -0.31 % at ss_cold after the DAC's full scale was raised (sign-off run of commit 5279916). The hold is now 13 uA (22 kohm), which gave -0.068 % at tt, -0.263 % at ss_cold and 0.222 % at ff_hot (`signoff sim signoff/causal_trim.toml replica --corner CORNER`). The hold is therefore still centred against the switch's charge rather than sized to the draw, as the review of the corners landing (finding 28) asked. Removing the charge at the switch is the open step.

