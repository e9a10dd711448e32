# Replica driven as the filter drives its units

The filter drives every transconductor on one gate, with the other gate on its own vcm line. The replica was driven differentially: the ladder step went onto rep_inp in the CR window and onto rep_inn in the CT window. Both source nodes then carry the same common mode in both windows, and the common-mode current that the tails add cancels between the windows. The loop therefore calibrated a G that no filter copy has. At the same tail current a positive copy gave 386.8 uS under the replica's drive and 373.7 uS under the filter's (-3.4 %, tt).

## Fix
- The replica's input now swings from tap_hi (vcm + 22.3 mV at tt) in the CR window to tap_lo (vcm - 22.2 mV) in the CT window, and rep_inn sits on a vcm line cell of its own inside the core, as every filter unit's second gate does. Offsets and even-order terms still cancel between the two windows.
- tap_lo hangs from vcm through two ladder units and a sink. The sink is a copy of the step source (xpl) through an NMOS mirror of the same 64 um2 devices. With its drain left at tap_lo the sink carried 6 % more than its diode, because the diode sat 0.17 V lower. A stacked diode now cascodes it, so the sink's drain sits at the diode's Vgs and the two steps differ by 0.4 % (22.29 against 22.21 mV, operating point at tt).
- The sink's current and the source's current cancel in vcm, so vcm no longer carries the 10 uA of the step.
- The dac and supply benches set the replica's input the same way, through benches/replica_g.inc.

## Figures
Calibrate bench at tt on the schematic, before the other changes of this round:

| Figure | before | after |
|---|---|---|
| settled code | 169 | 195 |
| fc_mhz | 9.97 | 10.43 |
| replica_vs_gm12_pct | | -0.43 |
| replica_vs_gm34_pct | | 1.93 |

The cutoff rose by 4.6 %, as the forward copies are now the ones calibrated. The replica now matches the positive units of gm1 and gm2 within 0.5 %. The negative units of gm3 and gm4 give 2.3 % less forward G than a positive unit at the same code, which is the copy asymmetry of the negative unit (see the note on copy asymmetry).

The dac bench's range_high fell from 1.64 to 1.39 at tt, because the forward copy loses more G to the tails' common-mode current at the top of the range.

## Commands

    signoff sim signoff/causal_trim.toml calibrate --corner tt
    signoff sim signoff/causal_trim.toml dac --corner tt
