# Terms of the calibrated cutoff and the plate rule

The loop sets the replica's G against CR, so the filter's cutoff follows from every term that sits between that G and each node's time constant. Until this change the plate counts had been set by simulation against terms that the design equations left out, so the cutoff came out near 10 MHz while the node time constants were 1.10 to 1.37 times their design values and the response was not Butterworth (3.8 dB deeper at 20 MHz, group delay 52.8 against 41.6 ns in the review of the corners landing).

## Terms
The calibrate bench now measures the terms at the settled code in a deck of its own (calibrate_nodes). The deck brings n1 to n4, nsum, CR and CT out of the core as ports, removes their plates, holds each node with a source at vcm and drives one node at a time. The currents into the held nodes at 1 and 10 MHz give every copy's G and phase, each node's parasitic capacitance and loss, and the CDU's n path. CR and CT are driven in their own windows, so their loads include the switches, the comparator's inputs and rep_out. The replica's G is taken through its switches from tap_hi and tap_lo, with its output held mid-window.

| Term | Print | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| replica against the forward copies of gm1 and gm2 | replica_vs_gm12_pct | -0.58 | -0.75 | -0.49 |
| replica against the forward copies of gm3 and gm4 | replica_vs_gm34_pct | -0.46 | -0.72 | -0.31 |
| feedback copy against forward copy, gm3 and gm4 | copy_ratio_gm3_pct, copy_ratio_gm4_pct | 7.50, 7.47 | 7.46, 7.28 | 7.92, 7.97 |
| excess phase at 10 MHz, forward copies of gm1 to gm4 (degrees) | phase_fwd_gmK_deg | -2.42, -2.60, -1.88, -1.84 | -2.36, -2.53, -1.84, -1.79 | -2.55, -2.72, -1.96, -1.92 |
| CDU n path, gain and phase at 10 MHz (degrees) | cdu_gain_n, cdu_phase_n_deg | 0.916, -2.72 | 0.922, -2.50 | 0.881, -4.21 |
| node parasitic capacitance, nodes 1 to 4 (fF) | c_par_nK_ff | 609, 726, 469, 379 | 610, 751, 493, 387 | 619, 731, 468, 384 |
| CR and CT load outside the plates (fF) | c_par_cr_ff | 378 | 393 | 377 |
| the windows' balance | replica_balance_pct | -1.09 | -1.51 | -0.89 |
| ladder ratio, (vth - vrst) over the step | ladder_ratio | 9.88 | 9.84 | 9.92 |

Figures from the calibrate bench in the sign-off run of commit 87e9943 (schematic), with the node plates of the rule below.

replica_balance_pct is the replica's G at the settled code against the G that balances the two windows at DC, (vth - vrst) C_R / ((tap_hi - tap_lo) T). It carries what the transient adds to the DC balance.

## Plate rule
The terms measured at tt go into design/filter.toml, with the run that made them. scripts/time_constants.py then builds the node equations with the measured copies, losses, lags and the CDU's n path, takes G from the loop's balance with CR's plates and load, and fits the four node totals so that the response matches the 10 MHz Butterworth magnitude from 0.5 to 20 MHz. Each node's plates are its total less its measured parasitic capacitance, in unit plates. The lag that stays in the copies is therefore computed into the totals from its measured value, and no plate count is set from the calibrated cutoff itself. The same rule applies to the extracted parasitics once the core is drawn.

The calibrate bench prints each node's time constant at the settled code against the one that the fitted totals give (tauK_error_pct). The limit of each row is the node's parasitic share times the 10 % MIM corner, plus half a plate.

## Result
The terms measured at tt at code 191 give 16, 57, 91 and 87 plates on nodes 1 to 4, with CR and CT at 32 plates. The script's node equations predict 10.00 MHz with those plates, and the same run that measured the terms read 10.24 MHz with the plates before. In the sign-off run of commit 87e9943 (schematic):

| Figure | tt | ss_cold | ff_hot | ss, 1.08 V, 85 C |
|---|---|---|---|---|
| fc_mhz | 9.95 | 9.79 | 10.22 | 10.14 |
| shape_5mhz_db | 0.03 | 0.00 | 0.10 | -0.19 |
| shape_20mhz_db | -0.55 | -0.87 | 0.28 | -0.31 |
| group_delay_ns (ideal 41.6) | 48.1 | 48.5 | 47.6 | 49.3 |
| tau1_error_pct to tau4_error_pct | -0.4, -0.3, 0.5, -0.5 | -2.1, 0.3, 1.4, 0.3 | 5.3, -0.6, -0.6, -1.5 | 1.9, 1.8, 2.1, 0.9 |

Before this change the response was 3.8 dB deeper than Butterworth at 20 MHz; it is now within 0.9 dB at the three corners. The group delay stays about 16 % long, because the plates match the magnitude and the copies' and the CDU's lag adds delay that no plate count removes. Node 1's time constant moves most over the corners, because the CDU's n path charges it and that path's gain and lag move with the corner (0.881 and -4.2 degrees at ff_hot). The rows for nodes 1, 3 and 4 and the group delay are listed.

## Second attempt, terms after the cascoded ladder
The ladder ratio moved every node's time constant with the corner (see the note on the ladder ratio). With the ladder cascoded and the replica unit on its own vcm line, the terms were measured again at tt (code 146, with the plates of the first attempt) and went into design/filter.toml. The rule then gave 16, 58, 92 and 89 plates. Calibrate bench, `signoff sim` on a copy of the configuration without the crossing rows, commit 1922c6b (schematic):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| code | 146 | 175 | 132 |
| fc_mhz | 9.88 | 9.78 | 10.13 |
| shape_5mhz_db | -0.02 | -0.05 | 0.05 |
| shape_20mhz_db | -0.71 | -0.88 | 0.04 |
| group_delay_error_pct | 16.5 | 17.0 | 15.6 |
| tau1_error_pct to tau4_error_pct | -1.45, 0.18, 0.33, 0.53 | -3.56, 0.31, 0.83, 0.94 | 4.41, 0.06, -0.43, -0.23 |

Nodes 1 to 3 now meet their rows at the three corners. Node 4 misses by 0.04 % at ss_cold (limit 0.9 %).

We traced node 4's spread to the MIM corner. CR carries 377 fF of switch, comparator and wire load against its 32 plates (8.7 % of CR), while node 4 carries 379 fF against 89 plates (3.4 %). The loop sets G from CR, so a MIM corner of +10 % (wcs, ss_cold) lengthens node 4's time constant by about 10 % times the difference of the two shares, +0.5 %, and bcs shortens it by about as much. This accounts for most of the +0.41 and -0.76 % that node 4 moves against tt. The row's limit allows for node 4's own share but not for CR's. Rounding to 88 plates would move all three corners by -1.1 %, so ff_hot would then miss instead. Bringing CR's load share down to node 4's was the third attempt (below). In the node deck at tt the load splits into 177 fF for rep_out's own devices and the closed steering switch, 59 fF for the comparator's input, 40 fF for the reset switch and its dummy, 36 fF for the three open steering switches and 65 fF of wire estimates (scratch copies of the node deck with one part taken out at a time).

## Third attempt, CR's load cut
The steering switches (replica_tg) were halved (NMOS 2 by 0.5 um, PMOS 8 by 0.3 um with 2 fingers), which took CR's load outside its plates from 377 to 325 fF at tt (7.6 % of CR instead of 8.7 %). The replica bench's rows held (ct_step 0.07, -0.05 and 0.27 %). The terms measured again at tt (code 141) gave 16, 57, 91 and 87 plates. Calibrate bench on a copy of commit 286758b without the crossing rows:

| Figure | tt | ss_cold | ff_hot | ss, 1.08 V, 85 C |
|---|---|---|---|---|
| fc_mhz | 9.95 | 9.90 | 10.15 | 10.25 |
| tau1_error_pct to tau4_error_pct | -0.39, -0.26, 0.48, -0.51 | -3.05, -0.71, 0.39, -0.69 | 5.86, -0.02, 0.08, -0.90 | 1.07, 1.01, 1.29, 0.00 |
| group_delay_error_pct | 15.6 | 15.5 | 15.1 | 17.6 |

Node 4's spread over the corners fell from 1.17 to 0.39 %, but the rounding now puts its plates 0.5 % short at tt, so ff_hot reads -0.902 % against -0.9 %. Node 1, whose parasitic share (24 %) is far above CR's, now moves more with the MIM corner and reads 5.86 % at ff_hot (limit 4.7 %). Not kept.

Terms averaged over the three corners give the same plates. They would move only the design values that the rows compare against, with the circuit unchanged, so they were not used.

## Group delay at the input pin
The calibrate bench read the group delay from the Norton source, through the bench's 10 nF DC block and 100 kohm source resistance. Those add 1.6 ns at tt, 3.8 % of the ideal 41.6 ns (scratch copy of the response deck of the sign-off run of fc8ba08: 48.44 ns from the source, 46.87 ns from the pin). The bench now takes the phase of the output against the current into the input pin (vin_meas in the stimulus), so that group_delay_error_pct is the IP's own. The magnitude figures still refer to the source, as the specification's check does.

The time-constant script's node equations, with the terms measured at tt and the lags as pure delays at their 10 MHz phase, predict a delay error of 6.2 % for the plates in use, against 12.7 % measured at the pin. The lags are larger at low frequency than their 10 MHz phase implies, or a term is missing; this was not traced.

## Third attempt on the group delay, a fit that weights it
The plate rule fits the magnitude alone. We added the low-frequency delay error of the node equations to the fit as one more residual, with a weight that let the equations' delay error fall from 6.2 to 4.4 % for 0.19 dB at 5 MHz. That gave 17, 57, 94 and 87 plates. Calibrate bench on a copy of commit b9d26f4 without the crossing rows, with design/filter.toml as it is (so the time-constant rows, which compare against the magnitude fit, do not apply):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| group_delay_error_pct, plate rule (sign-off run of b9d26f4) | 12.7 | 13.3 | 11.7 |
| group_delay_error_pct, delay weighted | 10.7 | 11.2 | 9.7 |
| shape_5mhz_db, delay weighted | 0.15 | 0.12 | 0.22 |
| shape_20mhz_db, delay weighted | -0.66 | -0.82 | 0.08 |
| fc_mhz, delay weighted | 9.90 | 9.79 | 10.15 |

The delay falls by two points, as the equations predict, and the 6.5 points that the equations do not explain stay. With shape_5mhz within 0.08 dB of its limit at ff_hot, weighting the delay further would cost that row before the delay reached 5 %. Not kept. The delay can only come down with the lag at its causes (rows phase_positive, phase_negative and cdu_phase).

## Commands

    python3 scripts/time_constants.py design/filter.toml
    signoff sim signoff/causal_trim.toml calibrate --corner tt
