# Negative copy stronger than the positive copy

The asymmetry is open: 7.16 % at tt on the gm_unit bench with the units as committed. The feedback copies' excess enters the node totals as a measured term (see the note on the terms of the calibrated cutoff), so it no longer moves the cutoff, but it still sets the passband loss.

In a negative transconductor (gm_unit) the signal current of output a, which feeds back into the previous node, was about 7 % larger than that of output b at every corner. The replica is a positive unit, so the calibration sets the b side, and the feedback copies of gm3 and gm4 came out 7 to 10 % stronger than the forward copies. That lowered the filter's DC gain by about as much, and it was most of the passband loss (-0.80 dB at tt, -1.29 dB at ss 1.08 V 85 C).

In the whole filter, with current probes on gm4's two outputs (development deck, not kept), out2 over out1 at 10 kHz was 1.081, 1.100 and 1.144 at codes 256, 384 and 511 at tt, and 1.087, 1.117 and 1.189 at ss 1.08 V 85 C, where the DC gain was -1.07, -1.32 and -1.91 dB.

## Cause
Only one gate is driven, so both source nodes follow half the input as a common mode, and each tail's output conductance turns that into current of the same sign in both devices. KCL at the sources gives the difference of the two output currents as the sum of the tails' current changes, so the asymmetry is about 1/(G r_o) of the tail. With G at 400 uS it takes a tail r_o of about 35 kohm to make 7 %.

## Tail budget
The tails sit at the source nodes, which are vcm less the pair's Vgs. At ss, 1.08 V, 85 C with the old tails that was 0.242 V against a Vdsat of 0.207 V at 95.6 uA. We looked at the tail's output conductance first, because it is the direct cause. Figures are from scratch decks built like the gm_unit bench, at tt unless named.

| Tail at 55 uA and Vds 0.25 V | gds (uS) | Margin (mV) |
|---|---|---|
| 24/1 um, as drawn | 34.3 | 97 |
| 48/2 um | 28.3 | |
| 96/4 um | 23.3 | |
| 48/1 um | 41.8 | |
| 24/1 um under 96/0.5 um, one gate (self-cascode) | 14.5 | 48 |

- A longer tail gains little. The kit's NMOS devices keep a low Early voltage at every length (2.4 V at 4 um), so four times the length and width gives only 0.68 times the conductance and 16 times the gate area.
- A wider tail is worse. Twice and four times the width read 8.66 and 10.33 % at tt and 10.91 and 13.28 % at ss 1.08 V 85 C, and four times the width took the worst headroom to -0.75 mV.
- A self-cascode gives 2.4 times at best, short of the 5 times that ss 1.08 V 85 C needs.
- A tail cascode needs about 0.15 V more at the source nodes at ss 1.08 V 85 C (a second Vdsat of 0.13 to 0.15 V and its margin). vcm would have to rise by that much. The PMOS output stack then has 0.35 V for two devices whose Vdsat adds up to 0.40 V (xmpa 0.225 V, xmca 0.178 V, with 67 and 35 mV of margin now), and the CDU's z output sits at the same level with 45 mV of margin. With the present PMOS sizes vcm can rise by about 40 mV, so the cascode does not fit.

The tails' output resistance therefore stays as it is, and we hold their current instead.

## Tail gate loop, taken out
Each unit drove tail a's gate from a small loop that follows the input. The loop met the asymmetry at every corner and crossing, but it raised tau_match from 0.78 % to 1.99 % sigma over the same 8 mismatch samples at tt (`signoff sim signoff/causal_trim.toml mismatch --corner tt --samples 8`, on the design before and with the loop). With its quarter tails at sixteen times the area it still read 1.96 %, and the filter's node offsets under mismatch grew to 60 mV in one sample. tau_match is a row of the specification, so the loop was taken out and the units are as before it. The rest of this section describes the loop as it was measured.

- A quarter-size copy of a pair device (xsa, gate on inp) forms a node that follows the input, and a quarter tail (xst) sinks its current there.
- A PMOS source (xpl) feeds them a reference current, and a follower (xfl) carries their drain node down to tail a's gate and to xst's gate. The loop keeps xst's current equal to the reference while its drain moves with the input.
- Tail a then carries a current that falls with the input by the tail conductance, and tail b, still on the line, one that rises with the second source node. The two source nodes' swings add up to the input, so the sum of the tail currents holds still and the copies match. Each tail still carries a small differential current, which the calibration sees like the rest of G.
- The reference current comes from a quarter tail (xrt) on the unit's own tail line, whose drain is held at the source level by a quarter pair device (xrc) on the vcm line. xst and xrt see equal gate, drain and current, so tail a's gate sits at the line's voltage in DC and the tail current is the same as before.
- The follower is level-shifted by its own Vgs, because a sense device with its drain on the tail gate would have no margin at tt (-9 to +2 mV).
- The loop node carries a 324 um2 MIM capacitor for compensation. With it the tail gate's response to the input peaks 1.08 times at tt and 1.13 times at ss_cold, and not at all at ff_hot and at ss 1.08 V 85 C (scratch .ac from 1 MHz to 3 GHz).
- Every new device is in the bench's headroom list.
- The loop adds about 50 uA a unit at tt (a quarter tail twice and 25 uA of follower current), and the power at tt rises from 2.51 to 2.92 mW (table below).

| Figure (gm_unit bench) | tt | ss_cold | ff_hot | ss 1.08 V 85 C |
|---|---|---|---|---|
| copy_asymmetry_pct, before | 7.07 | 7.05 | 7.27 | 9.95 |
| copy_asymmetry_pct, now | 0.034 | 0.141 | -0.163 | 0.181 |
| copy_asymmetry_half_pct, now | 0.045 | 0.096 | 0.015 | 0.080 |
| copy_asymmetry_above_pct, now | -0.012 | 0.234 | -0.747 | 1.468 |
| headroom_min_mv, before | 41.8 | 30.6 | 31.5 | 17.3 |
| headroom_min_mv, now | 39.4 | 30.6 | 32.1 | 25.2 |
| gr_node23, now | 104.1 | 78.9 | 107.0 | 62.0 |
| dac_ua, before | 29.2 | | | 51.6 |
| dac_ua, now | 27.8 | 30.2 | 26.4 | 48.5 |

The half and above prints repeat the asymmetry at half and at 1.5 times the calibrated DAC current. They were not mapped to codes. The residual is not a fixed ratio, because the loop follows the tails' own conductance.

At the other crossings the gm_unit bench reads:

| Crossing | copy_asymmetry_pct, before | now | headroom_min_mv, before | now |
|---|---|---|---|---|
| ss, bcs passives, -20 C | 6.49 | 0.108 | 27.9 | 26.9 |
| ff, 1.08 V, 85 C | | -0.104 | 28.0 | 25.1 |
| ff, wcs passives, 85 C | 8.19 | -0.232 | 17.5 | 20.2 |

The worst device at ff, 1.08 V, 85 C is gm_bias's replica PMOS source (xrp), although the calibrated DAC current falls from 29.4 to 27.7 uA there. This was not traced.

The loop corrects the filter's drive only, where inn sits on its vcm line. The replica steps inn in its reversed window, and there the tails follow the source nodes as before. Driving the bench's positive unit on each gate in turn (scratch copy of the bench, 5 mV steps, tt), the G with inn driven is 5.8 % above the G with inp driven, against 6.0 % before. The replica therefore still reads about 2.9 % more G than the filter's copies have.

The limit at ss 1.08 V 85 C is still the vcp generator's sink (xgps, see the note on the transconductor bias lines), and it gains because the calibrated tail current falls from 95.6 to 88.5 uA. The new devices keep at least 31.7 mV there (xrt). The DC current left at nodes 2 and 3 rises from 5.4 to 6.8 uA at ss 1.08 V 85 C (dc_node23_ua). This was not traced.

The tune_dac bench's tail probe copies the tail line (vbn4), which is still the loop's reference, and reads 0.061 % against 0.093 % before. We also read the sum of gm4's two tail currents in a scratch copy of that bench at tt, 150 ns after each search step, against its operating point at the new code. It is off by -0.10, -0.07 and +0.03 % after the steps to 128, 64 and 32, against +0.41, +0.64 and +0.76 % before, because the old tails followed the source nodes while the filter's nodes settled.

## Effect on the filter
The whole-circuit benches were run once each on the design with the loop. The calibrated cutoff moves with any change of the unit, and the plate counts were left as they were.

| Figure | Before (sign-off run of b166dca) | Now | Command |
|---|---|---|---|
| calibrate: code, fc, passband, power (tt) | 169, 9.97 MHz, -0.80 dB, 2.51 mW | 158, 9.50 MHz, -0.19 dB, 2.92 mW | `signoff sim signoff/causal_trim.toml calibrate --corner tt -j 1` |
| thd: code, thd, gain (tt) | 169, -42.1 dBc, -0.81 dB | 158, -42.43 dBc, -0.17 dB | `signoff sim signoff/causal_trim.toml thd --corner tt -j 1` |
| thd at ss, bcs, -20 C: code, thd, gain | 112, -33.8 dBc, -0.87 dB (5b52af6) | 108, -35.07 dBc, -0.29 dB | `signoff sim crossings/crossings.toml thd --corner ss_bcs_cold -j 1` |
| step overshoot, tt, ss_cold, ff_hot | 11.6, 11.3, 12.0 % | 13.46, 12.64, 14.10 % | `signoff sim signoff/causal_trim.toml step --corner tt -j 1` |

The calibrated cutoff at tt now lands at 9.4996 MHz, just under the 9.5 MHz limit, and the uncalibrated cutoff at code 256 moved from 11.67 to 11.35 MHz. Against the replica's reading, the forward copies keep their ratio while the feedback copies go from about 3 % above it to about 3 % below, and the node loads changed a little. We have not split the cutoff's move between these. The step overshoot rises because the feedback copies no longer damp the loops by 7 to 10 %, so the copies' excess phase now shows in full. It stays under the 15 % limit with 0.9 point of margin at ff_hot.

## Attempts
1. Tails of 48 by 2 um in place of 24 by 1 um (same W/L): 6.41 % at tt and 6.42 % at ff_hot, with the negative copy's phase 0.13 degree worse at tt. Not kept.
2. Tails two and four times wider at the same length: worse, see the tail budget. Not kept.
3. The loop with two sense devices (on inp and inn, sources joined) on both tail gates, and their drains on the tail gates with no follower: 0.02 to 0.24 % at tt and -0.27 to -0.81 % at ss 1.08 V 85 C, but the sense devices had -19 to +2 mV of margin at tt. Making them denser or shorter to lower their source put the quarter tails into triode at ss 1.08 V 85 C (-33 mV), where the loop overcorrects to -12.8 %. Replaced by the follower.
4. The same loop with the follower and both tails on it: 0.045, 0.092, -0.086 and 0.091 % at tt, ss_cold, ff_hot and ss 1.08 V 85 C. The sense device on inn pumps the vcm line as the pair's second device does, so the sum of the copies' excess phase was 0.23 degree worse at tt than with tail a alone on the loop (see the note on the copies' excess phase). Replaced by the loop on tail a alone.

6. One loop a tail, each sensing its own gate, with 12.5 uA followers, and the reference cascode xrc on vcn, because inn moves in the replica's reversed window. The asymmetry read 0.042, 0.091, -0.094 and 0.095 % at tt, ss_cold, ff_hot and ss 1.08 V 85 C, and the G with inn driven came within -0.51 to -1.06 % of the G with inp driven at the four, so the replica read the filter copies' G. At tt the calibrate bench settled at code 176 and 9.86 MHz (passband -0.18 dB, power 3.15 mW), thd read -42.87 dBc at tt and -46.52 dBc at ss_cold, and ss devices with bcs passives at -20 C -37.03 dBc at code 120. But vcn sits 36 mV below vcm at ss_cold and 57 mV above at ff_hot, so the tails' DC current no longer matched the folded sources that gm_bias's replica sets. At ff_hot with two, three and four times the calibrated DAC current the DC current at node 4 was -3.0, -6.6 and -12.6 uA (+1.4 to +1.6 uA before), and the step bench at ff_hot read a baseline of -35.5 uA and 0.78 % overshoot at code 511. Putting gm_bias's replica pair device on vcn as well took its PMOS source xrp to 29.5 mV at ff_hot. Not kept. The unit needs a static vcm of its own, as a pin from the core, before this can go in.

7. The loop on tail a alone, with the follower (the section above): 0.03 to 0.24 % at the corners and crossings, taken out for tau_match (1.99 % sigma over 8 samples). The same loop with its quarter tails (xst, xrt) at 24 by 4 um: 1.96 %.

8. A fixed ratio at the folding node: gm_unit's cascode xmca split into 29.87 um to outa and 2.13 um to ground, so one fifteenth of da's current is dumped, with the sink xnsa cut to 18.67 um to keep outa's DC balance. On the gm_unit bench (copy of the configuration without the crossing rows, on commit 9ba9402) the asymmetry read -0.78, -1.05 and -0.47 % at tt, ss_cold and ff_hot and 2.58 % at ss 1.08 V 85 C (-1.46 to 1.28 % at tt over half to 1.5 times the calibrated DAC current), and the copies' phase did not move. But the dump device's source is a low impedance at da, which halves the cascode's degeneration, so gr_node23 fell from 104 to 89 at tt and row node_resistance_tt (at least 100) missed. A longer sink (37.33 by 4 um) left it at 88.7, so the PMOS cascode sets it. Any path that takes a fixed share of da's signal has about that share of the cascode's gm, so the ratio cannot be taken there without a longer cascode, whose capacitance at da adds to the copies' phase. Not kept.

9. The same dump with a longer cascode, to give back the degeneration that the dump takes (both devices at one length, widths scaled to keep Vdsat, sink at 18.67 um). gm_unit bench on copies of commit 60bd2a4 without the crossing rows:

| Cascode length | gr_node23 at tt | phase_neg_deg at tt | copy_asymmetry_pct at tt, ss_cold, ff_hot | at ss 1.08 V 85 C |
|---|---|---|---|---|
| 0.35 um (as drawn, no dump; sign-off run of fc8ba08) | 103.5 | -0.94 | 7.16, 7.15, 7.38 | 11.04 |
| 0.5 um, 42.7 and 3.05 um | 98.0 | -1.31 | -0.20, -0.24, -0.03 | 3.21 |
| 0.6 um, 51.2 and 3.65 um | 101.8 | -1.62 | 0.03, 0.06, 0.15 | 3.47 |
| 0.7 um, 59.7 and 4.26 um | 104.6 | -2.01 | 0.05, 0.12, 0.16 | 3.51 |

At 0.6 um the calibrate bench, with the plates left as they were, read a passband of -0.21 dB at tt and -1.00 dB at ss 1.08 V 85 C (-1.60 dB without the dump), and the feedback copies in the filter were still 7.1 % strong at that crossing, against 0.4 % at tt. The headroom rows did not move. The negative copy's phase grows with the cascode's gate area at da, so this trades 0.7 degree of phase_negative, which is open, for the asymmetry, with no margin left on the crossing's passband. Not kept.

10. The 0.6 um cascode with a larger dumped share, one twelfth (50.27 and 4.57 um, sink 18.33 um), aimed at the crossing's passband. gm_unit bench on a copy of commit b9d26f4 without the crossing rows: asymmetry -1.83, -1.85 and -1.67 % at tt, ss_cold and ff_hot, gr_node23 99.7 at tt (row node_resistance_tt, at least 100, missed by 0.3), phase_neg_deg -1.63 at tt. Calibrate bench with the plates left as they were: passband -0.04 dB at tt and -0.83 dB at ss 1.08 V 85 C, where the feedback copies were still 5.0 % strong. Not kept, because node_resistance_tt misses and the negative copy's phase is 0.7 degree worse.

## Command

    signoff sim signoff/causal_trim.toml gm_unit --corner tt -j 1
    signoff sim signoff/causal_trim.toml gm_unit --corner ss_cold --at temp=85 -j 1
    signoff sim signoff/causal_trim.toml tune_dac --corner tt -j 1
    signoff sim crossings/crossings.toml gm_unit --corner ss_bcs_cold -j 1
