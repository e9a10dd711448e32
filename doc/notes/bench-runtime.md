# Bench run time

Almost all of a bench's CPU time is device evaluation. In one operating point of the whole circuit at tt the matrix load took 1.68 s of 1.82 s, and factorisation and solve took 0.12 s. A bench costs what its Newton iterations cost, which is the time points of its transients times their iterations, plus the iterations of every operating point. The extracted core multiplies the cost of each iteration (2.4 to 3 times with every finger a device), so the same cuts carry over to the extracted runs.

We cut iterations in three places and kept the circuit, the corners, the stimulus, the sample count and every row:

- The default truncation tolerance in the decks that hold the logic (calibrate, thd, ripple).
- Operating points without the direct iteration in the dac, supply and mismatch benches.
- A shorter flat base in the step bench.

The MOS capacitors of the vcm lines (xmv in gm_vcm_line) and of vcp (xmvcp) now have 4 fingers instead of 40. This changes nothing in the schematic's run time, where a device is one instance whatever its finger count, but it takes 216 of the core's 990 fingers out of the extracted netlist (36 from each of the five vcm lines and from vcp).

## Truncation tolerance

ngspice cuts trtol from 7 to 1 in every deck that holds XSPICE devices ("Reducing trtol to 1 for xspice 'A' devices"), which makes its truncation error check seven times tighter. The calibrate transient, thd and ripple hold the logic's bridges and d_cosim, and no other deck does. `set xtrtol=7` in the [spice] init of the configuration sets trtol back to its default in those decks. With reltol at 1e-4 the check is still ten times tighter than ngspice's defaults.

At tt this took the calibrate transient from 22,922 to 13,694 time points and from 72,305 to 45,864 iterations, and the thd transient from 19,388 to 12,813 time points. Most of the points that remain follow the clock and phase edges, each a breakpoint after which the step restarts small. The 2 ns maximum step still bounds the tone windows.

## Operating points

The direct Newton iteration never converges on the whole circuit (tried up to 1,000 iterations), so every operating point falls back to dynamic gmin stepping, which took 978 to 1,078 iterations at tt. Source stepping reaches the same point in 354 to 455. Every analysis starts its operating point from scratch, and the dac bench takes 42 of them a run.

The dac bench ran `optran 0 0 1 0 0 0` for a while (no direct iteration, no gmin stepping, source stepping, and no transient fallback, so that a failed operating point stops the run). Source stepping then failed at ss_cold on a version of the units with a tail gate loop, and the bench went back to gmin stepping without the direct iteration (`option noopiter`).

On the step bench's operating point at tt the two methods agree to 21 nV on every filter node and to 2e-7 of the output current. Source stepping leaves the comparator's SR latch at its metastable point (q = qb = 0.594 V, against 1.2 V and 0 V from gmin stepping). The dac deck's comparator only loads CR and is never strobed. A deck that starts a transient with the comparator in it must hold q and qb with `.ic`, which a transient's operating point keeps and releases at time zero.

Source stepping is not robust everywhere, so every other bench keeps gmin stepping. It failed on the supply bench's first operating point at ss_cold and on every operating point of the tune_dac bench, whose behavioural sources decode the code with floor(). The supply bench only skips the direct iteration (`option noopiter`), which saves about 100 iterations an operating point.

## Step bench

The step now comes at 10 ns instead of 0.3 us, and the base is averaged over the first 9 ns. The circuit starts from its operating point and stays flat, so the base, peak and final value read the same. The windows after the step keep their length, because the 10 nF input coupling droops by about 0.1 % a microsecond and the final value must be taken at the same delay. The transient is 1.51 us at 0.2 ns instead of 1.8 us, 16 % fewer time points.

## Figures before and after

Every pair below was run on one netlist, the design of commit 0321ada copied aside with its benches. The finger counts were compared on a second copy that differs only in them. Commands are `signoff sim CONFIG BENCH --corner CORNER -j 1`, with `--samples 30` for mismatch, on configurations outside the project that list the copied netlist and each version of the benches. Every figure is schematic.

| Bench | Corner | Figures | Before | After |
|---|---|---|---|---|
| thd | tt | code; gain_db; thd_dbc | 169; -0.8062; -42.105 | same |
| thd | ss_cold | code; gain_db; thd_dbc | 203; -0.9202; -40.705 | same |
| ripple | tt | code; output_ua; ripple_ua; rejection_db | 169; 18.227; 0.19224; 39.538 | same |
| ripple | ff_hot | code; output_ua; ripple_ua; rejection_db | 152; 19.024; 0.11855; 44.108 | same |
| calibrate | tt | code; settle_cycles; fc_mhz; fc_uncal_mhz; gain_1mhz_db; atten_40mhz_db; power_mw | 169; 98; 9.9665; 11.67; -0.7969; 48.316; 2.5081 | same |
| calibrate | ss_cold | code; settle_cycles; fc_mhz; gain_1mhz_db; atten_40mhz_db; power_mw | 203; 98; 9.8513; -0.9015; 48.709; 2.2139 | same |
| calibrate | ff_hot | code; settle_cycles; fc_mhz; gain_1mhz_db; atten_40mhz_db; power_mw | 152; 98; 10.281; -0.4973; 45.57; 2.858 | same |
| step | tt | overshoot at codes 0, 256, 511 | 8.0351, 11.605, 10.601 | same |
| dac | tt | step_max_pct; tune_down_pct; tune_up_pct | 1.1035; 50.869; 64.030 | 1.1034; 50.869; 64.030 |
| dac | ss_cold | step_max_pct; tune_down_pct; tune_up_pct | 1.1232; 54.648; 50.973 | same |
| dac | ff_hot | step_max_pct; tune_down_pct; tune_up_pct | 1.0844; 47.813; 73.956 | 1.0842; 47.813; 73.956 |
| supply | ss_cold | code; y_total_us; y_rest_us | 165; 15.016; 0.4596 | 165; 15.016; 0.45959 |
| mismatch, 30 samples | tt | tau_match (sigma) | 0.9447 % | 0.9447 % (bench unchanged) |

The walk of the calibration (the code under trial at every strobe) was the same in every calibrate pair.

MOS capacitors of 4 fingers against 40, gm_unit bench. The second value of each cell is at the row's crossing of 85 C and 1.08 V.

| Corner | gr_node23 | gr_node1 | phase_pos_deg | phase_neg_deg | copy_asymmetry_pct |
|---|---|---|---|---|---|
| tt, 40 fingers | 103.34, 80.049 | 221.37, 202.23 | -2.5541, -2.8073 | -0.94485, -1.1032 | 7.0745, 8.4044 |
| tt, 4 fingers | 103.34, 80.049 | 221.37, 202.23 | -2.5506, -2.8028 | -0.94193, -1.0996 | 7.0746, 8.4047 |
| ss_cold, 40 fingers | 78.601, 59.154 | 251.39, 233.79 | -2.4229, -2.8076 | -0.88411, -1.0475 | 7.0531, 9.9467 |
| ss_cold, 4 fingers | 78.601, 59.146 | 251.39, 233.79 | -2.4200, -2.8034 | -0.88170, -1.0442 | 7.0532, 9.9470 |
| ff_hot, 40 fingers | 106.23, 83.678 | 173.26, 168.77 | -2.7461, -2.8494 | -1.0355, -1.1189 | 7.2736, 7.5441 |
| ff_hot, 4 fingers | 106.23, 83.658 | 173.25, 168.76 | -2.7418, -2.8447 | -1.0320, -1.1151 | 7.2741, 7.5447 |

Headroom moved by at most 1 uV. The calibrate bench at tt kept code 169 and read fc_mhz 9.9655 against 9.9665, gain_1mhz_db -0.7970 against -0.7969 and atten_40mhz_db 48.317 against 48.316. The finished benches on the design with 4 fingers (`signoff sim signoff/causal_trim.toml BENCH --corner tt -j 1`) read 11.600 % overshoot against 11.605 %, and thd at code 169 -0.8064 dB gain and -42.104 dBc against -0.8062 dB and -42.105 dBc.

## CPU time

CPU seconds are user time of one `signoff sim ... -j 1` at tt. The calibrate, thd, ripple, step and dac pairs were run one after the other with the same load, and the supply pair at ss_cold. Other runs on the shared machine moved the user time of one deck by up to 1.8 times between runs, so the iteration counts above are the firmer measure.

| Bench | Runs in the whole run | CPU s before | CPU s after |
|---|---|---|---|
| calibrate | 3 | 157 | 102 |
| thd | 3 | 176 | 105 |
| ripple | 3 | 167 | 106 |
| step | 3 | 121 | 108 |
| dac | 6 (3 corners, and the planted fault at each) | 60 | 15 |
| supply | 3 | 162 | 152 |
| mismatch | 30 samples | 1,832 in all | unchanged |
| gm_unit, both runs at tt | 3 | 15 | unchanged |
| cdu, both runs at tt | 3 | 4 | unchanged |
| replica | 3 | 80 | unchanged |
| replica_droop | 3 | 47 | unchanged |
| strongarm | 3 | 21 | unchanged |
| gm_bias_loop | 3 | 27 | unchanged |
| tune_dac | 3 | 35 | unchanged |

`make test` took 1.8 CPU seconds.

## Whole run

Summed over its runs, with every bench at each corner costing what it cost at tt, the table gives 87.1 CPU-minutes before and 72.1 after on this machine, a ratio of 0.83. The whole .ci/run at commit 0321ada took 77 CPU-minutes, so we estimate about 64 CPU-minutes now on the schematic.

The cases added in this round are not built yet. We estimate them at about 8 CPU-minutes on the same scale: a slow-ramp calibration at each corner (3 calibrate transients), each trial from its own operating point at each corner (27 operating points and short transients), and the passband at ss 1.08 V 85 C (one calibrate run). That gives about 72 CPU-minutes, just over the 70 aimed at. With the extracted core at 2.7 times (4-finger capacitors) on the benches that hold it, which is nearly all of them, the run would take about 190 CPU-minutes, over the 180 allowed.

The mismatch run is now 42 % of the whole (30.5 of 72.1 CPU-minutes), and it is the next place to cut. Its samples spend about a third of their time in 12 operating points and the rest in 9 short trial transients.

## Attempts that did not work

1. KLU as the linear solver for every bench (`option klu`). The operating points converged this time, with one singular-matrix warning on an rppd's internal node before gmin stepping completed. The step bench took 127 s against 127 s with the same figures, and the thd bench had not finished after 534 s against 178 s and was stopped. The solver is about 7 % of an iteration here, so there is little to win. Not used.
2. Source stepping in the mismatch bench, with the latch held by `.ic`. A sample took 49 s against 61 s, but in sample 20 the last trial (code 165) flipped and the code came out 164. tau_match read 0.9569 % against 0.9447 %. Every other sample kept its trials, and their ratio errors moved by at most 0.005 %. The flipped trial sat within a few microvolts of its threshold, but the figure got worse, so the bench keeps gmin stepping.
3. Source stepping in the step bench, with the latch held by `.ic`. The base at code 0 moved from 2.9891 to 2.9898 uA and the overshoot at code 0 from 8.0351 to 8.0361 %, to save three operating points among 27,000 time points. Taken out.
4. Source stepping in the tune_dac bench. It failed on every operating point, and the transient fallback gave dac_error_max_pct 69.996 against 0.0079. Taken out.
5. Source stepping in the supply bench. At tt it gave the same figures, but at ss_cold the first operating point failed. Replaced by `option noopiter`.
6. A 4 ns maximum step in thd with xtrtol at 7. The gain read -0.8066 dB against -0.8062 dB for about 4 % less time. Taken out.
7. A 4 ns maximum step in the calibrate transient. The same figures at tt, and no saving could be shown under the machine's load. Not kept.
8. A 10 ns maximum step in the mismatch trials (with source stepping). The same codes and ratio errors in 94 s against 95 s, because the truncation error already sets the step there. Not kept.
9. thd and ripple from one calibrated transient. The tool names every figure by its bench (thd.thd_dbc, ripple.rejection_db), runs each bench's own deck, and lets benches share no results, so the two rows need two transients. The thd deck is the ripple deck without its last 3 us.

## Earlier round

The first round, on commit 4b3dda1, cut time points that no figure needs:

- mismatch. The trial search moved into benches/code_search.inc, which the step and dac benches also use to set their codes. Each trial runs with a 5 ns maximum step under truncation error control instead of a forced 0.2 ns, and stops at 191 ns, 30 ns into the strobe and ahead of its falling edge. The comparator is read at 190 ns. It decides within 10 ns at every corner and crossing.
- thd and ripple. The maximum step is 2 ns, and the clock stops after 120 cycles, well after done at cycle 104, because the gated logic takes no further edge. THD is taken over 8 to 10 us. Ripple is taken over 8 to 10 us clean and 11 to 13 us with the ripple on from 10 us.
- step. The step came at 0.3 us instead of 1 us, and the run starts from its operating point. The 0.2 ns step stays, because a 1 ns step read 15.653 % against 15.472 % at code 511 on that design, and 0.3 ns saved no CPU time.
- calibrate. The search transient runs with a 2 ns maximum step. Its clock keeps running, because the idle power includes the clock buffer.

Note that `source` in ngspice 45 loads a file as a new circuit, so the shared script is pulled into each control block with `.include`. Its interface is the vector code, the vector search_bits, the variable code_source (the prefix of the nine code sources) and, for the mismatch bench alone, the variable probe.

Two attempts of that round did not work. The thd and ripple benches at the code of a bench-source search landed on code 181 against the logic's 192 (THD -38.685 dBc). The dac bench with one nested dc sweep a code returned one point a code on a later design and printed nothing.

## Searches and warm starts

Three more cuts came with the cutoff by construction, again with the circuit, corners, samples and rows kept:

- The mismatch bench brackets each sample's threshold from code 140, near the samples' codes at tt, in steps that double from 2, then halves the bracket. It ends on the largest code whose trial reads low, which is the logic's code whenever the decision rises with the code, in about five trials instead of nine. The node offsets are read from the first point of the trial that set the code, which starts from that code's operating point, instead of from one more operating point.
- The supply bench's search places each trial by a secant through the last two inside the bracket that the trials have left, and halves the bracket from the sixth trial on. At tt it took 5 trials instead of 9, to the same code (115) and the same figures (y_total_us 8.3659, y_rest_us 0.39193), on commit 33e7c26 with and without the change.
- The calibrate bench finds one operating point at the settled code by gmin stepping, writes its node voltages, and starts its trial, response and node decks from them as nodesets. At tt on commit 33e7c26 every printed figure agreed within 1e-4 of its value without the nodesets, and the three decks took 67 s against 82 s.

The mismatch bench's new search gave tau_match 0.940 % sigma over 30 samples at tt on commit 3008762; the old search was not rerun on that netlist.

## CPU time by bench

The whole .ci/run of commit b9d26f4 took 73 CPU-minutes of user time and 14.2 minutes on 8 cores, and that of 885cefa, whose benches differ only in how they are written, 84 and 16.5. That of fc8ba08, with the same benches but for the group delay's reference, took 79 and 15.1, and that of 9ba9402, before the dac bench hung CR's loads on CR, 72 and 14.5. The split below comes from sampling each ngspice process's CPU time every 3 s during the runs of fc8ba08 and b9d26f4, so it leaves out the Python benches' own time and the build and tests.

| Bench | CPU minutes, fc8ba08 | CPU minutes, b9d26f4 |
|---|---|---|
| mismatch | 20.5 | 17.6 |
| calibrate | 13.2 | 11.7 |
| dac | 6.7 | 6.6 |
| ripple | 6.4 | 6.0 |
| thd | 6.1 | 5.7 |
| startup | 5.5 | 5.4 (one run, the slowest) |
| step | 5.4 | 5.0 |
| supply | 4.8 | 4.0 |
| replica | 2.7 | 2.5 |
| replica_droop | 1.8 | 1.8 |
| the other block benches | 3.5 | 3.4 |

Run alone at ss_cold, the dac bench takes 66 s with CR's loads hung on CR (59 s without the comparator). A process's CPU time also grows with the load on the other cores, so the same bench reads differently from run to run. The aim of 70 CPU-minutes is not met.

## The extracted core
Magic writes every finger as its own device, 838 MOS fingers for the core's 124 MOS devices. On that netlist the step bench took 386 s at tt against 124 s on the schematic (3.1 times). We tried three cuts:

- Fewer, wider fingers in the units and gm_bias (591 fingers). The step bench took 234 s with KLU, but the NMOS cascodes lost their headroom at ff_hot (7.8 mV against 30), because the finger width moves the device model, and the finger counts went back.
- KLU, which saved 19 % on the step bench. It stalled on the calibrate and ripple transients of a later extraction, whose supply ramp had not reached 300 ns after 500 s (8 s with Sparse), and nodesets abort it outright (it cannot place one on a node of the logic's bridges). Every deck uses Sparse.
- Merged fingers. scripts/merge_fingers.py writes Magic's netlist with the fingers of each device (same model, nets, length and finger width) merged into one device of the summed width, junction areas and perimeters, which is how the kit's model takes a multi-finger device when the extractor gives its areas. It keeps every wire capacitance and every plate, so it matches the schematic as Magic's netlist does. The step bench took 220 s against 403 s on Magic's netlist in the same run of four benches (tt, both on the design with wider fingers). The overshoot read 10.36 % against 10.68 %, because the model's finger-count terms see eight fingers in one device rather than eight single ones.

The first clean-clone run on the extracted core with merged fingers took 22.5 minutes and 119 CPU-minutes of user time. Sampled every 3 s, mismatch took 38.4 CPU-minutes, calibrate 17.9, ripple 9.6, dac 9.4 (with the planted fault's run), thd 8.7, step 7.6, startup 7.3 and supply 5.9. The mismatch search now starts at code 160, the middle of the samples' codes on the extraction, which took 9 to 11 trials a sample from code 140.

## The run with the bias_good_samples bench

The clean-clone run of commit 8eeadc9 took 46.2 minutes on 8 cores and 232.6 CPU-minutes of user time. That machine is slower than the one of the runs above: the strongarm bench alone at tt took 41.7 and 45.8 s of user time on it, against 21 s in the table of cuts, and gm_bias_loop 61 s against 27 s. Sampled every 3 s, mismatch took 49.1 CPU-minutes, calibrate 37.1, bias_good_samples 19.4, ripple 17.9, startup 16.9, thd 16.8, step 15.5, supply 10.3, dac 9.2 with 6.5 more for the planted fault's runs, and replica 8.5. The slowest single run was the startup bench's slow ramp at tt (10.8 CPU-minutes).

The bias_good_samples bench makes 120 runs, one operating point each swept up to the corner's supply. About two thirds of a run is the first operating point, which gmin stepping finds in some 1,600 iterations. Source stepping alone took 32 s against 12 s for the same sample, so the bench keeps gmin stepping. Neither the aim of 30 minutes nor the 180 CPU-minutes of a two-core machine within CI's time was met on this machine.
