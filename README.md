# causal-trim

causal-trim is a self-calibrating fourth-order Butterworth current-mode low-pass filter with a 10 MHz cutoff for the IF channel of a receiver, on IHP SG13G2 (sg13_lv devices, 1.2 V). One CDCTA, a current differencing unit and four current-tuned transconductors with grounded MIM capacitors, forms the multiple-loop feedback structure with f11 = f12 = f23 = f34 = 1. At start-up a replica transconductor, driven on one gate as the filter drives its units, integrates a ladder step above vcm onto CR and a step below vcm onto CT, a StrongARM comparator compares the two, and SAR logic in SystemVerilog sets one 9-bit tail-current code that every transconductor shares. A bias-good detector holds the search until the references are up. The code is then held and the logic's clock stops.

```
iin -> CDU p   z = node 1 (C1) -> gm1 -> node 2 (C2) -> gm2 -> node 3 (C3) -> gm3 -> node 4 (C4) -> gm4 -> iout
       CDU n <- gm1 out2 (+), gm2 out2 (+);   gm3 out2 (-) -> node 2;   gm4 out2 (-) -> node 3
iref -> bias -> vcm, ladder taps, vrst, vth     tune_dac <- code[8:0]     replica gmr -> CR / CT -> strongarm -> cal_sar
vbs -> bias_good -> cal_sar (hold)
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V, shared by the analog blocks and the logic |
| iin | input | signal current into the CDU's p input |
| iout | output | filtered current, into a node near 0.5 V |
| iref | input | 10 uA reference current, sunk by the IP |
| clk | input | 20 MHz calibration clock |
| rst_n | input | low resets the logic; a rising edge starts a calibration |
| done | output | high once the code is held and the logic's clock has stopped |
| at_limit | output | high when the search ended at code 0 or 511 |
| code[8:0] | output | the settled code, for readback |

The search starts once rst_n is high and the internal bias-good signal has risen, and done follows 134 cycles after the later of the two (134 to 137 in the sign-off run). A drop of bias-good before done restarts the search. rst_n may be released while the supply still ramps. The startup bench, run at tt in the sign-off run, shows a 12 us ramp with rst_n released 1.5 us into it landing on the code of the normal calibration, and a 20 us ramp did so once on the design before the settling cycles of the note on trials on settled bias. For slower ramps rst_n must be released after the supply has settled, because the code that the search finds at a supply on its way up is that supply's code.

## Results

Figures from `signoff run signoff/causal_trim.toml`, run whole by `.ci/run` on a clean clone of commit b9d26f4 (SIGNOFF OPEN, 14.2 minutes on 8 cores, 73 CPU-minutes of user time). Every figure is from the schematic, because no layout exists yet. The calibrate bench settles at codes 146, 175 and 132 at tt, ss_cold and ff_hot.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| settle | at most 150 cycles | 134 | 137 | 134 | calibrate |
| cutoff, function_tt | 9.5 to 10.5 MHz | 9.88 | 9.78 | 10.13 | calibrate |
| cutoff_uncalibrated (code 256) | reported | 12.1 MHz | 11.1 MHz | 12.9 MHz | calibrate |
| passband | -1 to 1 dB | -0.82 | -0.93 | -0.53 | calibrate |
| stopband | at least 38 dB | 46.6 | 47.0 | 44.0 | calibrate |
| power | at most 3.6 mW | 3.03 | | | calibrate |
| function | -1 to 1 dB | -0.83 | -0.95 | -0.47 | thd |
| thd | at most -35 dBc | -43.5 | -42.2 | -41.6 | thd |
| ripple | at least 30 dB | 39.9 | 34.6 | 44.7 | ripple |
| stability | at most 15 % | 11.1 | 10.9 | 10.8 | step |
| tune_down | at least 35 % | 50.0 | | | dac |
| tune_up | at least 35 % | 41.0 | | | dac |
| tune_step | at most 1.5 % | 1.05 | 1.06 | 1.03 | dac |
| tau_match | at most 1.2 % sigma | 0.90 (30 samples) | | | mismatch |

The project's own rows from the design reviews, same run:

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| replica_vs_gm12, replica_vs_gm34 (against the designed term) | -0.5 to 0.5 % | 0.00, 0.00 | -0.14, -0.23 | 0.07, 0.13 | calibrate |
| tau_node1 | -4.7 to 4.7 % | -1.45 | -3.56 | 4.41 | calibrate |
| tau_node2 | -1.7 to 1.7 % | 0.18 | 0.31 | 0.06 | calibrate |
| tau_node3 | -0.9 to 0.9 % | 0.33 | 0.83 | -0.43 | calibrate |
| tau_node4 | -0.9 to 0.9 % | 0.53 | 0.94, missed | -0.23 | calibrate |
| shape_5mhz | -0.3 to 0.3 dB | -0.02 | -0.05 | 0.05 | calibrate |
| shape_20mhz | -1 to 1 dB | -0.71 | -0.88 | 0.04 | calibrate |
| group_delay (at the input pin) | -5 to 5 % | 12.7, missed | 13.3, missed | 11.7, missed | calibrate |
| trial_settling | at most 0.1 mV | 0.28, missed | 0.44, missed | 0.10 | calibrate |
| passband_hot_low_supply (ss, 1.08 V, 85 C) | -1 to 1 dB | | -1.60, missed | | calibrate |
| hold_lead | at least 0 ns | 599 | 462 | 710 | calibrate |
| slow_ramp_code (12 us ramp) | 0 | 0 | | | startup |
| bias_good_margin | at least 0 mV | 68.8 | 136 | 6.8 | bias_good |
| bias_good_rise | at most 1.05 V | 0.99 | 1.04 | 0.94 | bias_good |
| bias_good_idle | at most 100 mV | 0.02 | 0.29 | 0.06 | bias_good |
| reset_residual | -0.3 to 0.3 % | 0.03 | -0.11 | 0.02 | replica |
| ct_step | -0.3 to 0.3 % | -0.05 | -0.25 | 0.24 | replica |
| input_settling | -0.3 to 0.3 % | -0.02 | 0.02 | -0.06 | replica |
| replica_droop | -0.3 to 0.3 % | 1.40, missed | 1.64, missed | 1.31, missed | replica_droop |
| kickback | -0.3 to 0.3 % | 0 | 0 | 0 | strongarm |
| headroom | at least 30 mV | 44.0 | 30.5 | 30.2 | gm_unit |
| headroom_hot_low_supply (ss, 1.08 V, 85 C) | at least 30 mV | | 5.2, missed | | gm_unit |
| cdu_headroom | at least 30 mV | 52.6 | 32.8 | 33.5 | cdu |
| cdu_headroom_hot_low_supply (ss, 1.08 V, 85 C) | at least 30 mV | | 45.1 | | cdu |
| node_resistance_tt, node_resistance (node 2/3) | 100 at tt, 50 elsewhere | 104 | 78.6 | 106 | gm_unit |
| node_resistance_cdu (node 1) | at least 100 | 221 | 251 | 173 | gm_unit |
| phase_positive | at least -0.5 deg | -1.92, missed | -1.87, missed | -2.01, missed | gm_unit |
| phase_negative | at least -0.5 deg | -0.94, missed | -0.88, missed | -1.03, missed | gm_unit |
| copy_asymmetry | -2 to 2 % | 7.16, missed | 7.15, missed | 7.38, missed | gm_unit |
| cdu_phase | at least -0.5 deg | -2.85, missed | -2.60, missed | -3.25, missed | cdu |
| bias_loop_overshoot, bias_loop_startup | 10 %, 1 mV | 0.00, 0.00 | 0.00, 0.02 | 0.10, 0.00 | gm_bias_loop |
| cdu_offset | -1 to 1 uA | 0.23 | -0.20 | 0.67 | cdu |
| tail_settling | at most 0.5 % | 0.06 | 0.09 | 0.04 | tune_dac |
| supply_transfer | at most 30 uS | 8.38 | 15.1 | 5.20 | supply |
| range_low, range_high (against the calibrated target) | 0.65, 1.54 | 0.50, 1.41, missed | | | dac |
| mismatch_draw | at most 1 uV | 0 in all 30 samples | | | mismatch |

Power counts the analog blocks, the bias-good detector and the kit buffers. The co-simulated logic draws nothing in ngspice. The planted circuit fault (bit 7's steering gates exchanged in tune_dac) was caught by the tune_step row in the same run. The crossings were run by hand and are in doc/crossings.md. Every row that is not met, and every part not yet built, is listed in signoff/pending.

## Set-up

Two commands do all the set-up on a machine with the kit, ngspice, Icarus and `signoff`:

    make calibrate     # builds the logic, runs the calibration at tt, prints the settled code, cycles and cutoff
    make test          # the logic testbenches, the time-constant tests and the bench-code tests

`make capacitors` prints t1 to t4, the rebuilt denominator and the ideal capacitors, then fits the four node totals to the Butterworth magnitude with the terms measured at tt (the [terms] table of design/filter.toml: copy gains and lags, node losses, the CDU's n path, CR's load, the windows' balance and the ladder ratio) and prints each node's plates as its total less its measured parasitic capacitance. The plate counts in design/cdcta_core.spice are the ones it prints. It also prints the plates that CR and CT would need for the design G of 400 uS (30). CR and CT keep 32, which settles G near 426 uS at tt, because 30 plates cost THD at the lowest-code crossing (see the note on the top of the tuning range). The calibrate bench measures the same terms at every corner, so a new set is copied from its tt run when the circuit changes.

`signoff` is a tool this project needs. Only its last line SIGNOFF PASS means signed off; SIGNOFF OPEN means that all that failed is listed in signoff/pending. `make signoff` runs it whole.

## Layout of the repository

| Path | Content |
|---|---|
| design/ | one block a file, hand-written SPICE, and the filter's design point |
| rtl/cal_sar.sv | calibration logic |
| benches/ | sign-off benches (calibrate with its trial and node decks, thd, ripple, step, dac, mismatch, startup) and block benches (gm_unit, gm_bias_loop, cdu, supply, tune_dac, replica, replica_droop, strongarm, bias_good) |
| scripts/ | logic build and the time-constant script |
| tests/ | logic testbenches, tests of the scripts and the bench code, planted faults |
| doc/ | design review table, crossing table and design-failure notes |
| crossings/ | the configuration with the passive crossings, run by hand with `signoff sim` and never by CI |
