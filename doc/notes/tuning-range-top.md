# Top of the tuning range

Row range_high asks that the replica's G at code 511 reach 1.54 of the calibration target at tt. It read 1.555 in the sign-off run of commit 40d17fb and 1.536 in the run of 9ba9402, after the ladder sources were cascoded.

## Cause
The cascoded ladder raised the segment-to-step ratio from 9.88 to its design value of 10.00 at tt (see the note on the ladder ratio), and the calibration target rose with it by 1.2 %.

The dac bench also took its target from CR's plates alone (3.95 pF at 32 plates). The replica integrates on CR together with rep_out, the steering switches and the comparator's input, 377 fF more in the calibrate bench's node deck, so the bench put the target 8.5 % low. The bench now hangs the switch block and the comparator on CR as in the filter, with CR's window open and the comparator in reset, and reads the capacitance at rep_out (4.30 pF at tt, against 4.31 pF from the node deck). Against that target the top code reaches 1.41 at tt (dac bench on the uncommitted tree after 9ba9402). tune_up and tune_down, which the specification sets at 35 % and judges at tt, read 41.0 and 50.0 %, and range_low 0.50. The same bench at ss_cold and ff_hot reads range_high 1.38 and 1.32 (tune_up 38.3 and 32.2 %). A first version hung the whole switch block on CR, and every operating point at ss_cold fell back to a transient start; CT floating behind its open switch was the cause, so the bench now holds CT on vth.

## Attempts
1. DAC full scale (xns) from 57.5 to 62.5 and 67.5 uA: range_high 1.540 and 1.532 against the old target. The unit's G flattens at the top of the range, so more current does not reach further.
2. CR and CT at 30 plates, the count that the design G of 400 uS needs once CR's load and the windows' balance are taken off (`make capacitors` now prints it). The target falls by 6 %, so range_high read 1.638 against the old target (about 1.51 against the new one), and the node plates became 15, 54, 86 and 83. But the calibrated tail current falls with the target, and THD at ss devices with bcs passives, -20 C, fell from -35.8 to -33.9 dBc. Not kept.

3. Less degeneration in every unit (xmr 2 by 2.5 um instead of 2 by 3 um), so that the same tail current gives more G. range_high read 1.49 against the calibrated target at tt, and THD at ss devices with bcs passives, -20 C, fell to -34.8 dBc. Not kept.

The row stays listed. Every attempt that reached further lowered the tail current at the low codes, where THD has 0.8 dB of margin at ss devices with bcs passives, -20 C. Reaching 1.54 needs more G at the top code without less current at the bottom, which the unit's headroom at its largest tail current limits.

## Commands

    signoff sim signoff/causal_trim.toml dac --corner tt -j 1
    signoff sim crossings/crossings.toml thd --corner ss_bcs_cold -j 1
