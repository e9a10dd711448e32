# Terms of the calibrated cutoff and the plate rule

The loop sets the replica's G against CR, so the filter's cutoff follows from every term that sits between that G and each node's time constant. Until this change the plate counts had been set by simulation against terms that the design equations left out, so the cutoff came out near 10 MHz while the node time constants were 1.10 to 1.37 times their design values and the response was not Butterworth (3.8 dB deeper at 20 MHz, group delay 52.8 against 41.6 ns in the review of the corners landing).

## Terms
The calibrate bench now measures the terms at the settled code in a deck of its own (calibrate_nodes). The deck brings n1 to n4, nsum, CR and CT out of the core as ports, removes their plates, holds each node with a source at vcm and drives one node at a time. The currents into the held nodes at 1 and 10 MHz give every copy's G and phase, each node's parasitic capacitance and loss, and the CDU's n path. CR and CT are driven in their own windows, so their loads include the switches, the comparator's inputs and rep_out. The replica's G is taken through its switches from tap_hi and tap_lo, with its output held mid-window.

| Term | Print | tt, plates as now |
|---|---|---|
| replica against the forward copies of gm1 and gm2 | replica_vs_gm12_pct | |
| replica against the forward copies of gm3 and gm4 | replica_vs_gm34_pct | |
| feedback copy against forward copy | copy_ratio_gmK_pct | |
| excess phase at 10 MHz, forward copies | phase_fwd_gmK_deg | |
| CDU n path, gain and phase at 10 MHz | cdu_gain_n, cdu_phase_n_deg | |
| node parasitic capacitance | c_par_nK_ff | |
| CR and CT load outside the plates | c_par_cr_ff | |
| the windows' balance (droop, switch charge, comparator) | replica_balance_pct | |

replica_balance_pct is the replica's G at the settled code against the G that balances the two windows at DC, (vth - vrst) C_R / ((tap_hi - tap_lo) T). It carries what the transient adds to the DC balance.

## Plate rule
The terms measured at tt go into design/filter.toml, with the run that made them. scripts/time_constants.py then builds the node equations with the measured copies, losses, lags and the CDU's n path, takes G from the loop's balance with CR's plates and load, and fits the four node totals so that the response matches the 10 MHz Butterworth magnitude from 0.5 to 20 MHz. Each node's plates are its total less its measured parasitic capacitance, in unit plates. The lag that stays in the copies is therefore computed into the totals from its measured value, and no plate count is set from the calibrated cutoff itself. The same rule applies to the extracted parasitics once the core is drawn.

The calibrate bench prints each node's time constant at the settled code against the one that the fitted totals give (tauK_error_pct). The limit of each row is the node's parasitic share times the 10 % MIM corner, plus half a plate.

## Commands

    python3 scripts/time_constants.py design/filter.toml
    signoff sim signoff/causal_trim.toml calibrate --corner tt
