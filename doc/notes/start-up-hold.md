# Start-up hold

The calibration now waits for the references. A bias-good detector (design/bias_good.spice) sees a copy of the reference current at its full value and drives the logic's bias_good input through a kit buffer, as the other logic inputs are driven. The logic counts its 32 settling cycles only while bias_good is high and starts the search after them.

## Design

The detector hangs on vbs through a 10 kohm and 0.15 pF filter of its own and draws 28 to 36 uA. It has three parts:

- A test branch, in which a copy of the reference current (16 units of 0.75/3 um) pulls its current through a PMOS diode of 16/11.5 um. The diode takes more supply than any reference branch, so the branch carries its full current only once every reference is up.
- A current comparator, in which a mirror of the test current works against 12 units from vbs. The output rises once the test current passes 3/4 of its full value. Two of the sink's units are then switched out, so it falls back only at 5/8. A weak long NMOS holds the comparator low when no reference current flows.
- Two inverters, which drive the kit buffer with rail levels.

The logic synchronises bias_good with two flip-flops that share the reset synchroniser's asynchronous reset. A bias_good that is already high therefore arrives on the same edge as the reset release, and the normal sequence keeps its length from rst_n to done (98 cycles when the hold was added, 134 since the settling cycles of the note on trials on settled bias). If bias_good falls before done, the logic goes back to the start of the count with the reset code and phases, and the search restarts once it is high again. After done the clock is stopped, so a later drop is not seen and only rst_n starts a new search.

`make test` runs the logic cases for the hold: bias_good low for 2,000 cycles after rst_n (as over a 100 us ramp), a release 57 cycles late, and drops of one and three cycles during the count, in mid-search and at the last trial. The reset test holds bias_good unknown through the reset and low for 60 cycles after it, and sees no unknown output.

## Cause

Without a hold, the logic starts as soon as the buffered rst_n and clock reach the bridges' threshold, near 0.6 V of supply. With a slow ramp the whole search then runs on references that are not up. On the design without the hold (commit 0321ada), calibrate's transient with rst_n at 1.5 us and a longer ramp gave at tt (a scratch command bench that set t_ramp after the stimulus and called the calibrate bench's transient, not kept):

| Ramp | Settled code | Trials |
|---|---|---|
| 1 us (normal bench) | 169 | 256, 128, 192, 160, 176, 168, 172, 170, 169 |
| 10 us | 192 | 256, 128, 192, 224, 208, 200, 196, 194, 193 |
| 12 us | 256 | 256, 384, 320, 288, 272, 264, 260, 258, 257 |
| 15 us | 256 | same as 12 us |
| 20 us | 256 | same as 12 us |
| 40 us | 448 | 256, 384, 448, 480, 464, 456, 452, 450, 449 |

Code 256 gives 11.67 MHz at tt, outside the specification's 5 %. At 10 us the error is 23 codes, inside it. 12 us is therefore the startup bench's slow ramp. The design review of the corners landing (finding 29) saw code 511 with a 100 us ramp.

## Figures

Detector bench (`signoff sim signoff/causal_trim.toml bias_good -j 4`, schematic). The supply is ramped over 20 us with the references, the DAC at code 256 and the core. The references are the step (tap_hi - vcm), the segment (vth - vrst), vcm and the tail line, and each is taken as up once it stays within 1 % of its value at 1.08 V.

| Corner | bias_good rises at | References up at | Margin | Current |
|---|---|---|---|---|
| tt | 0.973 V | 0.917 V | 56.0 mV | 32.4 uA |
| ss_cold | 0.962 V | 0.904 V | 58.4 mV | 28.3 uA |
| ff_hot | 0.980 V | 0.936 V | 43.8 mV | 36.1 uA |
| ss, 1.08 V, 85 C | 1.050 V | 0.973 V | 77.5 mV | 28.0 uA |
| ff, 1.32 V, -20 C | 0.904 V | 0.896 V | 8.1 mV | 36.1 uA |

The last two rows were run with `--corner ss_cold --at temp=85` and `--corner ff_hot --at temp=-20`. A second detector with no reference current stays below 0.3 mV from 0.4 V of supply on. Below about 0.4 V every gate is under threshold and the buffer's output is not defined, but no logic runs there. The bias_good_samples bench holds the same detector over 30 mismatch samples at each corner and at ss, 1.08 V, 85 C (note on bias-good read low with device mismatch).

The hold does not lengthen the normal sequence, because bias_good rises ahead of the reset release. Calibrate bench in the sign-off run of commit 8eeadc9 (extracted core):

| Corner | Code | Cycles | fc | Power | bias_good ahead of rst_n |
|---|---|---|---|---|---|
| tt | 164 | 134 | 9.983 MHz | 3.138 mW | 571 ns |
| ss_cold | 194 | 134 | 9.852 MHz | 2.765 mW | 545 ns |
| ff_hot | 150 | 134 | 10.244 MHz | 3.581 mW | 653 ns |

The supply bench's whole-IP transfer in the same run is 24.0, 20.4 and 25.9 uS at tt, ss_cold and ff_hot. The detector takes vbs through a 10 kohm and 0.15 pF filter of its own, because tapping vbs directly had raised the transfer at tt when the hold was added.

## Slow ramps

The startup bench (`signoff sim signoff/causal_trim.toml startup --corner tt -j 1`) runs the normal calibration and a 12 us ramp with rst_n released at 1.5 us. In the sign-off run of commit 8eeadc9 both land on code 164 at tt. bias_good rises at 0.977 V of the slow ramp, and the slow ramp is done 300 cycles after rst_n.

The hold keeps the search off starved references, but with a slow ramp the search then runs close to the supply at which bias_good rises, and the code is the one that belongs to that supply. The calibration itself moves with the supply: at tt with a steady 1.08 V it settles at 192 and 10.19 MHz (`--at vdd=1.08`), against 169 and 9.97 MHz at 1.2 V. Single runs at tt outside CI on the first detector, before the settling cycles, through a scratch command bench that called the startup bench's slow case with a longer ramp (not kept):

| Ramp | bias_good rises at | Code | Trials |
|---|---|---|---|
| 12 us | 0.989 V | 169 | as the normal calibration |
| 20 us | 0.987 V | 169 | as the normal calibration |
| 40 us | 0.985 V | 192 | 256, 128, 192, 224, 208, 200, 196, 194, 193 |
| 100 us | 0.984 V | 192 | 256, 128, 192, 224, 208, 200, 196, 194, 193 |

Code 192 gives 10.46 MHz at 1.2 V and tt (.ac of the calibrate bench at that code), inside the specification by 37 kHz. On that design the 20 us ramp was the slowest shown to land on the undisturbed code. The longer ramps were not rerun on the present detector. For that code with a slower ramp, rst_n must be released after the supply has settled. No ramp ends at the top code as before. The 40 us and 100 us runs took 9 and 28 CPU-minutes.

## Attempts at the detector

The first detectors were tried for their spread of the rise over the corners, without mismatch:

1. An 8/2 um PMOS diode with a 19 kohm rppd in the test branch rose at 0.93 V at tt, 1.04 V at ss_cold and 0.85 V at ff_hot. A 0.2 V spread cannot fit between the references (about 0.93 V) and 1.05 V.
2. A PMOS source from a diode line feeding an rppd and an NMOS diode, whose current was mirrored against a PMOS copy, spread as much (0.78 V at ff_hot to 0.98 V at ss_cold with a 55 kohm rppd). At low supply the diode line collapses first and the PMOS devices act as switches, so the output read high near 0.5 V of supply at ff_hot.
3. A PMOS diode at low current density over a 4/2 um test copy, compared at 7/8 without gain after it, rose at 0.987, 1.041 and 0.944 V, but read low at a steady 1.08 V in some mismatch samples. The note on bias-good read low with device mismatch covers it and the present detector.
