# Trim search against the logic's calibration

The mismatch bench finds its code by a successive approximation on bench phase sources. Each trial is a transient of one bit's two windows and strobe, started from the operating point at the trial code. On the design of commit 4b3dda1 at tt, without mismatch, that search settles at code 181, while the calibrate bench, with cal_sar.sv co-simulated, settles at 192. The two disagree on the trial at code 192, which the bench search rejects and the logic keeps.

| Search | Trials, kept or not | Settled code |
|---|---|---|
| bench phase sources | 256 no, 128 yes, 192 no, 160 yes, 176 yes, 184 no, 180 yes, 182 no, 181 yes | 181 |
| cal_sar.sv (calibrate bench) | 256 no, 128 yes, 192 yes, 224 no, 208 no, 200 no, 196 no, 194 no, 193 no | 192 |

Eleven codes are about 3.5 % of transconductance. With the tone at code 181 the thd bench reads -38.7 dBc and -0.707 dB, against -36.9 dBc and -0.691 dB at code 192. In the two mismatch samples at tt, V(CR) - V(CT) at the strobe of the code-192 trial was 6.6 and 12.7 mV, while the decision level sits near 1 mV.

## Cause
Not established. A bench trial starts from a settled operating point with the capacitors already reset. The logic's trial follows the previous one after three cycles of reset and carries the tuning bias and the replica's state from it. A tuning bias that has not settled from the previous code, or a reset that leaves charge from the previous trial, would shift the logic's decisions by this much.

## Fix
Open. The thd and ripple benches keep the logic's calibration for this reason. The mismatch row is a sigma over samples, so a shift common to every sample does not enter it, but its per-sample error is taken at the bench search's code and not at the logic's.

## Command
`signoff sim signoff/causal_trim.toml calibrate --corner tt` prints the logic's walk and code. The bench-source search was a development copy of the thd bench, run once at tt on the same netlist and not kept.
