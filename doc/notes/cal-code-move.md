# Tuning code between trials

cal_sar cleared a rejected bit one cycle before it set the next trial bit. A trial that followed a rejection therefore started from a cycle at a lower code (code 0 after a rejected bit 8), and the tuning bias had two cycles to settle before the CR window. With ss devices, bcs passives and -20 C, the bit-6 trial read about 6 LSB low and was kept wrongly.

## Fix
The decision and the next trial bit are now written on the same edge, the one that starts the last reset cycle of the trial. The code never passes through a value that is not tried, and every trial code stands for three cycles (150 ns) before its CR window. The search still ends 98 cycles after rst_n.

The logic testbench checks both: the code changes exactly once between trials (once more if bit 0 is rejected), and every int_r pulse starts at least three cycles after the last code change. The first-cut logic fails both checks on every target.

Commands: `tests/logic/run.sh`, `signoff sim signoff/causal_trim.toml calibrate --corner tt`.
