.subckt cdu p n z iref vdd vss
* REFERENCE
xpr iref iref vdd vdd sg13_lv_pmos w=4u l=1u         ; 10 uA sunk by the bias block
xpnr nr iref vdd vdd sg13_lv_pmos w=4u l=1u
xnr nr nr vss vss sg13_lv_nmos w=3.2u l=1u            ; same density as the input diodes

* NMOS CASCODE GATE, REPLICA STACK
* A diode at half the input diodes' density under one at the cascodes' density
* puts zn and pn2 about 25 mV under the input diodes' Vgs, so the NMOS copies
* see nearly their diodes' Vds at every corner and xnzc keeps its room at ff_hot.
xpcn vcn iref vdd vdd sg13_lv_pmos w=4u l=1u
xdcn vcn vcn qn vss sg13_lv_nmos w=3.2u l=0.25u
xdqn qn qn vss vss sg13_lv_nmos w=6.4u l=1u

* PMOS CASCODE GATE
* The top device is held in triode by vcp, so vdd - zp follows the mirror's
* overdrive rather than a threshold, and the input cascode keeps its room.
xncp vcp nr vss vss sg13_lv_nmos w=3.2u l=1u
xdcp vcp vcp qp vdd sg13_lv_pmos w=6.4u l=0.25u ng=2
xtqp qp vcp vdd vdd sg13_lv_pmos w=1.5u l=1u

* CLASS-A SOURCES, CASCODED FROM A GATE OF THEIR OWN
xnca vca nr vss vss sg13_lv_nmos w=3.2u l=1u
xdca vca vca vdd vdd sg13_lv_pmos w=1u l=1.5u         ; weak diode puts sp and sn near vdd - 0.3 V
xpsp sp iref vdd vdd sg13_lv_pmos w=20u l=1u ng=4     ; 50 uA
xpspc p vca sp vdd sg13_lv_pmos w=16u l=0.5u ng=4
xpsn sn iref vdd vdd sg13_lv_pmos w=20u l=1u ng=4
xpsnc n vca sn vdd sg13_lv_pmos w=16u l=0.5u ng=4

* P INPUT, NMOS THEN PMOS MIRROR TO Z
* The PMOS mirror carries a cascode on its input side too, on the same gate line
* as the output cascode, so both PMOS devices sit at equal Vds.
xnp1 p p vss vss sg13_lv_nmos w=16u l=1u ng=4
xnp2 pn2 p vss vss sg13_lv_nmos w=16u l=1u ng=4
xnpc2 a vcn pn2 vss sg13_lv_nmos w=16u l=0.25u ng=4
xpac a vcp pa1 vdd sg13_lv_pmos w=32u l=0.25u ng=8
xpa pa1 a vdd vdd sg13_lv_pmos w=32u l=1u ng=8
xpz zp a vdd vdd sg13_lv_pmos w=32u l=1u ng=8
xpzc z vcp zp vdd sg13_lv_pmos w=32u l=0.25u ng=8

* N INPUT, ONE NMOS MIRROR FROM Z
xnn1 n n vss vss sg13_lv_nmos w=16u l=1u ng=4        ; L of 1 um keeps the mirror gain near 0.97
xnn2 zn n vss vss sg13_lv_nmos w=16u l=1u ng=4
xnzc z vcn zn vss sg13_lv_nmos w=16u l=0.25u ng=4
.ends cdu
