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

## Tail headroom at the slowest crossing

At ss, 1.08 V, 85 C the calibrated tail current is near 95 uA. The tail was left 2 mV past Vdsat with vcm at 0.53 V.

- Fix: vcm is lifted by about 20 mV (the tail-headroom string is 3.7 rppd units long), and vcm now has its own cascoded 40 uA source. The follower gate vga comes from a half-current copy of the vcm stack, so its supply path no longer reaches vcm.

## Stopband through shared lines

Each transconductor, gmr included, takes its tail, sink and source lines through its own rppd and a MIM capacitor to the line's rail, outside the replica loop. The cascode gates are decoupled to their own rails.

## Settling of the tuning lines

With 20 kohm and 1 pF on every line and 2 pF on the loop node, the replica's source line was still 13 % of a 10 % code step away from its final value 150 ns after the step, when the first window opens. The replica then reads a raised trial code against a lagging G, which biases the search upward.

- Fix so far: 10 kohm and 0.5 pF on the tail lines, and 0.25 pF (not 2 pF) on the loop node. The tail residue at 150 ns is now 0.09 % at tt. The source lines keep 20 kohm and 1 pF, and their residue is 7.4 %.
- With 0.25 pF on each source line the residue fell to 0.8 %, but the calibrated cutoff rose from 10.74 to 11.08 MHz at tt, because the folding node's swing then moves each unit's own source gate at 10 MHz. The source line needs a faster loop (a larger replica) rather than a smaller capacitor. This is open.

```
signoff sim signoff/causal_trim.toml gm_bias_loop --corner tt
```

## Excess phase

The copies lag at 10 MHz for two reasons.

- The folding node. Its 1/gm of the PMOS cascode (about 1.3 kohm) and its capacitance cost about 1 degree. A 0.25 um cascode gives -0.53 degrees on the negative copy but G R of only 92 on nodes 2 and 3. At 0.35 um the lag is -0.70 degrees with G R of 104.
- The positive copy also crosses the pair's source nodes. The drive is single-ended, so both sources move by half the input and the second device's Cgs and the tail drain capacitance draw a common-mode current that its drain carries. This adds about 1.7 degrees. A capacitor across the degeneration gave only 0.1 degree per 0.9 pF and was dropped.

The positive copy is still at -2.4 degrees against the 0.5 degree budget.
