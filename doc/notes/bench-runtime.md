# Bench run time

The sign-off run spent about 259 CPU-minutes in ngspice, two thirds of it in the mismatch, ripple and thd benches. Those benches spent most of their time on time points that the figures do not need: a maximum step forced down to the print step, a strobe phase simulated past its decision, a clock toggling for microseconds after the logic had stopped, and windows longer than the settled waveform needs. We cut those and kept every figure, the circuit, the corners and the stimulus levels.

## Changes

- mismatch. The trial search moved into benches/code_search.inc, which the step and dac benches also use to set their codes. Each trial runs with a 5 ns maximum step under LTE control instead of a forced 0.2 ns, and stops at 191 ns, 30 ns into the strobe and ahead of the strobe's falling edge. The comparator is read at 190 ns. It decides within 10 ns at every corner and crossing, and in every trial we printed it read the same at 180 ns as at 205 ns.
- thd and ripple. The calibration still runs through cal_sar.sv. The maximum step is 2 ns, and the clock stops after 120 cycles, well after done at cycle 104, because the gated logic takes no further edge and each clock edge costs about 25 time points. The clock buffer and the logic share nothing with the filter but the ideal supply. The tone still starts at 7 us. THD is taken over 8 to 10 us. Ripple is taken over 8 to 10 us clean and 11 to 13 us with the ripple on from 10 us, which keeps the phase between tone and ripple of the earlier bench.
- step. The step comes at 0.3 us instead of 1 us, and every window moves with it. The run starts from its operating point, so the base is flat from the start. The 0.2 ns step stays (see the attempts below).
- dac. Only the code setting moved into the shared script. Its cost is unchanged (see the attempts below).
- calibrate. The search transient runs with a 2 ns maximum step. Its clock keeps running, because the idle power includes the clock buffer.

Note that `source` in ngspice 45 loads a file as a new circuit, so the shared script is pulled into each control block with `.include` instead. Its interface is the vector code, the vector search_bits, the variable code_source (the prefix of the nine code sources) and, for the mismatch bench alone, the variable probe.

## Why the figures hold

Every pair below was run on one netlist, so that changes to the circuits during the work could not enter the comparison. That is the design of commit 4b3dda1 copied aside, except for the dac row, which was run on the later working design. CPU seconds are user time of `signoff sim ... -j 1` on the shared machine, where the load from other runs moves them by up to 20 %.

| Bench | Corner | Figure | Before | After | CPU s before | CPU s after |
|---|---|---|---|---|---|---|
| mismatch, 2 samples | tt | code; ratio_error_pct | 182, 168; -1.85175, -2.05688 | same | 283 | 214 |
| mismatch, 2 samples | ss_cold | code; ratio_error_pct | 217, 200; -2.30812, -2.07358 | same | 366 | 206 |
| thd | tt | thd_dbc; gain_db | -36.891; -0.6906 | -36.882; -0.6906 | 497 | 288 |
| thd | ss_cold | thd_dbc; gain_db | -34.462; -0.7954 | -34.453; -0.7954 | 620 | 302 |
| ripple | tt | rejection_db; output_ua | 35.489; 18.471 | 35.487; 18.471 | 633 | 305 |
| ripple | ss_cold | rejection_db; output_ua | 31.404; 18.250 | 31.403; 18.250 | 680 | 305 |
| step | tt | overshoot at codes 0, 256, 511 | 8.4416, 14.260, 15.472 | same | 285 | 209 |
| dac | tt | step_max_pct; tune_down_pct; tune_up_pct | 1.1035; 50.869; 64.030 | same | 139 | 104 (same analyses, so the difference is load) |
| calibrate | tt | code; settle_cycles; fc_mhz; gain_1mhz_db; power_mw | 192; 98; 9.9726; -0.679; 2.2059 | same | 404 | 297 |

- The compared voltage V(CR) - V(CT) at each mismatch trial's strobe moved by 5 to 16 uV, against 0.54 mV a code and a nearest trial 0.1 mV from its decision.
- THD moves by 0.01 dB because the window is earlier and the second harmonic still creeps by about 0.003 dB a microsecond. The gain does not move.
- The ripple figure is the same with the disturbed window 1 us or 3 us after the ripple starts (35.489 and 35.492 dB at tt).

## Attempts

1. Step bench with a 1 ns maximum step: overshoot 8.450, 14.356 and 15.653 % (tt), against 8.4416, 14.260 and 15.472 %, in a quarter of the time. Taken out, because the row sits at its limit and 0.18 % is too much of that.
2. Step bench with a 0.3 ns maximum step: 15.483 % at code 511 (tt), a third fewer time points but no less CPU time. Taken out.
3. thd and ripple with the code found by the bench-source search of the mismatch bench and the tone run from the operating point at that code: 99 and 125 CPU seconds at tt, but the code came out 181 against the logic's 192, and THD read -38.685 dBc. Taken out (see the note on the trim search against the logic's calibration).
4. dac bench with one nested dc sweep of the replica inputs a code (four points from one operating point) in place of two operating points: the same figures on the copied netlist (tune_up_pct 64.010 against 64.011) in 73 s against 132 s, but on the design as changed later the sweep returned a single point at every code and the bench printed nothing. The sweep most likely stops because its end value, rounded through a string, falls just short of the start plus the step. Taken out.
5. KLU as the linear solver for the whole circuit: its operating point ran into singular matrices and failed gmin stepping. Not used.

## Commands

The pairs were run as `signoff sim CONFIG BENCH --corner CORNER -j 1`, with `--samples 2` for mismatch, on a configuration outside the project that lists the copied netlist and both versions of each bench. The finished benches were then run once each on the working design with `signoff sim signoff/causal_trim.toml BENCH --corner tt -j 1`.
