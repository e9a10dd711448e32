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
On commit 5b52af6 the two agree. The mismatch bench's search without mismatch samples walks 256 no, 128 yes, 192 no, 160 yes, 176 no, 168 yes, 172 no, 170 no, 169 yes and settles at 169 at tt. cal_sar.sv walks the same nine trials to the same code in the calibrate bench of the sign-off run. Between the two commits the tail lines were made to settle within the three cycles before the CR window (0.09 % at tt against 0.87 %, row tail_settling), which fits the first suspect, but the old disagreement was not rerun with only that change, so the cause is not proven.

## Command
`signoff sim signoff/causal_trim.toml calibrate --corner tt` prints the logic's walk and code, and `signoff sim signoff/causal_trim.toml mismatch --corner tt --samples 0` runs the bench search without mismatch. The bench-source search was a development copy of the thd bench, run once at tt on the same netlist and not kept.
