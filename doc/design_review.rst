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
     - gm_unit block bench, rows node_resistance_tt, node_resistance and node_resistance_cdu (tt: node 2/3 104.9, node 4 211, node 1 221; ss_cold node 2/3 81); passband and ripple rows
   * - PMOS diode load puts the pair in triode at ss_cold
     - high
     - folded outputs, vcm from a Vgs-tracking replica
     - gm_unit and cdu block benches, rows headroom, headroom_hot_low_supply and cdu_headroom (tt 40.5 mV; ss_cold 24.7 mV and ss 1.08 V 85 C 16.4 mV, open)
   * - Headroom at ss, 1.08 V, 85 C with raised code; SAR walks to the top code
     - high
     - headroom budgeted there; at_limit when the code is 0 or 511
     - logic testbench cases for at_limit (tests/logic); the crossing run is not yet done
   * - Replica offsets integrated as signal
     - high
     - two windows with the step reversed
     - mismatch bench, tau_match row
   * - Mirror matching against excess phase
     - high
     - no mirror in the signal path of a copy
     - gm_unit block bench, rows phase_positive and phase_negative (tt: -2.64 and -0.54 degrees against 0.5, open)
   * - 45 uA tail cannot give 400 uS
     - high
     - 2 x 70 uA tails, DAC of 0.4 to 2.1 times nominal
     - dac bench
   * - Large-signal G at the step against small-signal gm
     - medium
     - smaller step, reversed in the second window
     - cutoff row (tt: 9.91 MHz)
   * - Kickback onto a bare ladder tap
     - high
     - equal capacitors on both comparator inputs
     - strongarm block bench, row kickback (0 % at every corner, peak 0.66 % during the strobe at tt)
   * - Reset and dump currents through ladder taps
     - medium
     - vrst follower, vth segment hung from it, replica dump at vrst
     - replica block bench, row reset_residual at every corner (0.06 % of vth - vrst at tt, 0.05 % at ff_hot, -0.01 % at ss_cold); cutoff row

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
     - still open: the output sinks now mirror the fixed reference (vbs) and the folded sources carry tail plus sink, so a branch keeps about 50 uA at every code, but at the lowest-code crossing (code 127) the pairs' own linear range limits THD to -25.0 dBc
     - thd row at every corner; thd at ss devices with bcs passives, -20 C, in the crossing table, listed in signoff/pending
   * - A top code of 1.35 times the target cannot correct gm that is 35 % low
     - fixed: 8 always-on units in place of 15 and a larger full scale give 0.41 to 1.64 of the target at tt
     - rows range_low and range_high on the dac bench, tune_down and tune_up
   * - Replica droop is 2.5/(G R) of the compared difference, not under 0.3 %
     - held for the plan, still open: 1.74 % at tt, 2.09 % at ss_cold and 1.66 % at ff_hot with the copy's G R of 138 at tt; CR and CT carry one plate less to centre the cutoff meanwhile
     - row replica_droop on the replica_droop block bench, listed in signoff/pending
   * - The input reverses inside the second window, so its settling is integrated
     - already handled: the sequence reverses the input in a dump cycle one cycle ahead of the CT window; the input is within 0.04 % of its final step when the window opens
     - row input_settling on the replica block bench
   * - alterparam and reset draw the mismatch again at every trial
     - wrong: one device's threshold draw is identical over the nine trials and the final .ac (0 uV in both samples of a run at tt)
     - row mismatch_draw on the mismatch bench, every tau_match sample

Review of the first cut
-----------------------

The first cut was measured with short runs at one corner and with the calibrate and thd benches at four crossings. The table gives the fix of each finding and the row that now holds it in CI. Figures are from the schematic, from the sign-off run of commit 0c51dd3 unless a development run is named.

.. list-table::
   :header-rows: 1

   * - Finding
     - Fix
     - Covered by
   * - Ripple 21.6 dB at ss_cold, bias lines follow vdd
     - vcm from a cascoded source of its own, cascode gates from generators referred to their own rail, cascoded CDU class-A sources, the sink line from the ground-referred reference diode
     - ripple row (31.4 to 39.3 dB); row supply_transfer on the supply block bench, split by block (tt: 14.8 uS in all; a development run at tt gave bias 10.5, transconductors 10.5, DAC 5.7, CDU 1.6)
   * - Stopband 34.9 dB at ff_hot, gm1's swing reaches gm4 through the shared bias lines
     - every transconductor takes its tail, sink and source lines through its own RC, outside gm_bias's replica loop
     - stopband row (39.6 dB at ff_hot, 41.0 at tt, 42.3 at ss_cold); rows bias_loop_overshoot and bias_loop_startup on the gm_bias_loop block bench
   * - THD -32.9 dBc at ff_hot, pairs unbalanced and output branches scaled with the code
     - the replica's tail fingers match the unit's (copy DC 6.7 uA to 0.26 uA), output branches on the fixed sink line
     - thd row (-36.9 dBc at tt, -34.5 at ss_cold, -36.0 at ff_hot in the sign-off run of commit 0c51dd3, listed)
   * - Output sinks 14 mV inside triode, G R of node 2/3 45.6
     - cascode gates from stiff fixed-current generators, longer cascodes
     - rows headroom, headroom_hot_low_supply, node_resistance_tt, node_resistance, cdu_headroom; headroom still below 30 mV at ss_cold, ff_hot and ss 1.08 V 85 C, listed
   * - tau_match 2.10 % sigma
     - systematic z offset removed (5.9 uA to 0.2 uA), wider interleaved ladder resistors and larger ladder sources, filter node offsets printed for every sample
     - tau_match row (1.05 % sigma of 30 samples); row cdu_offset on the cdu block bench
   * - Replica decision shifted 2.8 % by the copy's G R
     - open; a common-gate stage after the copy reached G R of 868 at tt, but it moved the calibrated cutoff to 10.74 MHz at tt and 11.60 MHz at ff_hot and was taken out
     - row replica_droop, listed
   * - CT steps 3.2 % of the decision when its window opens
     - open; parking the output on vth in the dump cycle gave -1.2 % together with the common-gate stage, which was taken out
     - row ct_step on the replica block bench, listed
   * - tune_down 31.1 %, tt at code 105
     - range recentred, tt now settles at code 192
     - tune_down, range_low, range_high
   * - The mismatch bench measured at the last trial code
     - the settled code is set before the final .op and .ac
     - tau_match row
   * - Passband -1.61 dB at ss 1.08 V 85 C
     - as for the headroom and G R finding
     - crossing table; row headroom_hot_low_supply
   * - THD -28.2 dBc at the lowest-code crossing
     - output branches on the fixed sink line
     - crossing table
   * - A trial that follows a cycle at code 0 reads low
     - the code moves from one trial to the next on a single edge, three cycles before the CR window
     - logic testbench (one code change a trial, three cycles of settling before int_r); tune_dac block bench prints the tail current error when the CR window opens (0.87 % at tt against 0.5 %, listed; the bench did not finish at ss_cold, so it has no row yet)
