# Crossings

The three sign-off corners leave out combinations of process, supply, temperature and passives that move the calibrated code further, such as ss devices at 1.08 V and 85 C, where the code is highest. We run the calibrate and thd benches and the short block benches once at four such crossings, outside CI. They do not bound the code from below. ss devices with bcs passives at -20 C settle lowest of the four, but ff devices at 1.32 V and -20 C with bcs passives, where every term pushes the code down, were not run. Supply and temperature crossings reuse a sign-off corner with `--at`. The passive crossings need corners of their own, so they are defined in crossings/crossings.toml, which includes the project's configuration and lives outside signoff/ because CI runs every configuration there.

| Crossing | Command |
|---|---|
| ss, 1.08 V, 85 C, wcs passives | `signoff sim signoff/causal_trim.toml BENCH --corner ss_cold --at temp=85` |
| ff, 1.08 V, 85 C, bcs passives | `signoff sim signoff/causal_trim.toml BENCH --corner ff_hot --at vdd=1.08` |
| ss, 1.08 V, -20 C, bcs passives | `signoff sim crossings/crossings.toml BENCH --corner ss_bcs_cold` |
| ff, 1.32 V, 85 C, wcs passives | `signoff sim crossings/crossings.toml BENCH --corner ff_wcs_hot` |

## Results with the cascoded ladder

Schematic, one run each of calibrate, thd and replica on commit 1922c6b (cascoded ladder, the replica unit's own vcm line, plates 16, 58, 92 and 89), with a copy of the configuration that leaves out the rows with `at`. The other block benches were not rerun here.

| Figure | Bench | ss 1.08 V 85 C | ff 1.08 V 85 C | ss bcs -20 C | ff wcs 85 C |
|---|---|---|---|---|---|
| settled code | calibrate | 353 | 148 | 89 | 255 |
| settle (cycles) | calibrate | 134 | 134 | 136 | 134 |
| cutoff (MHz) | calibrate | 10.12 | 10.13 | 9.86 | 10.05 |
| passband (dB) | calibrate | -1.60, missed (-1) | -0.69 | -0.86 | -0.66 |
| stopband (dB) | calibrate | 46.3 | 44.2 | 46.2 | 44.7 |
| response at 20 MHz against Butterworth (dB) | calibrate | -0.36 | -0.11 | -0.66 | -0.23 |
| group delay from the source, through the DC block (ns, ideal 41.6) | calibrate | 49.6 | 48.5 | 48.4 | 48.5 |
| node time constants against design (%) | calibrate | 0.8, 2.3, 2.0, 1.9 | 5.7, 0.8, 0.0, 0.2 | -1.4, 0.4, 0.4, 0.5 | 2.4, 0.3, 0.4, 0.7 |
| worst trial against its own operating point (mV) | calibrate | 0.94 | 0.07 | 0.10 | 0.79 |
| power (mW) | calibrate | 3.60 | 2.84 | 2.28 | 4.25, over (3.6) |
| THD (dBc) | thd | -41.4 | -40.5 | -35.8 | -45.6 |
| tone gain (dB) | thd | -1.65, missed (-1) | -0.63 | -0.88 | -0.61 |
| input settling (%) | replica | -0.05 | -0.07 | 0.04 | -0.05 |

- The passband at ss 1.08 V 85 C is the copy asymmetry's (see its note), which is open. The row passband_hot_low_supply holds this crossing in CI and is listed.
- THD at ss devices with bcs passives, -20 C, meets -35 dBc with 0.8 dB to spare, at code 89.
- The cutoff is within 1.5 % of 10 MHz at every crossing.
- Power at ff, 1.32 V, 85 C is over the 3.6 mW of the power row, which is judged at the sign-off corners. The crossing run of commit 1800d01 read 4.17 mW there.
- The time-constant rows are judged at the sign-off corners. At ss 1.08 V 85 C nodes 2 to 4 read about 2 % long, and node 1 is 5.7 % long at ff 1.08 V 85 C; the terms at these crossings were not split further in this round.

## Results after the cutoff by construction, before the cascoded ladder

Schematic, one run each of calibrate and thd on commit 1800d01, with the replica driven as the filter drives its units, the plate rule, seven settling cycles a bit and the start-up hold. The block benches were not rerun here.

| Figure | Bench | ss 1.08 V 85 C | ff 1.08 V 85 C | ss bcs -20 C | ff wcs 85 C |
|---|---|---|---|---|---|
| settled code | calibrate | 337 | 144 | 86 | 245 |
| settle (cycles) | calibrate | 134 | 134 | 135 | 134 |
| cutoff (MHz) | calibrate | 10.14 | 10.22 | 9.92 | 10.09 |
| passband (dB) | calibrate | -1.51, missed (-1) | -0.69 | -0.86 | -0.64 |
| stopband (dB) | calibrate | 46.2 | 44.1 | 46.0 | 44.7 |
| response at 20 MHz against Butterworth (dB) | calibrate | -0.31 | 0.10 | -0.50 | -0.13 |
| power (mW) | calibrate | 3.52 | 2.81 | 2.25 | 4.17 |
| THD (dBc) | thd | -41.8 | -40.3 | -35.5 | -45.3 |
| tone gain (dB) | thd | -1.56, missed (-1) | -0.62 | -0.88 | -0.58 |

- The passband at ss 1.08 V 85 C is the copy asymmetry's (see its note), which is open. The row passband_hot_low_supply holds this crossing in CI and is listed.
- THD at ss devices with bcs passives, -20 C, now meets -35 dBc, with 0.5 dB to spare, at code 86.
- The cutoff is within 2.2 % of 10 MHz at every crossing.

## Results before it

Schematic, one run each of BENCH = calibrate, thd, gm_unit, cdu, replica, replica_droop, strongarm, gm_bias_loop, dac and tune_dac, on commit 5b52af6 (the sign-off run of that commit gives the corners). A miss is marked with its budget.

| Figure | Bench | ss 1.08 V 85 C | ff 1.08 V 85 C | ss bcs -20 C | ff wcs 85 C |
|---|---|---|---|---|---|
| settled code | calibrate | 384 | 167 | 112 | 271 |
| cutoff (MHz) | calibrate | 10.21 | 10.23 | 10.03 | 10.05 |
| passband (dB) | calibrate | -1.29, missed (-1) | -0.65 | -0.85 | -0.56 |
| stopband (dB) | calibrate | 48.0 | 45.8 | 47.4 | 46.8 |
| power (mW) | calibrate | 3.01 | 2.34 | 1.87 | 3.49 |
| THD (dBc) | thd | -42.8 | -39.0 | -33.8, missed (-35) | -43.6 |
| tone gain (dB) | thd | -1.32, missed (-1) | -0.58 | -0.87 | -0.51 |
| headroom, transconductors (mV) | gm_unit | 17.3, missed (30) | 28.0, missed (30) | 27.9, missed (30) | 17.5, missed (30) |
| headroom, CDU (mV) | cdu | 45.1 | 45.7 | 33.5 | 33.5 |
| z offset (uA) | cdu | -0.10 | 0.32 | -0.13 | 0.57 |
| G R node 2/3 | gm_unit | 59 | 84 | 76 | 126 |
| G R node 4 | gm_unit | 120 | 169 | 154 | 254 |
| G R node 1 | gm_unit | 234 | 169 | 204 | 227 |
| phase, positive copy (deg) | gm_unit | -2.81, missed (-0.5) | -2.85, missed | -2.53, missed | -2.65, missed |
| phase, negative copy (deg) | gm_unit | -1.05, missed (-0.5) | -1.12, missed | -0.90, missed | -1.01, missed |
| phase, CDU n path (deg) | cdu | -3.33, missed (-0.5) | -3.28, missed | -2.60, missed | -3.25, missed |
| reset residual (%) | replica | 0.04 | 0.05 | -0.11 | 0.02 |
| CT step (%) | replica | -0.22 | -0.05 | -0.08 | -0.06 |
| input settling (%) | replica | -0.09 | -0.12 | 0.01 | -0.19 |
| droop shift (%) | replica_droop | 2.32, missed (0.3) | 1.88, missed | 1.68, missed | 1.40, missed |
| kickback (%) | strongarm | 0 | 0 | 0 | 0 |
| decision time (ns) | strongarm | 8.1 | 5.7 | 6.9 | 5.4 |
| bias loop overshoot (%) | gm_bias_loop | 0.03 | 0.32 | 0.23 | 0.02 |
| gm at code 0 / target | dac | 0.37 | 0.49 | 0.55 | 0.43 |
| gm at code 511 / target | dac | 1.25 | 1.69 | 1.95 | 1.36 |
| largest gm step (%) | dac | 1.09 | 1.10 | 1.15 | 1.06 |
| tail error at the first window (%) | tune_dac | 0.45 | 0.14 | 0.04 | 0.35 |

## Misses in the run before it

- At ss 1.08 V 85 C the code is 384 and the passband reads -1.29 dB, with the tone gain at -1.32 dB. G R of nodes 2 and 3 falls to 59 there, and the copies lag most. This is the case that the design review's finding 19 named, and it is worse than the -1.00 dB of the first crossing run, which had the triode degeneration. The loss is the filter's DC gain, and it grows with the code: an .ac at held codes gives -1.07, -1.32 and -1.91 dB at 10 kHz for codes 256, 384 and 511 (development deck, not kept). The node G R of 59 and 120 account for about 0.2 dB and the CDU's path ratio for 0.07 dB. Most of the rest is gm4's feedback output, which is 8.7, 11.7 and 18.9 % stronger than its forward output at those codes (see the note on the copy asymmetry, row copy_asymmetry).
- THD at ss devices with bcs passives is -33.8 dBc at code 112. The poly degeneration took it from -25.0 dBc, and a second harmonic near -36 dBc remains that has not been traced.
- The transconductors' headroom misses at all four crossings: the vcp generator's sink at ss 1.08 V 85 C, gm_bias's replica cascode (xrc) with wcs passives at 85 C, and its source (xrp) at ff 1.08 V 85 C and ss bcs -20 C.
- The copies' and the CDU's excess phase and the replica droop miss here as at the sign-off corners. They are listed through their own rows.
- At ss 1.08 V 85 C the range left above the code is 1.25 of the target gm, and the tail error at the first window is 0.45 % against 0.5 %.

The supply and temperature crossing at ss 1.08 V 85 C is a row in CI for the two headroom figures. The passive crossings cannot be, because a row reaches only the supply and temperature of a sign-off corner.
