# Even-order distortion from the triode degeneration

The thd bench read -34.46 dBc at ss_cold (code 216) against the specification's -35 dBc. The second and third harmonics were of the same size (-37.9 and -39.6 dBc in an earlier ss_cold run), so the pair's compression alone did not explain it.

## Cause
The degeneration was an NMOS in triode with its gate on vdd. The input drives one gate only, so both source nodes move by about half the input swing, and the device's resistance follows its gate-source voltage. The unit's transconductance then changes with the sign of the input, which is a second harmonic. A .dc sweep of one unit at tt, at the DAC current for 400 uS, fitted to a polynomial, gives at 58 mV peak (the largest copy current at a 20 uA input):

| Degeneration | HD2 | HD3 |
|---|---|---|
| NMOS 8/0.5 um, gate on vdd | -42.5 dB | -37.3 dB |
| rppd 2/3 um | -52.2 dB | -40.5 dB |

## Fix
The degeneration is an rppd resistor of 2 by 3 um. At tt the calibrated tail current rises from 49 to 55 uA, because the resistor is a little larger than the device it replaces, and that adds linear range as well. The resistor is about 424 ohm, a sixth of 1/G, so its mismatch (0.5 % sigma for one resistor in a 12-sample run at tt) moves a unit's G by under 0.1 %.

A fixed resistor compresses the tuning range, since the triode device's resistance fell as the tail current pulled the sources down. The DAC's full scale was raised to keep the range at tt (see the note on DAC range centring).

| Figure | Before | Now | Command |
|---|---|---|---|
| thd.thd_dbc, ss_cold | -34.46 dBc | -41.31 dBc | `signoff sim signoff/causal_trim.toml thd --corner ss_cold` |
| thd.gain_db, ss_cold | | -0.93 dB | same run |

The second and third harmonics at ss_cold are now -42.7 and -46.9 dBc.

## Low code
With ss devices and bcs passives at -20 C the code is the lowest of the corners and crossings run, and each tail carries only about 37 uA at the calibrated G (34 uA before), so the pair runs short of linear range at a 20 uA peak input. The thd bench there read -25.0 dBc before. With the poly degeneration it read -34.72 dBc (second and third harmonics -37.3 and -38.3 dBc, gain -0.87 dB), against -35 dBc. The final cut, with the replica's PMOS cascode at 7.5 um and on the thd bench's shorter run (tone window from 8 us), reads -32.55 dBc at code 103 (-35.7 and -35.5 dBc, gain -0.87 dB). The replica switches changed between the two runs as well, so the drop is not yet assigned to one change. The crossing run of commit 5b52af6 reads -33.8 dBc at code 112 (see the crossing table). A second harmonic remains that the poly degeneration does not explain. It may come from the tails' response to the source nodes' common-mode swing or from the nodes' DC offsets (up to 5 uA at nodes 2 and 3), and this was not traced.

```
signoff sim crossings/crossings.toml thd --corner ss_bcs_cold
```

## Attempts
1. Poly degeneration, as above. The crossing went from -25.0 to -34.72 dBc. Kept.
2. rppd of 3.5 um instead of 3 um, for more tail current at the same G. The block bench gave 38.4 against 36.7 uA of tail current at the crossing, 4.6 % more, while gm_high_ratio fell from 1.69 to 1.61 at tt. A gain that small cannot close 0.3 dB of both harmonics, so it was not carried to the thd bench. Taken out.
3. The tail gate loop (see the note on the negative copy being stronger than the positive copy) holds the sum of the tail currents against the source nodes' common-mode swing. With it the crossing reads -35.07 dBc at code 108 (second and third harmonics -40.2 and -36.7 dBc, gain -0.29 dB). The second harmonic was -35.7 dBc in the run of the final cut above, which points to the common-mode response as most of it. The third harmonic is now the larger, and the margin is 0.07 dB. tt reads -42.43 dBc at code 158 (-46.0 and -44.9 dBc, gain -0.17 dB). Kept.
4. One loop a tail with the reference on vcn, so that the replica reads the filter copies' G: the code rose to 120 and the crossing read -37.03 dBc (gain -0.29 dB), with -42.87 dBc at tt and -46.52 dBc at ss_cold. Not kept, because its DC currents fail at ff_hot (see the note on the negative copy being stronger than the positive copy).
5. rppd of 3.5 um on top of attempt 3, for more tail current at the same G. The tail current at ss, 1.08 V, 85 C rose from 88.5 to 96.2 uA, the worst headroom there fell from 25.2 to 13.2 mV (xgps) and the loop's reference tail xrt fell to 21.1 mV, and the asymmetry at 1.5 times the calibrated current rose to 2.54 % (gm_unit bench). More overdrive at the same G does not fit the headroom at that crossing while vcm and the output stack stay as they are. Taken out.

```
signoff sim crossings/crossings.toml thd --corner ss_bcs_cold -j 1
signoff sim signoff/causal_trim.toml thd --corner tt -j 1
signoff sim signoff/causal_trim.toml gm_unit --corner ss_cold --at temp=85 -j 1
```

