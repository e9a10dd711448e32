.subckt cdu p n z iref vdd vss
* REFERENCE
* The iref line runs at half the first cut's density, so every PMOS source
* on it keeps its Vdsat low enough for 1.08 V.
xpr iref iref vdd vdd sg13_lv_pmos w=8u l=1u ng=2     ; 10 uA sunk by the bias block
xpnr nr iref vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xnr nr nr vss vss sg13_lv_nmos w=3.2u l=1u            ; same density as the input diodes

* NMOS CASCODE GATE, REPLICA STACK
* A diode at half the input diodes' density under one at the cascodes' density
* puts zn and pn2 about 25 mV under the input diodes' Vgs, so the NMOS copies
* see nearly their diodes' Vds at every corner. Wide cascodes keep vcn low
* enough for xpcn at ss, 1.08 V, -20 C.
xpcn vcn iref vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xdcn vcn vcn qn vss sg13_lv_nmos w=6.4u l=0.25u ng=2
xdqn qn qn vss vss sg13_lv_nmos w=6.4u l=1u

* PMOS CASCODE GATE
* The top device is held in triode by vcp, so vdd - pa1 follows the mirror's
* overdrive rather than a threshold. Its width splits the room between the
* mirror (tightest at ss, -20 C) and the input cascode (tightest at ff, 85 C).
xncp vcp nr vss vss sg13_lv_nmos w=3.2u l=1u
xdcp vcp vcp qp vdd sg13_lv_pmos w=19.2u l=0.25u ng=6 ; density of xpac and xpzc
xtqp qp vcp vdd vdd sg13_lv_pmos w=2.45u l=1u

* CLASS-A SOURCES, CASCODED FROM A GATE OF THEIR OWN
* xnca sits in weak inversion on a line of its own, so vca may fall to about
* 0.15 V at ss, 1.08 V, 85 C without leaving it in triode.
xpna na iref vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xnna na na vss vss sg13_lv_nmos w=12.8u l=1u ng=2
xnca vca na vss vss sg13_lv_nmos w=12.8u l=1u ng=2
xdca vca vca vdd vdd sg13_lv_pmos w=1.5u l=1.5u       ; weak diode puts sp and sn near vdd - 0.3 V
xpsp sp iref vdd vdd sg13_lv_pmos w=40u l=1u ng=8     ; 50 uA
xpspc p vca sp vdd sg13_lv_pmos w=32u l=0.5u ng=8
xpsn sn iref vdd vdd sg13_lv_pmos w=40u l=1u ng=8
xpsnc n vca sn vdd sg13_lv_pmos w=32u l=0.5u ng=8

* P INPUT, NMOS THEN PMOS MIRROR TO Z
* The PMOS mirror carries a cascode on its input side too, on the same gate line
* as the output cascode, so both PMOS devices sit at equal Vds. Both cascodes
* run near weak inversion, because at ff, 85 C the input side has only the
* mirror's threshold to share between xpa and xpac.
xnp1 p p vss vss sg13_lv_nmos w=16u l=1u ng=4
xnp2 pn2 p vss vss sg13_lv_nmos w=16u l=1u ng=4
xnpc2 a vcn pn2 vss sg13_lv_nmos w=32u l=0.25u ng=8
xpac a vcp pa1 vdd sg13_lv_pmos w=96u l=0.25u ng=24
xpa pa1 a vdd vdd sg13_lv_pmos w=32u l=1u ng=8
xpz zp a vdd vdd sg13_lv_pmos w=32u l=1u ng=8
xpzc z vcp zp vdd sg13_lv_pmos w=96u l=0.25u ng=24

* N INPUT, ONE NMOS MIRROR FROM Z
xnn1 n n vss vss sg13_lv_nmos w=16u l=1u ng=4        ; gm/gds near 25 at 1 um
xnn2 zn n vss vss sg13_lv_nmos w=16u l=1u ng=4
xnzc z vcn zn vss sg13_lv_nmos w=32u l=0.25u ng=8
.ends cdu
