Design review
=============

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
     - gm_unit block bench prints G R per node (tt: node 2/3 45.6, node 4 91.6, node 1 170, below the 100 budget on nodes 2 to 4, open); passband and ripple rows
   * - PMOS diode load puts the pair in triode at ss_cold
     - high
     - folded outputs, vcm from a Vgs-tracking replica
     - gm_unit block bench prints Vds - Vdsat of every saturated device (tt: worst -17 mV on the output sinks, open)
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
     - gm_unit block bench prints each copy's phase at 10 MHz (tt: -2.0 and -1.0 degrees, above the 0.5 degree budget, open)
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
     - strongarm block bench prints the differential kickback
   * - Reset and dump currents through ladder taps
     - medium
     - vrst follower, vth segment hung from it, replica dump at vrst
     - replica block bench, row reset_residual at every corner (0.39 % of vth - vrst at tt and ff_hot, 0.24 % at ss_cold, against 0.3 %, open); cutoff row

The plan was revised while building. The step is 24.5 mV and vth - vrst is 245 mV (ratio 10), so the replica output stays within 0.35 to 0.60 V at 1.08 V. Each bit takes 7 cycles, with a dump cycle between the windows, and the search ends 98 cycles after rst_n.
