# Folded-source DC balance

With the folded PMOS sources mirrored directly from a diode, the filter nodes sat up to 150 mV away from vcm at tt.

## Cause
The diode ran at a drain voltage 0.3 V above the real sources, and the tails and sinks at lower drain voltages than their diode. The source current then missed tail plus sink by about 17 uA in every unit, and the loops moved the node voltages to absorb it.

## Fix
gm_bias now holds a quarter-size half-unit replica whose output is tied to the PMOS source gate, so the source current settles at tail plus sink under the unit's own drain voltages. The nodes now sit within 11 mV of vcm.
