# causal-trim

causal-trim is a self-calibrating fourth-order Butterworth current-mode low-pass filter with a 10 MHz cutoff for the IF channel of a receiver, on IHP SG13G2 (sg13_lv devices, 1.2 V). One CDCTA, a current differencing unit and four current-tuned transconductors with grounded MIM capacitors, forms the multiple-loop feedback structure with f11 = f12 = f23 = f34 = 1. At start-up a replica transconductor integrates a ladder step onto CR and, reversed, onto CT, a StrongARM comparator compares the two, and SAR logic in SystemVerilog sets one 9-bit tail-current code that every transconductor shares. The code is then held and the logic's clock stops.

```
iin -> CDU p   z = node 1 (C1) -> gm1 -> node 2 (C2) -> gm2 -> node 3 (C3) -> gm3 -> node 4 (C4) -> gm4 -> iout
       CDU n <- gm1 out2 (+), gm2 out2 (+);   gm3 out2 (-) -> node 2;   gm4 out2 (-) -> node 3
iref -> bias -> vcm, ladder taps, vrst, vth     tune_dac <- code[8:0]     replica gmr -> CR / CT -> strongarm -> cal_sar
```

## Results

Figures from `signoff run signoff/causal_trim.toml`, run whole by `.ci/run` on a clean clone of commit 0dc6344. Every figure is from the schematic, because no layout exists yet. Corners and mismatch have not been closed.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| settle | at most 150 cycles | 98 | 98 | 98 | calibrate |
| settled code | | 106 | 132 | 100 | calibrate |
| cutoff, function_tt | 9.5 to 10.5 MHz | 9.975 | 9.969 | 9.885 | calibrate |
| cutoff_uncalibrated (code 256) | reported | 13.68 MHz | 12.68 MHz | 13.94 MHz | calibrate |
| passband | -1 to 1 dB | -0.53 | -0.74 | -0.43 | calibrate |
| stopband | at least 38 dB | 35.8, missed | 36.6, missed | 34.9, missed | calibrate |
| power | at most 3.6 mW | 2.23 | | | calibrate |
| function | -1 to 1 dB | -0.45 | -0.66 | -0.35 | thd |
| thd | at most -35 dBc | -35.3 | -33.5, missed | -32.9, missed | thd |
| ripple | at least 30 dB | 27.7, missed | 21.6, missed | 30.6 | ripple |
| stability | at most 15 % | 13.8 | 13.7 | 11.8 | step |
| tune_down | at least 35 % | 31.1, missed | | | dac |
| tune_up | at least 35 % | 82.2 | | | dac |
| tune_step | at most 1.5 % | 0.57 | 0.58 | 0.55 | dac |
| tau_match | at most 1.2 % sigma | 2.10 (30 samples), missed | | | mismatch |
| reset_residual (own row) | -0.3 to 0.3 % | 0.39, missed | 0.23 | 0.39, missed | replica |

Power counts the analog blocks and the kit buffers. The co-simulated logic draws nothing in ngspice. The planted circuit fault (bit 7's steering gates exchanged in tune_dac) was caught by the tune_step row in the same run. Every row that is not met, and every part not yet built, is listed in signoff/pending.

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
