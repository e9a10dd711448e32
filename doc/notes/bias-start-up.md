# Bias block rests at zero current at ss_cold

With the reworked bias block, the calibrate bench at ss_cold walked down to code 0 and ended with at_limit high and a cutoff of 3.3 MHz. The replica bench, which starts from an operating point, worked at the same corner.

## Cause
The output cascodes of the reference mirror take their gate from vcq, and vcq is fed from a PMOS copy of pm. pm in turn is set by the copy whose cascode gate is vcq. Each needs the other's current, so under the calibrate bench's supply ramp both stayed off: vcm sat at 30 mV, the DAC got no reference and CR and CT were never reset to vrst and vth (a diagnostic run of the calibrate deck at ss_cold, to 2.6 us). At tt and ff_hot the ramp happened to start the loop.

## Fix
An NMOS start-up device (16/0.5 um) pulls pm down from a gate on vbs while vcq sits below vbs. Once the mirror runs, vcq is about 0.12 V above vbs at ss_cold and the device is off. In the diagnostic run a weak 1/4 um device brought the references up, but only about 1 us after the ramp. With the final device the calibrate bench at ss_cold settles at code 216 and 9.67 MHz.

The calibrate bench's supply ramp is the test that covers this at every corner. No block bench starts from zero current.
