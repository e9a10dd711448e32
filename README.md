# causal-trim

causal-trim is a self-calibrating fourth-order Butterworth current-mode low-pass filter with a 10 MHz cutoff for the IF channel of a receiver, on IHP SG13G2 (sg13_lv devices, 1.2 V). One CDCTA, a current differencing unit and four current-tuned transconductors with grounded MIM capacitors, forms the multiple-loop feedback structure with f11 = f12 = f23 = f34 = 1. At start-up a replica transconductor integrates a ladder step onto CR and, reversed, onto CT, a StrongARM comparator compares the two, and SAR logic in SystemVerilog sets one 9-bit tail-current code that every transconductor shares. The code is then held and the logic's clock stops.

```
iin -> CDU p   z = node 1 (C1) -> gm1 -> node 2 (C2) -> gm2 -> node 3 (C3) -> gm3 -> node 4 (C4) -> gm4 -> iout
       CDU n <- gm1 out2 (+), gm2 out2 (+);   gm3 out2 (-) -> node 2;   gm4 out2 (-) -> node 3
iref -> bias -> vcm, ladder taps, vrst, vth     tune_dac <- code[8:0]     replica gmr -> CR / CT -> strongarm -> cal_sar
```

## Results

Figures from `signoff run signoff/causal_trim.toml`, run whole by `.ci/run` on a clean clone of commit 0c51dd3. Every figure is from the schematic, because no layout exists yet. That run ended SIGNOFF FAIL, because the thd and stability misses below were not yet listed in signoff/pending. They are now, and nothing else changed before this table was written.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| settle | at most 150 cycles | 98 | 98 | 98 | calibrate |
| settled code | | 192 | 216 | 167 | calibrate |
| cutoff, function_tt | 9.5 to 10.5 MHz | 9.97 | 9.67 | 9.88 | calibrate |
| cutoff_uncalibrated (code 256) | reported | 11.47 MHz | 10.51 MHz | 12.15 MHz | calibrate |
| passband | -1 to 1 dB | -0.68 | -0.77 | -0.35 | calibrate |
| stopband | at least 38 dB | 41.0 | 42.3 | 39.6 | calibrate |
| power | at most 3.6 mW | 2.21 | | | calibrate |
| function | -1 to 1 dB | -0.69 | -0.80 | -0.29 | thd |
| thd | at most -35 dBc | -36.9 | -34.5, missed | -36.0 | thd |
| ripple | at least 30 dB | 35.5 | 31.4 | 39.3 | ripple |
| stability | at most 15 % | 15.5, missed | 14.7 | 15.9, missed | step |
| tune_down | at least 35 % | 59.3 | | | dac |
| tune_up | at least 35 % | 64.0 | | | dac |
| tune_step | at most 1.5 % | 1.20 | 1.22 | 1.16 | dac |
| tau_match | at most 1.2 % sigma | 1.05 (30 samples) | | | mismatch |

The project's own rows from the design reviews, same run:

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| reset_residual | -0.3 to 0.3 % | 0.06 | 0.02 | 0.05 | replica |
| ct_step | -0.3 to 0.3 % | -4.34, missed | -3.85, missed | -4.83, missed | replica |
| input_settling | -0.3 to 0.3 % | 0.04 | 0.04 | 0.03 | replica |
| replica_droop | -0.3 to 0.3 % | 1.74, missed | 2.09, missed | 1.66, missed | replica_droop |
| kickback | -0.3 to 0.3 % | 0 | 0 | 0 | strongarm |
| headroom | at least 30 mV | 40.5 | 24.7, missed | 28.7, missed | gm_unit |
| headroom_hot_low_supply (ss, 1.08 V, 85 C) | at least 30 mV | | 16.4, missed | | gm_unit |
| cdu_headroom | at least 30 mV | 74.3 | 23.6, missed | -13.7, missed | cdu |
| node_resistance_tt, node_resistance (node 2/3) | 100 at tt, 50 elsewhere | 104.9 | 81.1 | 104.6 | gm_unit |
| node_resistance_cdu (node 1) | at least 100 | 221 | 243 | 171 | gm_unit |
| phase_positive | at least -0.5 deg | -2.64, missed | -2.52, missed | -2.84, missed | gm_unit |
| phase_negative | at least -0.5 deg | -0.54, missed | -0.49 | -0.62, missed | gm_unit |
| bias_loop_overshoot, bias_loop_startup | 10 %, 1 mV | 0, 0.0002 | 0, -0.0003 | 0, 0.0000 | gm_bias_loop |
| cdu_offset | -1 to 1 uA | 0.24 | -0.20 | 0.70 | cdu |
| supply_transfer | at most 30 uS | 14.8 | 23.4 | 10.2 | supply |
| range_low, range_high | 0.65, 1.54 | 0.41, 1.64 | | | dac |
| mismatch_draw | at most 1 uV | 0 in all 30 samples | | | mismatch |

Power counts the analog blocks and the kit buffers. The co-simulated logic draws nothing in ngspice. The planted circuit fault (bit 7's steering gates exchanged in tune_dac) was caught by the tune_step row in the same run. The crossings were run by hand and are in doc/crossings.md. Every row that is not met, and every part not yet built, is listed in signoff/pending.

## Set-up

Two commands do all the set-up on a machine with the kit, ngspice, Icarus and `signoff`:

    make calibrate     # builds the logic, runs the calibration at tt, prints the settled code, cycles and cutoff
    make test          # the logic testbenches, the time-constant tests and the bench-code tests

`make capacitors` prints t1 to t4, the rebuilt denominator and the capacitors C1 to C4, CR and CT for the design point in design/filter.toml. Its capacitors are node totals. The plate counts in design/cdcta_core.spice were set by simulation with the node parasitics, and they have not yet been checked against these totals.

`signoff` is a tool this project needs. Only its last line SIGNOFF PASS means signed off; SIGNOFF OPEN means that all that failed is listed in signoff/pending. `make signoff` runs it whole.

## Layout of the repository

| Path | Content |
|---|---|
| design/ | one block a file, hand-written SPICE, and the filter's design point |
| rtl/cal_sar.sv | calibration logic |
| benches/ | sign-off benches (calibrate, thd, ripple, step, dac, mismatch) and block benches (gm_unit, gm_bias_loop, cdu, supply, tune_dac, replica, replica_droop, strongarm) |
| scripts/ | logic build and the time-constant script |
| tests/ | logic testbenches, tests of the scripts and the bench code, planted faults |
| doc/ | design review table, crossing table and design-failure notes |
| crossings/ | the configuration with the passive crossings, run by hand with `signoff sim` and never by CI |
