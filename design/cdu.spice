.subckt cdu p n z iref vdd vss
* REFERENCE
xpr iref iref vdd vdd sg13_lv_pmos w=4u l=1u         ; 10 uA sunk by the bias block
xpnr nr iref vdd vdd sg13_lv_pmos w=4u l=1u
xnr nr nr vss vss sg13_lv_nmos w=3.2u l=1u            ; same density as the input diodes

* CASCODE GATES
xpcn vcn iref vdd vdd sg13_lv_pmos w=4u l=1u
xdcn vcn vcn vss vss sg13_lv_nmos w=1u l=6u           ; weak diode puts zn near 0.3 V
xncp vcp nr vss vss sg13_lv_nmos w=3.2u l=1u  
xdcp vcp vcp vdd vdd sg13_lv_pmos w=1u l=1.5u  ; weak diode puts zp near vdd - 0.3 V

* P INPUT, NMOS THEN PMOS MIRROR TO Z
xpsp p iref vdd vdd sg13_lv_pmos w=20u l=1u ng=4      ; 50 uA class-A bias
xnp1 p p vss vss sg13_lv_nmos w=16u l=1u ng=4
xnp2 a p vss vss sg13_lv_nmos w=16u l=1u ng=4
xpa a a vdd vdd sg13_lv_pmos w=32u l=1u ng=8
xpz zp a vdd vdd sg13_lv_pmos w=32u l=1u ng=8
xpzc z vcp zp vdd sg13_lv_pmos w=16u l=0.25u ng=4

* N INPUT, ONE NMOS MIRROR FROM Z
xpsn n iref vdd vdd sg13_lv_pmos w=20u l=1u ng=4
xnn1 n n vss vss sg13_lv_nmos w=16u l=1u ng=4        ; L of 1 um keeps the mirror gain near 0.97
xnn2 zn n vss vss sg13_lv_nmos w=16u l=1u ng=4
xnzc z vcn zn vss sg13_lv_nmos w=8u l=0.25u ng=2
.ends cdu
