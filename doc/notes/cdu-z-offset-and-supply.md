# CDU offset at z and supply coupling

The first-cut CDU left 5.9 uA of DC current at z with z held at vcm, and 18 uS of supply-to-z transadmittance at 1 MHz. In the whole filter the CDU's share of the supply-to-output transadmittance was 18 uS at tt, against about 30 uS for the whole circuit.

## Cause
- Offset: the mirror input diodes and their copies sat at different Vds. The NMOS copies ran at zn near 0.3 V against about 0.35 V on their diodes, and the PMOS copy at vdd - 0.3 V against a diode drop of about 0.53 V. Channel-length modulation turned the difference into a gain error of 6 to 9 % on 50 uA of class-A bias in each path, and the two paths did not cancel.
- Supply: the class-A PMOS sources were not cascoded, so their drain-source voltage followed vdd.

## Fix
- zn and pn2 now come from a replica stack (a diode at half the input diodes' density under a diode at the cascodes' density), so the NMOS copies sit within about 25 mV of their diodes' Vds.
- The PMOS mirror has a cascode on its diode side too, on the same gate as the output cascode. Its gate line comes from a cascode-density diode over a triode PMOS, so vdd - zp follows the mirror's overdrive.
- The class-A sources are cascoded from a gate of their own (a weak PMOS diode from vdd fed by an NMOS sink), so the gate is referred to their own rail.

After the fix at tt: offset 0.23 uA, both path gains 0.916, supply-to-z 1.6 uS, and the CDU's share of the output transadmittance 1.6 uS.

## Open
At ss_cold the vcn generator's PMOS source has 24 mV past Vdsat and at ff_hot the PMOS input cascode is 14 mV short of saturation, against a 30 mV budget.

## Command

    signoff sim signoff/causal_trim.toml cdu --corner tt
    signoff sim signoff/causal_trim.toml supply --corner tt
