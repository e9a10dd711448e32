# Replica reset residual

The replica block bench leaves 0.39 % of vth - vrst in V(CT) - V(CR) at the end of the reset, at tt and at ff_hot, against a 0.3 % budget (0.24 % at ss_cold). Trials 2 and 3 of the bench start from a real integration, and trial 1 from the long initial reset.

## Cause
CR and CT follow their reset sources to within 0.2 mV, so the switches and the three-cycle reset are long enough. The references are not quiet yet. The reset returns the charge of both integrations at once, which kicks vrst by about +55 mV and vth by about -67 mV. The vrst follower's gate is kicked by 17 mV and takes over 100 ns to recover, and vcm moves by up to 27 mV (waveforms of a diagnostic run of the same deck at tt). One nanosecond before the release vrst still sits 2.3 mV and vth 3.1 mV above their quiet values, and vth - vrst is off by 0.36 %. The same shift is still there at the strobe (0.46 % at tt), so the first trial of a search decides on a different reference from the later ones.

## Fix
The vrst follower is four times wider and takes its gate from vga through its own RC (10 kohm, 0.6 pF), and the step and segment sources take pm through a filter of their own. The reset kick then stays on those capacitors and the bias block stays quiet. The residual is 0.06 % at tt, -0.01 % at ss_cold and 0.05 % at ff_hot (replica bench, one run at each corner).
