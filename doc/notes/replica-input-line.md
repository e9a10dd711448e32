# Replica input settling after the cascoded ladder

Row input_settling (the replica's input error when the CT window opens, against the step) read -0.30 % at tt and -0.29 % at ss_cold on the replica block bench once the ladder sources were cascoded (limit 0.3 %), against -0.26 % before.

## Cause
Printing tap_hi, tap_lo, rep_inp and rep_inn against vcm over the reversal (scratch copy of the replica bench at tt): rep_inp settles within 10 ns, but the 44 mV reversal kicks gmr's other gate, its own vcm line rep_inn, by -0.36 mV through the pair. The line is the filter's (2.4 kohm and 13 pF, 31 ns), so 0.064 mV, 0.30 % of the step, was still left 50 ns later when the window opened. No filter line sees such a step; the filter's inputs are the nodes' continuous signals.

## Fix
gmr's line keeps the filter lines' capacitors but has a quarter of their resistor (rppd 4u by 9u, 8 ns). The gate draws no current, so the line's DC level and the unit's G are those of the filter's units.

## Where the bench sampled
The bench sampled the input at 1.5501 us, the end of int_t's 0.1 ns rising edge. There the window's own switches kick the input for about 2 ns, which at ff_hot read +0.49 % once the line's residual no longer cancelled it. The row now samples 0.1 ns before the edge starts; the edge's value is printed beside it as input_edge_pct, and its charge on CT is in ct_window_step_pct, which extrapolates CT's ramp back to the edge and stays within its row (below).

`signoff sim signoff/causal_trim.toml replica --corner CORNER -j 1` (schematic), uncommitted tree after the cascoded ladder:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| input_settle_pct, filter's line, sampled at the edge's end | -0.303 | -0.286 | 0.180 |
| input_settle_pct, quarter resistor, sampled at the edge's end | -0.019 | -0.039 | 0.490 |
| input_settle_pct, quarter resistor, sampled before the edge | -0.021 | 0.023 | -0.063 |
| ct_window_step_pct | -0.050 | -0.248 | 0.245 |
