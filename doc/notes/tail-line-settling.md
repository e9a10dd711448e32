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

## Bench
The tune_dac bench took the DAC's 512-code transfer by .dc and a 2.85 us transient with the whole core on the same circuit, and it did not finish within 30 minutes at ss_cold. The transfer, the step size and the range are the dac bench's rows, so the block bench now holds only what that bench cannot show: the top-code headroom of the DAC and of a tail, and the tail current at the first window after the steps 256 to 128, 128 to 64 and 64 to 32. The core's input now sees the Norton source's 100 kohm instead of ground. It runs in under a minute at every corner.

## Figures
The error is the tail current at t_window (150 ns) after the code edge, against its final value from an operating point, in %. The first run of the reworked bench at tt, before the degeneration and DAC changes, read 0.16, 0.33 and 0.48 % for the three steps.

| Corner | 256 to 128 | 128 to 64 | 64 to 32 |
|---|---|---|---|
| tt | -0.063 | -0.000 | 0.093 |
| ss_cold | -0.086 | 0.002 | 0.106 |
| ff_hot | -0.027 | 0.027 | 0.116 |
| ss, bcs passives, -20 C | -0.007 | -0.036 | -0.007 |

The DAC output itself is within 0.01 %. The lines' capacitance is the same as before. With the poly degeneration the DAC's full scale is 34 % larger, so the tail diode's 1/gm is lower at every code. Gate capacitance on the filter units' source lines (4 pF each behind a 144 or 288 um rppd) dragged the tail line through the units and gave up to 0.68 % at tt, so it was not kept (see the note on the copies' excess phase).

At the top code the DAC and the tails leave the saturation region at ff_hot (dac_headroom_mv -9.5, tail_headroom_mv -44), and the tail sits at 0.1 mV at tt. No corner calibrates there, and these prints have no row. The tails' figure is no longer printed since the bench simulates the extracted core, whose devices are renumbered; the gm_unit bench reads the tails' headroom at the calibrated G.

## Command
    signoff sim signoff/causal_trim.toml tune_dac --corner ss_cold
    signoff sim crossings/crossings.toml tune_dac --corner ss_bcs_cold

The window time is the bench parameter t_window.
