# Excess phase of the transconductor copies

Each copy should pass the pair's current to its node with no lag of its own at 10 MHz. The budget is 0.5 degree a copy, because every degree raises the cutoff by about 3.2 % and the replica cannot see it.

## What the block bench missed
The gm_unit bench fed the second gate (inn) straight from the bias block's vcm. In the core every transconductor takes vcm through its own rppd and MIM filter, and that line moves with the unit's own signal. With the bench's units on the core's lines the same design reads -3.43 degrees on the positive copy and -1.40 on the negative copy at tt, against -2.64 and -0.54 with the stiff vcm. The bench now instances the core's line cells, so its figures hold for the core.

## Cause
We added an ideal 1 nF capacitor to one line of the positive copy at a time, and then removed capacitance from one node at a time, in a scratch deck built like the bench (tt, DAC current for G = 400 uS). Of the -3.43 degrees:

| Share | Degrees | Path |
|---|---|---|
| own vcm line | 0.94 | the second device's Cgs carries the common-mode current of the source nodes into its gate line, about 2.3 % of the input on that line |
| own source line (vbp) | 0.57 | the folding node's swing reaches the PMOS source gate through Cgd |
| own tail line (vbn) | 0.53 | the source nodes' common-mode swing reaches the tail gates through Cgd |
| cascode gate (vcp) | 0.20 | shared line, 1 pF |
| the unit itself | 1.2 | the second source node and the folding node |

The per-unit RC that isolates gm1 from gm4 for the stopband is what lets each unit pump its own lines. Above the RC corner the line is held only by its capacitor, so the coupling grows as the capacitor shrinks.

## Fix
- Each vcm line carries 9 pF of NMOS gate capacitance (200/4 um in 40 fingers) beside its MIM plate. The fingers are short, so the channel's RC stays out of the band.
- vcp carries 9 pF of PMOS gate capacitance to vdd.
- The source lines and the tail lines keep their MIM plates only. Gate capacitance there costs more than it gains (Attempts 2 and 3).
- The degeneration is now poly (see the note on the degeneration's even order), which moved the phase by less than 0.1 degree.

| Figure (gm_unit bench) | tt | ss_cold | ff_hot |
|---|---|---|---|
| phase_pos_deg, before | -3.43 | | |
| phase_neg_deg, before | -1.40 | | |
| phase_pos_deg, now | -2.55 | -2.42 | -2.75 |
| phase_neg_deg, now | -0.94 | -0.88 | -1.04 |

The step bench's overshoot fell from 15.5 to 11.6 % at tt, from 14.7 to 11.3 % at ss_cold and from 15.9 to 12.0 % at ff_hot (see the note on step overshoot at the top code), so the lag was the cause there.

The lag that is left belongs to the unit itself and to the tail lines. Both rows stay open.

```
signoff sim signoff/causal_trim.toml gm_unit --corner tt
```

## Effect on the calibrated cutoff
The replica cannot see the copies' lag, so removing lag lowers the filter's cutoff at a given G. At code 256 the uncalibrated cutoff at tt went from 11.47 MHz in the last sign-off run to 10.54 MHz with the first cut of this fix, before the DAC change. CR and CT had been set one plate short of the time-constant script to make up for the lag.

With the replica switches and CR and CT as committed (31 plates), the calibrate bench now settles at code 127 and 8.95 MHz at tt, against the specification's 9.5 MHz. With an intermediate rework of the replica switches (still 31 plates), it settled at 10.46 MHz at tt (code 192), 9.65 MHz at ss_cold and 9.61 MHz at ff_hot. With the later rework and 32 plates on CR and CT it settles at 9.97 MHz at tt (code 169), 9.85 MHz at ss_cold (code 203), 10.28 MHz at ff_hot (code 152) and 10.03 MHz (code 112) with ss devices and bcs passives at -20 C. The cutoff's centring therefore depends on the replica's decision as it lands.

```
signoff sim signoff/causal_trim.toml calibrate --corner tt
```

## Attempts
1. Capacitor from the input to the second source node (246 fF, two MIM plates) in gm_unit_pos. The positive copy went from -2.19 to -1.52 degrees at tt. Reaching -0.5 degree takes about 0.6 pF a unit, which loads nodes 1 and 2 and the replica input by about 0.4 pF each. In gm_unit the same capacitor lags the negative copy by 0.002 degree per fF, and a capacitor on the first source node that would restore it must be near 2 pF. Taken out.
2. 4 pF of PMOS gate capacitance on each filter unit's source line. It gave 0.6 degree on the positive copy, and with it the step bench read 11.1 % at ff_hot. The extra capacitance loads the bias replica loop, so gmr's source line was still 27 % away from its final value 150 ns after a 10 % code step (7.3 % without it, gm_bias_loop bench). A four times longer line resistor brought that to 14.9 %, but the slow line then dragged the shared tail line and the tail current was 0.50 % off at the first window after the step to code 128 (tune_dac bench, tt). Taken out.
3. Tail lines on mim_x16 instead of mim_x4. The positive copy gained 0.38 degree and the negative copy lost 0.35. The tail current was 3.5 to 4.1 % off at the first window. Taken out.
4. The tail gate loop (see the note on the negative copy being stronger than the positive copy), first on both tails with sense devices on inp and inn and a 10/0.5 um follower on 12.5 uA, with 0, 1, 2 and 4 MIM plates of compensation on the loop node (scratch decks built like the bench, at tt). The positive and the negative copy read -2.07 and -1.41, -2.16 and -1.32, -2.26 and -1.22, and -2.44 and -1.03 degrees, against -2.55 and -0.94 without the loop. The sum stays at -3.48 degrees, so this loop only moves the common-mode part of the lag from one copy to the other, and its speed sets the split. Not kept.
5. The loop on tail a alone, with its sense device on inp only, a 20/0.5 um follower on 25 uA and 4 plates. The sense device on inn had pumped the own vcm line like the pair's second device, and without it the sum of the two copies' lag improves by 0.23 degree at tt. Kept, because it removes the copy asymmetry, but it closes neither row.

| Figure (gm_unit bench) | tt | ss_cold | ff_hot | ss 1.08 V 85 C |
|---|---|---|---|---|
| phase_pos_deg, before the loop | -2.55 | -2.42 | -2.75 | -2.81 |
| phase_neg_deg, before the loop | -0.94 | -0.88 | -1.04 | -1.05 |
| phase_pos_deg, with the loop | -2.50 | -2.31 | -2.77 | -2.71 |
| phase_neg_deg, with the loop | -0.75 | -0.74 | -0.76 | -0.78 |

6. A larger compensation capacitor on the loop node (scratch decks built like the bench). At tt the two copies read -2.25 and -1.15 degrees with none, -2.31 and -1.05 with 81 um2, -2.38 and -0.93 with 169 um2, -2.50 and -0.75 with 324 um2 (the design), -2.68 and -0.46 with 625 um2, -2.87 and -0.17 with 1296 um2 and -2.81 and -0.29 with 2500 um2. With 625 um2 the negative copy reads -0.45, -0.46 and -0.38 degrees at ss_cold, ff_hot and ss 1.08 V 85 C, and the positive copy -2.47, -2.98 and -2.94, with the asymmetry unchanged. The negative row would close at every corner, but the positive copy loses 0.05 to 0.23 degree against the figures before the loop, the dependence on the capacitor is not monotonic, and we have not traced why the loop's speed moves the lag between the copies. Not kept.

7. One loop a tail with the reference on vcn (attempt 6 in the note on the negative copy being stronger than the positive copy). The copies read -2.32 and -0.91 degrees at tt, -2.11 and -0.87 at ss_cold, -2.61 and -0.93 at ff_hot and -2.51 and -0.93 at ss 1.08 V 85 C. Not kept, for its DC currents.

A capacitor on the source nodes leads the negative copy by about 0.17 degree per 50 fF (ideal capacitor in a scratch deck, tt). It is passive and does not follow the devices over the corners, so it was not used.
