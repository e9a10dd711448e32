# Trials on settled bias

Each trial of the search must decide as it would from its own operating point. The calibrate bench now runs every trial code of the logic's walk once more from its own operating point, with the same window timing and 50 ps phase edges, and prints each trial's decision voltage V(CR) - V(CT) 1 ns ahead of the strobe against that of the search (trialK_error_mv, row trial_settling at 0.1 mV). It also prints every bias and reference line 2 ns ahead of each CR window against the same line in the trial from its operating point (line_error_*_mv).

## Cause
The code moves on the decision edge, and the first cut left three cycles of reset before the CR window. After the largest code moves the folded sources' gate line (vbp) and the cascode line (vcp) were still moving when the windows opened. At tt with the replica driven as the filter drives its units, the search read 10.5 mV off at the 128 trial, -5.2 mV at the 192 trial and -2.1 mV at the 224 trial, against 0.54 mV a code. A scratch deck that stepped the code from 256 to 128 and opened the CR window after a chosen delay gave the error at the 128 trial:

| Delay after the code move | 150 ns | 300 ns | 350 ns | 400 ns | 450 ns | 600 ns | 900 ns |
|---|---|---|---|---|---|---|---|
| Decision error (mV) | 10.4 | 0.141 | -0.071 | -0.108 | -0.100 | -0.040 | 0.002 |

The fast part is vcp (-7.9 mV 150 ns after the move, -0.93 mV at 300 ns) and vbp (-0.59 and 0.11 mV). What is left after 350 ns settles with about 330 ns, and it is vcm (0.60, 0.43, 0.27 and 0.17 mV at 150, 300, 450 and 600 ns). The units' source nodes move with the tail current, and their second device's Cgs carries that step into the vcm lines, which load vcm with about 77 pF (seven lines of 11 pF).

## Fix
- The logic holds the capacitors in reset for seven cycles after every code move instead of three, so each bit takes eleven cycles and the search ends 134 cycles after rst_n (at most 150).
- The trial from its own operating point uses 50 ps edges, as the logic's output bridges give them. With the 100 ps edges of the mismatch bench's trials the switches' charge moved the decision by about 50 uV.

## Figures
Calibrate bench in the sign-off run of commit 87e9943, schematic, seven settling cycles:

| Figure | tt | ss_cold | ff_hot | ss, 1.08 V, 85 C |
|---|---|---|---|---|
| trial_error_max_mv | 0.23 | 0.44 | 0.08 | 0.60 |
| line_error_vcm_mv | -0.78 | -4.84 | 0.43 | -1.72 |
| line_error_vcp_mv | -0.56 | -0.38 | -0.80 | 0.30 |

At ss_cold vcm is still 4.8 mV off at a window's opening against the trial from its own operating point. This was not traced further.

## Attempts
1. Seven settling cycles after each code move (from three). At tt the largest error fell from 10.5 to 0.13 mV (calibrate bench on the design before the tail gate loop).
2. The trial from its own operating point with 50 ps edges, as the logic gives them. At tt the errors of trials 2 to 8 fell from 0.12 to 0.14 mV to 0.06 to 0.09 mV, and the largest from 0.145 to 0.09 mV (same design, trials deck rerun against the logic's decisions). About 0.04 mV of what is left is the previous trial's reset residual, which a trial from its own operating point does not carry (two trials back to back at code 195 differed by 0.039 mV).
3. With the positive unit's folded unused drain, vcm back at 0.53 V and the strong-inversion step sink, the sign-off run reads the figures in the table. At tt the largest error is 0.23 mV, and at ss_cold vcm's start-up drift dominates.

The row stays open. A faster vcm (a lower source impedance for the vcm lines) or more settling cycles for the first two trials are the next steps; a uniform eighth cycle would take the search to 143 cycles.

## Commands

    signoff sim signoff/causal_trim.toml calibrate --corner tt
