Design review
=============

Review of the plan
------------------

The findings below came from reading the plan before any design work. Each one names the test or run that covers it. Figures are from runs at tt on the schematic unless the row says otherwise.

.. list-table::
   :header-rows: 1

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Uncascoded output copies give G R_node of 7 to 13, passband loss and poor ripple rejection
     - high
     - every copy and the CDU z output cascoded
     - gm_unit block bench, rows node_resistance_tt, node_resistance and node_resistance_cdu (tt: node 2/3 103.3, node 1 221; ss_cold node 2/3 78.6); passband and ripple rows
   * - PMOS diode load puts the pair in triode at ss_cold
     - high
     - folded outputs, vcm from a Vgs-tracking replica
     - gm_unit and cdu block benches, rows headroom, headroom_hot_low_supply, cdu_headroom and cdu_headroom_hot_low_supply (transconductors 30.6 mV at ss_cold and 17.3 mV at ss 1.08 V 85 C, listed; CDU 32.8 and 45.1 mV)
   * - Headroom at ss, 1.08 V, 85 C with raised code; SAR walks to the top code
     - high
     - headroom budgeted there; at_limit when the code is 0 or 511
     - logic testbench cases for at_limit (tests/logic); crossing table (code 384 at ss 1.08 V 85 C)
   * - Replica offsets integrated as signal
     - high
     - two windows with the step reversed
     - mismatch bench, tau_match row
   * - Mirror matching against excess phase
     - high
     - no mirror in the signal path of a copy
     - gm_unit block bench, rows phase_positive and phase_negative (tt: -2.55 and -0.94 degrees against 0.5 on the core's own lines, listed)
   * - 45 uA tail cannot give 400 uS
     - high
     - 2 x 70 uA tails, DAC of 0.4 to 2.1 times nominal
     - dac bench
   * - Large-signal G at the step against small-signal gm
     - medium
     - smaller step, reversed in the second window
     - cutoff row (tt: 9.97 MHz)
   * - Kickback onto a bare ladder tap
     - high
     - equal capacitors on both comparator inputs
     - strongarm block bench, row kickback (0 % at every corner, peak 0.66 % during the strobe at tt)
   * - Reset and dump currents through ladder taps
     - medium
     - vrst follower, vth segment hung from it, replica dump at vrst
     - replica block bench, row reset_residual at every corner (0.05 % of vth - vrst at tt, 0.04 % at ff_hot, -0.01 % at ss_cold); cutoff row

The plan was revised while building. The step is 24.5 mV and vth - vrst is 245 mV (ratio 10), so the replica output stays within 0.35 to 0.60 V at 1.08 V. Each bit takes 7 cycles, with a dump cycle between the windows, and the search ends 98 cycles after rst_n. The code moves from one trial to the next on a single edge, three cycles before the CR window.

Second review of the plan
-------------------------

Five cases were raised from the plan and the specification alone. Each was checked with the shortest run that shows it.

.. list-table::
   :header-rows: 1

   * - Case
     - Outcome
     - Covered by
   * - Output branches run out of current at low codes, because they scale with the tail
     - still open: the output sinks now mirror the fixed reference (vbs) and the folded sources carry tail plus sink, so a branch keeps about 50 uA at every code, and the poly degeneration gives more tail at the same G, but at ss devices with bcs passives, -20 C, THD is -33.8 dBc
     - thd row at every corner; thd at ss devices with bcs passives, -20 C, in the crossing table, listed in signoff/pending
   * - A top code of 1.35 times the target cannot correct gm that is 35 % low
     - 8 always-on units in place of 15 and a larger full scale give 0.50 to 1.41 of the calibrated target at tt, with CR's load outside its plates counted in the target (finding 36); the top is short of 1.54
     - rows range_low and range_high on the dac bench, tune_down and tune_up; range_high is listed
   * - Replica droop is 2.5/(G R) of the compared difference, not under 0.3 %
     - held for the plan, still open after three attempts: 1.50 % at tt, 1.79 % at ss_cold and 1.40 % at ff_hot with the copy's G R of 159 at tt
     - row replica_droop on the replica_droop block bench, listed in signoff/pending
   * - The input reverses inside the second window, so its settling is integrated
     - already handled: the sequence reverses the input in a dump cycle one cycle ahead of the CT window; the input is within 0.04 % of its final step when the window opens
     - row input_settling on the replica block bench
   * - alterparam and reset draw the mismatch again at every trial
     - wrong: one device's threshold draw is identical over the nine trials and the final .ac (0 uV in both samples of a run at tt)
     - row mismatch_draw on the mismatch bench, every tau_match sample

Review of the first cut
-----------------------

The first cut was measured with short runs at one corner and with the calibrate and thd benches at four crossings. The table gives the fix of each finding and the row that now holds it in CI. Figures are from the schematic, from the sign-off run of commit 5b52af6 unless a development run is named.

.. list-table::
   :header-rows: 1

   * - Finding
     - Fix
     - Covered by
   * - Ripple 21.6 dB at ss_cold, bias lines follow vdd
     - vcm from a cascoded source of its own, cascode gates from generators referred to their own rail, cascoded CDU class-A sources, the sink line from the ground-referred reference diode
     - ripple row (34.7 to 44.1 dB); row supply_transfer on the supply block bench, split by block (8.95 uS at tt, 15.0 at ss_cold, 5.55 at ff_hot)
   * - Stopband 34.9 dB at ff_hot, gm1's swing reaches gm4 through the shared bias lines
     - every transconductor takes its tail, sink, source and vcm lines through its own RC, outside gm_bias's replica loop
     - stopband row (45.6 dB at ff_hot, 48.3 at tt, 48.7 at ss_cold); rows bias_loop_overshoot and bias_loop_startup on the gm_bias_loop block bench
   * - THD -32.9 dBc at ff_hot, pairs unbalanced and output branches scaled with the code
     - the replica's tail fingers match the unit's, output branches on the fixed sink line, and a poly degeneration in place of the triode device, whose resistance followed the source nodes (HD2 -42.5 to -52.2 dB in a .dc fit of one unit)
     - thd row (-42.1 dBc at tt, -40.7 at ss_cold, -40.1 at ff_hot)
   * - Output sinks 14 mV inside triode, G R of node 2/3 45.6
     - cascode gates from stiff fixed-current generators, longer and wider cascodes; in the CDU, wider cascodes, its own weak-inversion sink for the class-A gate and a lower-density reference line
     - rows headroom (30.6 mV at ss_cold), node_resistance_tt (103.3), node_resistance, cdu_headroom (32.8 mV at ss_cold) and cdu_headroom_hot_low_supply (45.1 mV); headroom_hot_low_supply 17.3 mV, listed
   * - tau_match 2.10 % sigma
     - systematic z offset removed (5.9 uA to 0.2 uA), wider interleaved ladder resistors and larger ladder sources, filter node offsets printed for every sample
     - tau_match row (0.94 % sigma of 30 samples); row cdu_offset on the cdu block bench
   * - Replica decision shifted 2.8 % by the copy's G R
     - open after three attempts with output stages after the copy; each moved the calibrated cutoff or missed a corner, because a sink below vrst shows only 20 to 90 kohm
     - row replica_droop (1.40 to 1.79 %), listed
   * - CT steps 3.2 % of the decision when its window opens
     - rep_out parked on vth in the dump cycle ahead of the CT window, with a hold current into vth for that cycle so that the ladder does not sag
     - row ct_step on the replica block bench (-0.26 to 0.24 %)
   * - tune_down 31.1 %, tt at code 105
     - range recentred, tt now settles at code 169
     - tune_down, range_low, range_high
   * - The mismatch bench measured at the last trial code
     - the settled code is set before the final .op and .ac
     - tau_match row
   * - Passband -1.61 dB at ss 1.08 V 85 C
     - as for the headroom and G R finding; the passband there is now -1.29 dB at code 384
     - crossing table, listed under crossings
   * - THD -28.2 dBc at ss devices with bcs passives, -20 C
     - output branches on the fixed sink line, poly degeneration
     - crossing table (-33.8 dBc, listed under crossings)
   * - A trial that follows a cycle at code 0 reads low
     - the code moves from one trial to the next on a single edge, three cycles before the CR window, and the tail lines settle within that time
     - logic testbench (one code change a trial, three cycles of settling before int_r); row tail_settling on the tune_dac block bench (0.09 to 0.12 % against 0.5 %)

Cases found while closing the corners
-------------------------------------

.. list-table::
   :header-rows: 1

   * - Case
     - Cause and fix
     - Covered by
   * - The gm_unit bench read -2.64 degrees on the positive copy, but the core's units take vcm through their own RC
     - the bench now feeds each unit through the core's own line cells, which read -3.43 degrees; each unit pumps its own vcm, source and tail lines through Cgs and Cgd, so the vcm lines and vcp carry dense gate capacitance; the rest is the unit's own nodes
     - rows phase_positive and phase_negative (-2.75 and -1.04 degrees at ff_hot), listed after three attempts; row stability (11.3 to 12.0 %, met)
   * - The CDU's n path lags 2.85 degrees at 10 MHz
     - the diode's pole against its gate capacitance and the 0.2 pF of the output copies; a shorter mirror and more current each lost offset or headroom, and a gate resistor gave a lead that does not track the lag over the corners
     - row cdu_phase (-3.25 degrees at ff_hot), listed after three attempts
   * - The trim search of the mismatch bench and cal_sar disagreed by 11 codes at tt on commit 4b3dda1
     - not proven; both settle at code 169 at tt on commit 5b52af6, after the tail lines were made to settle before the CR window
     - a note of its own; row tail_settling; the calibrate and thd benches keep the logic's calibration
   * - Passband -0.80 dB at tt and -1.29 dB at ss 1.08 V 85 C, falling with the code
     - a negative unit's feedback output is 7 to 10 % stronger than its forward output, because the tails turn the sources' common mode into current of one sign in both devices; longer tails gave 6.4 %
     - row copy_asymmetry on the gm_unit block bench (7.05 to 7.27 % in the sign-off run of commit b166dca), listed

Review of the corners landing
-----------------------------

The corners landing met every binding row at the three corners, but by plate counts fitted against terms that the design equations left out. Its review found nine cases (22 to 30), a reading of the repairs added five more (31 to 35), and the repairs' own runs two more (36 and 37). Figures are from the schematic, from the sign-off run named in the README unless a development run is named.

.. list-table::
   :header-rows: 1

   * - Finding
     - Fix
     - Covered by
   * - 22: the replica was driven differentially, so it calibrated a G that no filter copy has (-3.4 % at tt)
     - the replica's input swings between taps above and below vcm while its other gate sits on a vcm line of its own, as every filter unit is driven; the tap below vcm hangs from a copy of the step source through a strong-inversion mirror, because a weak-inversion one raised tau_match to 1.69 % sigma; the positive unit's unused drain got its own folded source, so the pair splits its tail as the negative unit's does
     - rows replica_vs_gm12 and replica_vs_gm34 on the calibrate bench, which hold the replica's reading of each kind of unit to its designed value in the plate rule within 0.5 %
   * - 23: the cutoff was a fit; node time constants were 1.10 to 1.37 times their design values and the response was not Butterworth
     - every term is measured at the settled code by the calibrate bench's node deck (copy gains and phases, node parasitics and losses, the CDU's n path, CR's and CT's loads, the windows' balance); the time-constant script fits the node totals to the Butterworth magnitude with those terms and sets each node's plates as its total less its parasitic capacitance; the ladder's sources and sink mirror are cascoded, so the segment-to-step ratio holds at 10.00 over the corners instead of 9.84 to 9.92
     - rows tau_node1 to tau_node4 (parasitic share of the MIM corner plus half a plate), shape_5mhz, shape_20mhz and group_delay on the calibrate bench; tau_node4 (0.94 % at ss_cold, where CR's larger share of load outside its plates meets the MIM corner) and group_delay (11.7 to 13.3 %, read against the current into the input pin) are listed
   * - 24: 2.1 % of cutoff margin left for the extraction
     - findings 22 and 23 first; the same plate rule applies to the extracted parasitics
     - cutoff rows at the three corners; the extraction is the next step
   * - 25: the copy asymmetry set the passband loss, -1.29 dB at ss 1.08 V 85 C
     - open; a loop in each unit that drove one tail's gate against the input met it (0.03 to 0.24 %) but raised tau_match to 1.99 % sigma and was taken out; a tail cascode did not fit the headroom; a fixed share of the negative copy dumped at its folding node met it (-1.05 to -0.47 %) but took gr_node23 to 89 at tt, and under a longer cascode cost the negative copy 0.7 degree of phase, so neither was kept; the feedback copies' excess is now a measured term of the plate rule, so it no longer moves the cutoff
     - row copy_asymmetry on the gm_unit bench and passband_hot_low_supply on the calibrate bench, both listed
   * - 26: THD -33.8 dBc at ss devices with bcs passives, -20 C
     - the positive unit's folded unused drain balances its pair; no change aimed at the linear range; -35.8 dBc at code 89 in the crossing run of commit 1922c6b
     - crossing table (thd at ss devices with bcs passives, -20 C)
   * - 27: a trial read wrong after the first large code step, because vcp and vbp had not settled
     - seven reset cycles after every code move instead of three; the search ends 134 cycles after rst_n
     - row trial_settling and the line prints on the calibrate bench, listed
   * - 28: the replica's output carried 3.0 uA of DC against 8.8 uA of signal, so CR and CT swung unequally
     - the positive unit's folded unused drain took the DC to 0.9 uA, so CR and CT swing 127 and 93 mV at tt instead of 156 and 65 mV; a hold sized to the draw (8.6 uA) gave a CT step of -0.38 % at ss_cold, so the hold stays at 13 uA, centred against the steering switch's charge
     - prints swing_cr_mv, swing_ct_mv and replica_dc_ua on the calibrate bench; row ct_step on the replica bench
   * - 29: with a slow supply ramp and rst_n released early, the search ran on references that were not up
     - a bias-good detector holds the logic's count until a copy of the reference current is at its full value, and a drop restarts the search
     - rows slow_ramp_code on the startup bench (12 us ramp at tt), hold_lead on the calibrate bench, bias_good_margin, bias_good_rise and bias_good_idle on the bias_good bench; logic testbench cases for the hold
   * - 30: a drawn core would not fit CI on two cores
     - MOS capacitors of four fingers, the default truncation tolerance in the decks that hold the logic, source stepping in the dac bench, a shorter step bench, a bracketed code search in the mismatch and supply benches, and calibrate's trial, response and node decks started from one operating point's node voltages
     - the CPU time of the whole run in the closing note; the run-time note
   * - 31: a passive lead cannot track the copies' lag over the corners
     - no lead; the lag that stays enters the node totals from its measured value
     - rows tau_node1 to tau_node4 and cutoff at the three corners
   * - 32: the tail serves asymmetry, phase and headroom at once, and the replica, asymmetry and plate parts move the cutoff together
     - the tail kept as it was (a cascode needs 0.15 V, a longer tail gains little, and the loop cost tau_match); the replica and plate parts landed together
     - as for findings 22, 23 and 25
   * - 33: node 1 holds about 25 % non-MIM capacitance, so a flat time-constant row fails while the cutoff holds
     - each node's row is its parasitic share times the 10 % MIM corner plus half a plate
     - rows tau_node1 to tau_node4
   * - 34: a supply detector spreads 0.1 V, and a counting hold over a 100 us ramp exceeds the settle row
     - the detector sees the reference current, and the settle count starts at rst_n once the hold is released
     - rows hold_lead, settle and slow_ramp_code
   * - 35: the schematic run could not take the added cases within 60 CPU-minutes
     - cheaper benches, as for finding 30
     - the CPU time of the whole run in the closing note
   * - 36: the dac bench took its target from CR's plates alone, so it read the tuning range 8.5 % wider than the calibration has
     - the bench hangs the switch block and the comparator on CR as in CR's window and reads the capacitance at rep_out (4.30 pF at tt, against 4.31 pF from the calibrate bench's node deck)
     - rows tune_down, tune_up, range_low and range_high on the dac bench; range_high (1.41 at tt) is listed
   * - 37: the replica's 44 mV input reversal kicked its own vcm line, so 0.30 % of the step was left when the CT window opened
     - the replica unit's line keeps the filter lines' capacitors with a quarter of their resistor; the bench samples the input before the window's edge and prints the edge beside it
     - row input_settling on the replica bench

Review of the drawn core
------------------------

The drawn core was checked by its own configuration (DRC, LVS, extraction and the core bench) and by the whole-circuit benches on its extraction. Figures are from development runs at tt unless the row says otherwise, with the commands in the notes named.

.. list-table::
   :header-rows: 1

   * - Finding
     - Fix
     - Covered by
   * - 38: the drawn wiring is 5 to 13 % of each node's plates, against estimates of 15 to 40 fF
     - terms measured on the extraction and the plate rule applied to them (17, 58, 91 and 88 plates)
     - rows cutoff, tau_node1 to tau_node4 on the extracted core; wiring rows of the core's configuration (note on what extraction moved)
   * - 39: the tracks of n1 and n2 coupled by 37 fF along the channel
     - vss shields between the filter nodes' tracks
     - wiring rows of the core's configuration; the extraction bench prints each node's total
   * - 40: load on the PMOS source lines let the supply into the folded sources (ripple 25.0 dB, 51.9 uS)
     - the lines' plates with their bottom plate on vdd, and vdd shields around their tracks (32.0 dB, 24.3 uS)
     - rows ripple and supply_transfer on the extracted core (note on the supply path through the source lines)
   * - 41: one device a finger made the whole-circuit benches 3.1 times slower, and wider fingers cost the cascodes their headroom at ff_hot
     - the extracted netlist with each device's fingers merged, and the tuned finger counts kept
     - the CPU time of the whole run in the closing note; row headroom
   * - 42: KLU stalled the extracted core's supply ramp and aborts on nodesets
     - Sparse in every deck
     - every bench of the sign-off run
   * - 43: a via left out in the core's routing
     - none needed; LVS of the core's configuration finds the split net
     - the planted layout fault core_n1_via_missing

Cases found after the drawn core
--------------------------------

.. list-table::
   :header-rows: 1

   * - Finding
     - Fix
     - Covered by
   * - 44: with mismatch, bias_good sat near the buffer's threshold at 1.08 V (8 of 30 samples low at ss_cold)
     - matched long units, a 3/4 trip with hysteresis, two inverters
     - rows bias_good_low and bias_good_low_hot_low_supply
