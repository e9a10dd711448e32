# Tail line not settled at the first window

After a code step of the search, the tail current of gm4 is still about 2 % away from its final value when the first window opens, 100 ns after the code edge under the first-cut logic. The DAC's own output is within 0.6 %.

| Step | DAC output error | Tail current error |
|---|---|---|
| 256 to 128 | 0.23 % | 1.29 % |
| 128 to 64 | 0.58 % | 2.11 % |
| 64 to 32 | 0.14 % | 1.56 % |

## Cause
The DAC current charges the tail line through the tail diode's 1/gm, which is largest at the low codes, and each unit's tail gate sits behind its own RC. Halving that RC (rppd of 0.5 by 18 um into a mim_x4 plate) left the error near 2 %, so the diode's 1/gm against the whole line's capacitance dominates, and two cycles are not enough.

## Fix
The logic now moves the code on the edge that starts the last reset cycle of a trial, so the code stands for three cycles (150 ns) before the CR window. The bench's t_window follows at 150 ns. At tt the worst tail error is then 0.87 % (after the step 128 to 64), which still misses the 0.5 % budget. The bench did not finish within 30 minutes at ss_cold, so no row holds it yet. Cutting the tail line's RC and decoupling is the next step.

## Command
    signoff sim signoff/causal_trim.toml tune_dac --corner tt

The window time is the bench parameter t_window.
