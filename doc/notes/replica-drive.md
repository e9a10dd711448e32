# Replica driven as the filter drives its units

The filter drives every transconductor on one gate, with the other gate on its own vcm line. The replica was driven differentially: the ladder step went onto rep_inp in the CR window and onto rep_inn in the CT window. Both source nodes then carry the same common mode in both windows, and the common-mode current that the tails add cancels between the windows. The loop therefore calibrated a G that no filter copy has (-3.4 % at tt, review of the corners landing, finding 22).

## Fix
- The replica's input now swings from tap_hi (vcm + 22.3 mV at tt) in the CR window to tap_lo (vcm - 22.7 mV) in the CT window, and rep_inn sits on a vcm line cell of its own inside the core, as every filter unit's second gate does. Offsets and even-order terms still cancel between the two windows.
- tap_lo hangs from vcm through two ladder units and a sink, a copy of the step source (xpl) through an NMOS mirror. The sink's current and the source's current cancel in vcm.
- The vcm stack now carries 50 uA. Before the sink, the step source's 10 uA flowed into vcm and raised it by 60 mV, so without the sink vcm had fallen to 0.476 V at tt and 0.396 V at ff_hot, and the CDU's z cascode kept 11 mV of margin at ff_hot (cdu bench).
- The positive unit's unused drain sits on a folded source of its own instead of vdd. On vdd its pair device had 0.24 V more Vds than the used one, which put 5 uA through the degeneration, 3.3 uA of DC on the replica's output (CR swung 156 mV and CT 65 mV) and 2 % more G than the negative unit's forward copy. The folded branch costs 50 uA a positive unit.
- The dac and supply benches set the replica's input the same way, through benches/replica_g.inc.

## Sink
| Sink | Steps above and below vcm (tt) | tau_match, 8 samples at tt |
|---|---|---|
| 16/4 um mirror, drain on tap_lo | 22.29 and 23.75 mV | not run |
| 16/4 um mirror, cascoded from a stacked diode | 22.29 and 22.21 mV | 1.69 % |
| 16/16 um mirror in strong inversion, drain on tap_lo | 22.26 and 22.75 mV | 0.73 % |
| differential drive as before, same design otherwise | | 0.66 % |

The weak-inversion mirror added about 1.5 % sigma in quadrature, most likely because its gm/Id turns a small threshold mismatch into a large current error and the CT window's step depends on it alone. The strong-inversion mirror of 256 um2 devices adds little. Its drain sits below its diode's Vgs, so the step below vcm is 2.2 % larger than the one above, which the loop reads as a ladder ratio of 9.88 against 10. The time-constant script takes the measured ratio, so this moves no plate count from its design.

## Figures
Calibrate bench at tt on the schematic:

| Figure | differential drive | filter's drive |
|---|---|---|
| replica_vs_gm12_pct | | -0.58 |
| replica_vs_gm34_pct | | -0.46 |
| replica_dc_ua | 3.3 | 0.88 |

The replica now reads the forward copies of both kinds of unit within 0.6 %, and the difference is a designed term of the plate rule (see the note on the terms of the calibrated cutoff). The rows replica_vs_gm12 and replica_vs_gm34 hold it to its designed value within 0.5 % at every corner.

## Commands

    signoff sim signoff/causal_trim.toml calibrate --corner tt
    signoff sim signoff/causal_trim.toml mismatch --corner tt --samples 8
