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

## Headroom at the corners
The first version of this fix left two devices short of the 30 mV budget: the vcn generator's PMOS source (23.6 mV at ss_cold) and the PMOS input cascode xpac (-13.7 mV at ff_hot). At ss, 1.08 V, 85 C the class-A gate's sink xnca was at -47 mV.

- xpac shares the mirror's Vsg with xpa. At ff, 85 C that Vsg is 0.46 V (threshold 0.27 V), and xpa's Vdsat is 0.21 V, so xpac has too little left. Both PMOS cascodes and the vcp diode are now three times wider, which lowers xpac's Vdsat, and the triode device xtqp sets the split between xpa and xpac.
- vcn sat two NMOS gate drops above ground, which left about 80 mV for xpcn at 1.08 V and -20 C. The NMOS cascodes and the vcn diode are twice as wide, which lowers vcn by their Vgs without moving zn or pn2.
- xnca shared the nr line and its Vdsat (0.19 V at 85 C). It now runs in weak inversion on a line of its own (xpna, xnna), and xdca is wider, so vca is lower at 85 C.
- The iref line runs at half the density, so the class-A sources keep their room at 1.08 V.

| Corner | headroom_min_mv before | after | z_offset_ua after |
|---|---|---|---|
| tt | 74.3 | 52.6 | 0.23 |
| ss_cold | 23.6 | 32.8 | -0.20 |
| ff_hot | -13.7 | 33.6 | 0.66 |
| ss_cold at 85 C | -47.0 | 45.1 | -0.10 |
| ff_hot at 1.08 V | | 45.7 | 0.32 |
| ss_bcs_cold | | 33.5 | -0.13 |
| ff_wcs_hot | | 33.6 | 0.57 |

The wider cascodes add about 46 fF at z, which is node 1 (79 against 33 fF at 10 MHz, tt). The row cdu_headroom_hot_low_supply holds the hot, low-supply case.

## Attempts
1. The NMOS and PMOS cascodes four and three times wider alone: ss_cold 53 mV, but xpac at ff_hot fell to -41 mV, because the wider vcp diode left more drop on xtqp.
2. xtqp widened to 2.2 to 2.9 um with five-times-wider PMOS cascodes: ss_cold and ff_hot could be balanced near 34 and 37 mV, but the cascodes added about 100 fF at z, and xnca at ss, 1.08 V, 85 C stayed at -47 mV. Not kept.
3. The nr line at a quarter of the density, for xnca's sake: it changed xncp's current over temperature, and xpac at ff_hot fell to 14 mV. xnca was given a line of its own instead, which is the version described above.

## Command

    signoff sim signoff/causal_trim.toml cdu --corner tt
    signoff sim signoff/causal_trim.toml cdu --corner ss_cold --at temp=85
    signoff sim crossings/crossings.toml cdu --corner ss_bcs_cold
    signoff sim signoff/causal_trim.toml supply --corner tt
