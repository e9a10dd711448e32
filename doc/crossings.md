# Crossings

The three sign-off corners leave out the combinations where the calibrated code is highest or lowest. We run the calibrate and thd benches and the short block benches once at four crossings, outside CI. Supply and temperature crossings reuse a sign-off corner with `--at`. The passive crossings need corners of their own, so they are defined in crossings/crossings.toml, which includes the project's configuration and lives outside signoff/ because CI runs every configuration there.

| Crossing | Command |
|---|---|
| ss, 1.08 V, 85 C, wcs passives | `signoff sim signoff/causal_trim.toml BENCH --corner ss_cold --at temp=85` |
| ff, 1.08 V, 85 C, bcs passives | `signoff sim signoff/causal_trim.toml BENCH --corner ff_hot --at vdd=1.08` |
| ss, 1.08 V, -20 C, bcs passives | `signoff sim crossings/crossings.toml BENCH --corner ss_bcs_cold` |
| ff, 1.32 V, 85 C, wcs passives | `signoff sim crossings/crossings.toml BENCH --corner ff_wcs_hot` |

## Results

Schematic, one run each of BENCH = calibrate, thd, gm_unit, cdu, replica, strongarm, gm_bias_loop and dac, on the design as committed with this table. A miss is marked with its budget.

| Figure | Bench | ss 1.08 V 85 C | ff 1.08 V 85 C | ss bcs -20 C | ff wcs 85 C |
|---|---|---|---|---|---|
| settled code | calibrate | 415 | 204 | 127 | 263 |
| cutoff (MHz) | calibrate | 9.68 | 9.99 | 9.34, missed (9.5) | 9.85 |
| passband (dB) | calibrate | -1.00 | -0.51 | -0.77 | -0.33 |
| stopband (dB) | calibrate | 42.1 | 39.2 | 40.5 | 41.7 |
| power (mW) | calibrate | 2.56 | 2.10 | 1.66 | 2.88 |
| THD (dBc) | thd | -44.8 | -36.4 | -25.0, missed (-35) | -39.6 |
| tone gain (dB) | thd | -1.00 | -0.44 | -0.86 | -0.26 |
| headroom, transconductors (mV) | gm_unit | 16.4, missed (30) | 33.6 | 25.2, missed (30) | 21.2, missed (30) |
| headroom, CDU (mV) | cdu | -47.0, missed (30) | 3.0, missed (30) | 23.6, missed (30) | -13.7, missed (30) |
| z offset (uA) | cdu | -0.10 | 0.34 | -0.13 | 0.60 |
| G R node 2/3 | gm_unit | 59 | 83 | 77 | 128 |
| G R node 4 | gm_unit | 120 | 167 | 155 | 259 |
| G R node 1 | gm_unit | 225 | 165 | 198 | 227 |
| phase, positive copy (deg) | gm_unit | -3.11, missed (-0.5) | -3.02, missed | -2.62, missed | -2.74, missed |
| phase, negative copy (deg) | gm_unit | -0.49 | -0.68, missed (-0.5) | -0.54, missed | -0.55, missed |
| reset residual (%) | replica | 0.04 | 0.05 | -0.10 | 0.02 |
| CT step (%) | replica | -4.31, missed (0.3) | -5.11, missed | -4.12, missed | -4.58, missed |
| input settling (%) | replica | 0.05 | 0.04 | 0.05 | 0.02 |
| kickback (%) | strongarm | 0 | 0 | 0 | 0 |
| decision time (ns) | strongarm | 8.1 | 5.7 | 6.9 | 5.4 |
| bias loop overshoot (%) | gm_bias_loop | 0 | 0 | 0 | 0 |
| gm at code 0 / target | dac | 0.29 | 0.40 | 0.45 | 0.36 |
| gm at code 511 / target | dac | 1.11 | 1.54 | 1.88 | 1.37 |
| largest gm step (%) | dac | 1.13 | 1.15 | 1.24 | 1.15 |

## Misses

- THD at ss devices with bcs passives is -25.0 dBc. The code is lowest there (127) and each tail carries 34 uA, so a 20 uA peak drives the pairs far out of their linear range. The output branches no longer limit it. The tail current at the calibrated gm must rise, which means a larger degeneration for the same gm. It is listed in signoff/pending.
- The cutoff at the same crossing is 9.34 MHz. The spread of the calibrated cutoff over corners and crossings (9.34 to 9.99 MHz) is not explained yet. The replica's CT step and droop, which are listed, are the first suspects.
- Headroom, excess phase and the CT step miss here as they do at the sign-off corners, by more at ss 1.08 V 85 C. They are listed through their own rows.
- At ss 1.08 V 85 C the code reaches 415, and the range left above it is 1.11 of the target gm.

None of these crossings is a row in CI yet. The passive crossings cannot be, because a row reaches only the supply and temperature of a sign-off corner.
