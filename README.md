# causal-trim

causal-trim is a self-calibrating fourth-order Butterworth current-mode low-pass filter with a 10 MHz cutoff for the IF channel of a receiver, on IHP SG13G2 (sg13_lv devices, 1.2 V). One CDCTA, a current differencing unit and four current-tuned transconductors with grounded MIM capacitors, forms the multiple-loop feedback structure with f11 = f12 = f23 = f34 = 1. At start-up a replica transconductor integrates a ladder step onto CR and, reversed, onto CT, a StrongARM comparator compares the two, and SAR logic in SystemVerilog sets one 9-bit tail-current code that every transconductor shares. The code is then held and the logic's clock stops.

```
iin -> CDU p   z = node 1 (C1) -> gm1 -> node 2 (C2) -> gm2 -> node 3 (C3) -> gm3 -> node 4 (C4) -> gm4 -> iout
       CDU n <- gm1 out2 (+), gm2 out2 (+);   gm3 out2 (-) -> node 2;   gm4 out2 (-) -> node 3
iref -> bias -> vcm, ladder taps, vrst, vth     tune_dac <- code[8:0]     replica gmr -> CR / CT -> strongarm -> cal_sar
```

## Results

Figures from `signoff sim signoff/causal_trim.toml BENCH --corner tt` on the schematic (no layout exists yet), run in the session that built the first cut. Corners and mismatch have not been closed.

| Row | Limit | tt, schematic | Bench |
|---|---|---|---|
| settle | at most 150 cycles | 98 cycles (rst_n release to done) | calibrate |
| function_tt, cutoff | 9.5 to 10.5 MHz | 9.91 MHz at code 105 | calibrate |
| cutoff_uncalibrated | reported | 13.64 MHz at the reset code 256 | calibrate |
| passband | -1 to 1 dB | -0.53 dB | calibrate |
| stopband | at least 38 dB | 35.8 dB, missed | calibrate |
| power | at most 3.6 mW | 2.12 mW (analog and buffers; the co-simulated logic draws nothing in ngspice) | calibrate |
| function | -1 to 1 dB | -0.46 dB | thd |
| thd | at most -35 dBc | -35.2 dBc | thd |
| ripple | at least 30 dB | 27.5 dB, missed | ripple |
| stability | at most 15 % | 13.7 % (worst of codes 0, 256, 511) | step |

Every row that is not met, and every part not yet built, is listed in signoff/pending.

## Set-up

Two commands do all the set-up on a machine with the kit, ngspice, Icarus and `signoff`:

    make calibrate     # builds the logic, runs the calibration at tt, prints the settled code, cycles and cutoff
    make test          # the logic testbenches and the bench-code tests

`signoff` is a tool this project needs. Only its last line SIGNOFF PASS means signed off; SIGNOFF OPEN means that all that failed is listed in signoff/pending. `make signoff` runs it whole.

## Layout of the repository

| Path | Content |
|---|---|
| design/ | one block a file, hand-written SPICE |
| rtl/cal_sar.sv | calibration logic |
| benches/ | sign-off benches (calibrate, thd, ripple, step, dac, mismatch) and block benches |
| tests/ | logic testbenches and tests of the bench code |
| doc/ | design review table and design-failure notes |
