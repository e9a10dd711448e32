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
| iref | input | 10 uA reference current, sunk by the IP. The pin sits at up to 0.92 V (ss_cold; 0.82 V at tt and 0.71 V at ff_hot; bias_good bench on the schematic, sign-off run of 8eeadc9), so the source that feeds it must hold 10 uA with the rest of the supply across it, 0.16 V at 1.08 V |
| clk | input | 20 MHz calibration clock |
| rst_n | input | low resets the logic; a rising edge starts a calibration |
| done | output | high once the code is held and the logic's clock has stopped |
| at_limit | output | high when the search ended at code 0 or 511 |
| code[8:0] | output | the settled code, for readback |

The search starts once rst_n is high and the internal bias-good signal has risen, and done follows 134 cycles after the later of the two (134 at every corner in the sign-off run). A drop of bias-good before done restarts the search. rst_n may be released while the supply still ramps. The startup bench, run at tt in the sign-off run, shows a 12 us ramp with rst_n released 1.5 us into it landing on the code of the normal calibration, and a 20 us ramp did so once on the design before the settling cycles of the note on trials on settled bias. For slower ramps rst_n must be released after the supply has settled, because the code that the search finds at a supply on its way up is that supply's code.

The code is found at the supply and temperature of the calibration and then held, so the cutoff moves with any later change of either. A new calibration (rst_n low, then high) is needed after such a change. Every figure assumes a 10 uA reference that is constant over temperature.

## Results

Figures from `signoff run signoff/causal_trim.toml`, run whole by `.ci/run` on a clean clone of commit 8eeadc9 (SIGNOFF OPEN, every failing row listed; 46.2 minutes on 8 cores, 232.6 CPU-minutes of user time on a machine that runs the strongarm bench alone in 42 s, against 21 s on the machine of earlier runs). The CDCTA core in every whole-circuit figure is the drawn core's extraction (Magic, capacitance only, fingers merged), and the blocks around it (bias, tune_dac, replica_sw, strongarm, bias_good and the kit buffers) are their schematics, as are the block benches of gm_unit and cdu. The tool marks every such mixed figure as schematic in values.csv. The calibrate bench settles at codes 164, 194 and 150 at tt, ss_cold and ff_hot.

Every figure is taken with a Norton source of 100 kohm and 0.2 pF at iin, as the benches apply it. iin's input resistance is 1.52 to 1.87 kohm at 1 MHz over the corners at the settled code (1.97 kohm at ss, 1.08 V, 85 C; calibrate bench with the extracted core, same run), so that source takes 1.5 to 1.8 % of the signal current. A source of lower resistance takes more, and the passband at ss_cold has 0.06 dB left against its limit.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| settle | at most 150 cycles | 134 | 134 | 134 | calibrate |
| cutoff, function_tt | 9.5 to 10.5 MHz | 9.98 | 9.85 | 10.24 | calibrate |
| cutoff_uncalibrated (code 256) | reported | 11.7 MHz | 10.8 MHz | 12.5 MHz | calibrate |
| passband | -1 to 1 dB | -0.83 | -0.94 | -0.55 | calibrate |
| stopband | at least 38 dB | 48.1 | 48.4 | 45.3 | calibrate |
| power | at most 3.6 mW | 3.14 | | | calibrate |
| function | -1 to 1 dB | -0.84 | -0.96 | -0.49 | thd |
| thd | at most -35 dBc | -44.8 | -43.4 | -42.5 | thd |
| ripple | at least 30 dB | 32.1 | 33.7 | 31.6 | ripple |
| stability | at most 15 % | 10.8 | 10.6 | 10.5 | step |
| tune_down | at least 35 % | 51.5 | | | dac |
| tune_up | at least 35 % | 36.8 | | | dac |
| tune_step | at most 1.5 % | 1.05 | 1.06 | 1.03 | dac |
| tau_match | at most 1.2 % sigma | 0.80 (30 samples) | | | mismatch |
| area | reported | 219,147 um2 (557 x 393 um) | | | core layout |

The project's own rows from the design reviews, same run:

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| replica_vs_gm12, replica_vs_gm34 (against the designed term) | -0.5 to 0.5 % | 0.00, 0.00 | -0.13, -0.23 | 0.06, 0.12 | calibrate |
| tau_node1 | -4.7 to 4.7 % | 1.90 | -0.35 | 8.29, missed | calibrate |
| tau_node2 | -1.7 to 1.7 % | 0.53 | 0.69 | 0.57 | calibrate |
| tau_node3 | -0.9 to 0.9 % | -0.38 | 0.21 | -1.02, missed | calibrate |
| tau_node4 | -0.9 to 0.9 % | -0.29 | 0.21 | -0.90, missed | calibrate |
| shape_5mhz | -0.3 to 0.3 dB | -0.02 | -0.05 | 0.04 | calibrate |
| shape_20mhz | -1 to 1 dB | -0.86 | -1.04, missed | -0.23 | calibrate |
| group_delay (at the input pin) | -5 to 5 % | 12.7, missed | 13.4, missed | 11.9, missed | calibrate |
| trial_settling | at most 0.1 mV | 0.37, missed | 0.55, missed | 0.12, missed | calibrate |
| passband_hot_low_supply (ss, 1.08 V, 85 C) | -1 to 1 dB | | -2.07, missed | | calibrate |
| hold_lead | at least 0 ns | 571 | 545 | 653 | calibrate |
| slow_ramp_code (12 us ramp) | 0 | 0 | | | startup |
| bias_good_margin | at least 0 mV | 56.0 | 58.4 | 43.8 | bias_good |
| bias_good_rise | at most 1.05 V | 0.97 | 0.96 | 0.98 | bias_good |
| bias_good_idle | at most 100 mV | 0.02 | 0.29 | 0.06 | bias_good |
| bias_good_low (samples read low of 30) | 0 | 0 | 0 | 0 | bias_good_samples |
| bias_good_low_hot_low_supply (ss, 1.08 V, 85 C) | 0 | | 0 | | bias_good_samples |
| reset_residual | -0.3 to 0.3 % | 0.03 | -0.14 | 0.02 | replica |
| ct_step | -0.3 to 0.3 % | -0.10 | -0.25 | 0.13 | replica |
| input_settling | -0.3 to 0.3 % | -0.03 | 0.02 | -0.07 | replica |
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
| bias_loop_overshoot, bias_loop_startup | 10 %, 1 mV | 0.00, 0.00 | 0.00, 0.02 | 0.06, 0.00 | gm_bias_loop |
| cdu_offset | -1 to 1 uA | 0.23 | -0.20 | 0.67 | cdu |
| tail_settling | at most 0.5 % | 0.12 | 0.14 | 0.07 | tune_dac |
| supply_transfer | at most 30 uS | 24.0 | 20.4 | 25.9 | supply |
| range_low, range_high (against the calibrated target) | 0.65, 1.54 | 0.49, 1.37, missed | | | dac |
| mismatch_draw | at most 1 uV | 0 in all 30 samples | | | mismatch |

The core's own configuration (signoff/cdcta_core.toml, kind analog) passed DRC, LVS, extraction, its rows and its planted fault in the same run (SIGNOFF PASS): node levels within 3.0 to 10.3 mV of vcm and a gain at 1 MHz of -0.37 to -0.77 dB at code 146, with the extracted core and its own bias and DAC. Its extraction bench prints each node's wiring (n1 277 fF, n2 476 fF, n3 578 fF, n4 557 fF, CR 171 fF, CT 194 fF), which the note on what extraction moved compares with the schematic's estimates.

Power counts the analog blocks, the bias-good detector and the kit buffers. The co-simulated logic draws nothing in ngspice. The planted circuit fault (bit 7's steering gates exchanged in tune_dac) was caught by the tune_step row in the same run. The crossings were run by hand on the schematic and are in doc/crossings.md. Every row that is not met, and every part not yet built, is listed in signoff/pending.

## Layout

![cdcta_core](doc/plots/cdcta_core_layout.png)

layout/cdcta_core.py draws the core from the kit's PCells: the seven transconductor units in one row with the replica unit in the middle, a Metal2 channel under them (vss shields between the filter nodes' tracks, vdd shields around the PMOS source lines), the lines' resistors and MOS capacitors above their MIM plates on the left, the capacitor array in the middle (C1 to C4, CR and CT in point-symmetric column stripes of 9 x 9 um plates with a dummy ring, CR and CT in the centre) and gm_bias over the CDU on the right. The plate counts are read from design/cdcta_core.spice. `make layout` writes build/gds/cdcta_core.gds, `make extracted` runs `signoff extract` and writes the netlist with merged fingers that the models configuration simulates, and `make layout-png` regenerates the picture above with scripts/layout_png.py. No GDS or extraction is committed.

## Set-up

Two commands do all the set-up on a machine with the kit, ngspice, Icarus and `signoff`:

    make calibrate     # builds the logic and the core's extraction, runs the calibration at tt, prints the settled code, cycles and cutoff
    make test          # the logic testbenches, the time-constant tests and the bench-code tests

`make capacitors` prints t1 to t4, the rebuilt denominator and the ideal capacitors, then fits the four node totals to the Butterworth magnitude with the terms measured at tt (the [terms] table of design/filter.toml: copy gains and lags, node losses, the CDU's n path, CR's load, the windows' balance and the ladder ratio) and prints each node's plates as its total less its measured parasitic capacitance. The plate counts in design/cdcta_core.spice are the ones it prints. It also prints the plates that CR and CT would need for the design G of 400 uS (30). CR and CT keep 32, which settles G near 426 uS at tt, because 30 plates cost THD at ss devices with bcs passives, -20 C (see the note on the top of the tuning range). The calibrate bench measures the same terms at every corner, so a new set is copied from its tt run when the circuit changes.

`signoff` is a tool this project needs. Only its last line SIGNOFF PASS means signed off; SIGNOFF OPEN means that all that failed is listed in signoff/pending. `make signoff` runs it whole.

## Layout of the repository

| Path | Content |
|---|---|
| design/ | one block a file, hand-written SPICE, and the filter's design point |
| rtl/cal_sar.sv | calibration logic |
| benches/ | sign-off benches (calibrate with its trial and node decks, thd, ripple, step, dac, mismatch, startup, bias_good_samples) and block benches (gm_unit, gm_bias_loop, cdu, supply, tune_dac, replica, replica_droop, strongarm, bias_good) |
| layout/cdcta_core.py | the core's layout script |
| scripts/ | logic build, the time-constant script, the finger merge of the extracted core and the layout picture |
| tests/ | logic testbenches, tests of the scripts and the bench code, planted faults |
| doc/ | design review table, crossing table, design-failure notes and the layout picture (generated by make layout-png) |
| crossings/ | the configuration with the passive crossings, run by hand with `signoff sim` and never by CI |
