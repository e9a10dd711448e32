# Transconductor bias lines, headroom and settling

The first cut biased every transconductor from one set of lines. The sinks and the folded sources followed the tuning code, and the cascode gates came from weak diodes. This note records what failed and what changed.

## Headroom and output resistance

The output sinks sat 14 mV inside triode and the folded sources 15 mV past Vdsat at tt, so G R of nodes 2 and 3 was 45.6.

- Cause: vcn came from a weak diode fed by a code-following current, and vcp from a weak PMOS diode. Neither followed the device it biased.
- Fix: the sinks now mirror the reference diode (a fixed 50 uA), and vcn comes from a wide-swing stack (cascode replica on a triode device) fed with a fixed current. vcp comes from the same kind of stack, where the triode device carries a quarter of tail plus sink and the cascode replica carries the sink part alone, as in the unit. Cascodes are 0.35 um (PMOS) and 0.5 um (NMOS) long.
- A 1.5 um wide tail finger in the replica against 6 um in the unit left 6.7 uA of DC in every copy. Tail and replica fingers now have the same width.

```
signoff sim signoff/causal_trim.toml gm_unit --corner tt
```

## Sink and cascode split over the corners

The sink and NMOS cascode split was still set by one generator width, and the stack's slack sits at opposite ends at the two corners. At ss_cold the unit sinks had 29 mV of margin with 311 mV on the cascodes (gm_bias's replica sink 24.7 mV), while at ff_hot the cascodes had 28.5 mV with 57 mV on the sinks. vcm is 0.61 V at ss_cold and 0.455 V at ff_hot, so the total differs by about 250 mV, and a narrower xgn1 moves only 0.76 mV at ss_cold for every mV it takes from the ff_hot cascodes.

- Fix: the NMOS cascodes are twice as wide (64 um in 16 fingers). vcn stays put, so their source rises and the sinks gain about 25 mV at both corners. xgn1 then goes from 1.55 to 1.9 um to hand part of it back to the cascodes at ff_hot. The replica's cascode xrnc is 32 um wide, so the replica sink, whose cascode drain sits on vbp, keeps up with the units' sinks.
- The replica's PMOS cascode xrc is 7.5 um instead of 8 um. Its drain is vbp, not a filter node, so it had only 29.2 mV at ff_hot once the poly degeneration raised the tail current. This leaves up to 5 uA of DC at nodes 2 and 3 at ff_hot (dc_node23_ua, 4.6 uA with 8 um).

| Figure (gm_unit bench) | tt | ss_cold | ff_hot | ss, 1.08 V, 85 C |
|---|---|---|---|---|
| headroom_min_mv, before | 40.5 | 24.7 | 28.7 | 16.4 |
| headroom_min_mv, now | 41.8 | 30.6 | 31.5 | 17.3 |
| gr_node23, now | 103.3 | 78.6 | 106.2 | 59.2 |

The ff crossing at 1.08 V and 85 C reads 28.0 mV on xrc.

```
signoff sim signoff/causal_trim.toml gm_unit --corner ss_cold
signoff sim signoff/causal_trim.toml gm_unit --corner ff_hot
```

At ss, 1.08 V, 85 C the worst device is the vcp generator's sink (xgps). Its drain is vcp itself, which sits near 0.2 V there, and a sink on the vbs line needs more. This row stays open.

### Attempts
1. xgps cascoded from vcn, as the unit's sinks are. The cascode had -127 mV of margin at ss, 1.08 V, 85 C, because vcp leaves no room for two devices. Taken out.
2. xgps at 5/1 um and at 5/0.5 um, hoping for a higher threshold and less overdrive. The current rose instead, vcp fell, and the margin went to -6.3 and -22 mV. Taken out.
3. xgps at 3.5/2 um, so the generator draws less and vcp rises. ss, 1.08 V, 85 C reached 30.5 mV, but the units' folded sources fell to 11.7 mV at ss_cold. Taken out.
4. xgps at a quarter of the sinks' current density, from a gate diode of its own fed by a third copy of the fixed current. ss, 1.08 V, 85 C reached 32.8 mV and ss_cold 30.6 mV, but the copy carried 16.7 uA at ff_hot and 9.4 uA at ss_cold against 12.9 and 12.1 uA in the replica sink, so the source margin moved with the corner (xrc 14.6 mV at ff_hot). Taken out.

## Tail headroom at the slowest crossing

At ss, 1.08 V, 85 C the calibrated tail current is near 95 uA. The tail was left 2 mV past Vdsat with vcm at 0.53 V.

- Fix: vcm is lifted by about 20 mV (the tail-headroom string is 3.7 rppd units long), and vcm now has its own cascoded 40 uA source. The follower gate vga comes from a half-current copy of the vcm stack, so its supply path no longer reaches vcm.

## Stopband through shared lines

Each transconductor, gmr included, takes its tail, sink and source lines through its own rppd and a MIM capacitor to the line's rail, outside the replica loop. The cascode gates are decoupled to their own rails.

## Settling of the tuning lines

With 20 kohm and 1 pF on every line and 2 pF on the loop node, the replica's source line was still 13 % of a 10 % code step away from its final value 150 ns after the step, when the first window opens. The replica then reads a raised trial code against a lagging G, which biases the search upward.

- Fix so far: 10 kohm and 0.5 pF on the tail lines, and 0.25 pF (not 2 pF) on the loop node. The tail residue at 150 ns is now 0.09 % at tt. The source lines keep 20 kohm and 1 pF, and their residue is 7.4 %.
- With 0.25 pF on each source line the residue fell to 0.8 %, but the calibrated cutoff rose from 10.74 to 11.08 MHz at tt, because the folding node's swing then moves each unit's own source gate at 10 MHz. The source line needs a faster loop (a larger replica) rather than a smaller capacitor. This is open.
- With 9 pF of gate capacitance on vcp the source residue is 5.0 % at tt, and the tail residue 0.03 %.

```
signoff sim signoff/causal_trim.toml gm_bias_loop --corner tt
```

## Excess phase

The folding node costs about 1 degree on both copies. A 0.25 um PMOS cascode gives -0.53 degrees on the negative copy but G R of only 92 on nodes 2 and 3, and at 0.35 um the lag is -0.70 degrees with G R of 104. A capacitor across the degeneration gave only 0.1 degree per 0.9 pF and was dropped. The larger share came from each unit pumping its own lines, which is traced in the note on the copies' excess phase.
