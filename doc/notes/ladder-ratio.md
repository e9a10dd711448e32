# Ladder ratio over the corners

The loop settles where the replica's charge over one window equals CR times the segment (vth - vrst), so the calibrated G follows the ratio of the segment to the replica's step, and every node's time constant follows it too. The calibrate bench prints it as ladder_ratio (twice the segment over tap_hi - tap_lo, 10 by design).

## Cause
The segment source xps, the step source xpl and the sink's copy xpk sat on one gate line with their drains at vth, tap_hi and the NMOS diode nk, 50 to 180 mV apart, and the sink mirror's output sat 130 mV above its diode. With the kit's short Early voltages the sink came out 1.8 % above the step source at tt (9.61 against 9.40 uA in a scratch operating point), and the ratio read 9.88 at tt, 9.84 at ss_cold and 9.92 at ff_hot. That spread went straight into the node time constants (about +0.37 % at ss_cold and -0.42 % at ff_hot against tt).

## Fix
The three PMOS sources now have cascodes on one gate line, vpc, and the sink mirror has a stacked diode that holds its output device's drain at the diode's level. Scratch operating points of the whole circuit (code 0) gave:

| | tt | ss_cold | ff_hot | ss, 1.08 V, 85 C |
|---|---|---|---|---|
| ladder ratio, before | 9.879 | 9.844 | 9.921 | 9.869 |
| ladder ratio, now | 10.003 | 10.007 | 10.004 | 9.999 |

vpc comes from a PMOS diode fed by 10 uA on the bias block's NMOS line. The sources keep about 40 mV over their Vdsat at ss, 1.08 V, 85 C, where the segment's cascode sits 27 mV into its knee.

## Failure on the way
A first version fed the vpc diode from a copy of the sink's mirror (its gate on nk). That mirror's current comes through a cascode on vpc, so the gate line had a second state with no current in it. The operating point found the right state, but after rst_n the calibrate bench read vth 65 mV and vcm 31 mV off at the first window, and the first trial's decision 1.9 mV off its own operating point's. Feeding the diode from the bias block's line removed the loop, and the first trial's error returned to 0.03 mV at tt.

## Effect on the node time constants
Calibrate bench with the plates of the sign-off run of commit 40d17fb (16, 57, 91, 87), `signoff sim CONFIG calibrate --corner CORNER -j 1` on a copy of the configuration without the crossing rows (schematic):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| code | 146 | 175 | 132 |
| fc_mhz | 10.07 | 9.96 | 10.32 |
| tau1_error_pct to tau4_error_pct | -1.46, -1.39, -0.68, -1.63 | -3.58, -1.26, -0.19, -1.23 | 4.40, -1.49, -1.43, -2.36 |

Against tt, nodes 2 to 4 now move by +0.12 to +0.49 % at ss_cold and -0.11 to -0.75 % at ff_hot, against +0.50 to +0.89 % and -0.50 to -1.16 % with the old ladder. All four move by -1.2 % at tt because the ratio rose from 9.88 to 10.00, which the plate rule takes in as a measured term.
