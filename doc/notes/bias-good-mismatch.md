# Bias-good read low with device mismatch

With the kit's mismatch on, the first bias-good detector left some parts with bias_good low at a steady supply, so their search never started. The bias_good_samples bench (the whole circuit with the extracted core, reset held at code 256, 30 fixed-seed samples) read low in 3 of 30 samples at tt, 8 of 30 at ss_cold and 5 of 30 at ss, 1.08 V, 85 C. The detector's output node ranged from 0.437 to 0.712 V at ss_cold against a buffer threshold near 0.54 V. The nominal bias_good rows were met, because that bench runs without mismatch.

## Cause

The first detector compared a mirrored test current with 7/8 of the reference, and its output node fed the kit buffer directly. Neither side of that comparison was flat enough for a 1/8 margin. DC sweeps of the bias block and the detector at ss_cold (scratch decks, not kept) showed the following:

- The test copy (4/2 um) sat at 0.26 V of drain against the reference diode's 0.44 V, so at 1.08 V it carried 9.34 uA and not 10 uA.
- The 3.5/2 um sink gave 8.04 uA at 0.3 V of drain, 8.65 uA at 0.5 V and 9.15 uA at 0.7 V.

The output therefore rested where the sink's drain pull matched the test current, with about 0.3 V per uA of gain. The two copies have a threshold sigma of 1.4 and 1.5 mV, about 6 % of their current in weak inversion, so mismatch moved that balance across the buffer's threshold. Nothing after the node gave gain or hysteresis.

## Fix

The detector is now a comparator with a sharp knee, hysteresis and full logic levels:

- The test copy and the sink are built from the same 0.75/3 um unit. There are 16 units in the test branch and 12 in the sink, so the output rises at 3/4 of the test current. The longer units take the drain pull out of the comparison, and the larger area cuts the mismatch.
- Two of the sink's units go through a switch that opens once the output is high, so it falls back only at 5/8.
- Two inverters drive the kit buffer with rail levels.
- The PMOS diode is 16/11.5 um. Its length places the rise above the references at ff_hot and below 1.05 V at ss, 85 C.

## Attempts

| Detector | Result | Run |
|---|---|---|
| long units of 2/8 um, 7/8 trip | the rise spread 142 mV between ff_hot and ss, 1.08 V, 85 C (0.935 to 1.077 V), more than the 120 mV between the references at ff_hot and 1.06 V | scratch DC sweeps of the bias block and the detector |
| 0.75/3 um units, 7/8 trip with hysteresis to 3/4, 16/8 um diode | nominal rows met and no sample low, but the ss_cold rise spread to 1.065 V (sigma 27.8 mV), because cmp crept through a soft balance (0.17 to 0.42 V between 0.91 and 1.01 V of supply in one sample) | bias_good_samples, all corners |
| 3/4 trip with hysteresis to 5/8, 16/11 um diode | ss_cold sigma 8.0 mV, but the rise at ff, 1.32 V, -20 C came 5.4 mV before the references | bias_good_samples at ss_cold; bias_good at ff_hot, -20 C |
| the same with a 16/11.5 um diode | kept | figures below |

The narrow 0.75 um fingers matter. In the scratch DC sweeps with a 7/8 trip and a 16/8 um diode, 1.5 um fingers of the same length spread the rise by 108 mV between ff_hot and ss at 85 C, against 80 mV with 0.75 um fingers, because the narrow-width shift of the NMOS units offsets part of the PMOS diode's spread.

## Figures

Nominal rise on the bias_good bench (`signoff sim signoff/causal_trim.toml bias_good -j 4`, and `--corner ss_cold --at temp=85` and `--corner ff_hot --at temp=-20` for the last two rows):

| Corner | bias_good rises at | References up at | Margin | Current |
|---|---|---|---|---|
| tt | 0.973 V | 0.917 V | 56.0 mV | 32.4 uA |
| ss_cold | 0.962 V | 0.904 V | 58.4 mV | 28.3 uA |
| ff_hot | 0.980 V | 0.936 V | 43.8 mV | 36.1 uA |
| ss, 1.08 V, 85 C | 1.050 V | 0.973 V | 77.5 mV | 28.0 uA |
| ff, 1.32 V, -20 C | 0.904 V | 0.896 V | 8.1 mV | 36.1 uA |

Mismatch on the bias_good_samples bench (`signoff sim signoff/causal_trim.toml bias_good_samples -j 8`, 30 samples each). The sign-off run of commit 8eeadc9 read the same ranges. The sweep steps by 10 mV, so each rise is read to about 10 mV.

| Corner | Rise over 30 samples | Sigma | Samples read low |
|---|---|---|---|
| tt | 0.955 to 0.975 V | 7.1 mV | 0 |
| ss_cold | 0.945 to 0.965 V | 7.5 mV | 0 |
| ff_hot | 0.955 to 0.985 V | 7.4 mV | 0 |
| ss, 1.08 V, 85 C | 1.025 to 1.055 V | 7.3 mV | 0 |

The detector draws 28 to 36 uA, against about 20 uA before.
