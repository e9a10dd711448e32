.subckt bias iref vcm tap_hi vrst vth idac icdu vdd vss
* CASCODE MIRROR FROM IREF
xnb m0 m0 vss vss sg13_lv_nmos w=4u l=2u              ; 10 uA, long L for matching
xnt iref iref m0 vss sg13_lv_nmos w=4u l=2u
xnbd xd m0 vss vss sg13_lv_nmos w=4u l=2u
xntd idac iref xd vss sg13_lv_nmos w=4u l=2u           ; 10 uA to the DAC reference
xnbc xc m0 vss vss sg13_lv_nmos w=4u l=2u
xntc icdu iref xc vss sg13_lv_nmos w=4u l=2u           ; 10 uA to the CDU reference
xnbp xp m0 vss vss sg13_lv_nmos w=4u l=2u
xntp pm iref xp vss sg13_lv_nmos w=4u l=2u

* PMOS REFERENCE
xpd pm pm vdd vdd sg13_lv_pmos w=8u l=2u               ; no cascode, the step and segment copies sit at equal drain voltages

* VCM, REPLICA OF THE INPUT HALF CIRCUIT
xpv vga pm vdd vdd sg13_lv_pmos w=32u l=2u ng=4        ; 40 uA
xrup1 vga ru1 vss rppd w=1u l=4.5u                      ; lifts the follower gate above vcm
xrup2 ru1 ru2 vss rppd w=1u l=4.5u
xrup3 ru2 ru3 vss rppd w=1u l=4.5u
xrup4 ru3 ru4 vss rppd w=1u l=4.5u
xrup5 ru4 vcm vss rppd w=1u l=4.5u
xnv vcm vcm sv vss sg13_lv_nmos w=40u l=1u ng=8       ; pair device at the pair's current density
xrt1 sv rt1 vss rppd w=1u l=4.5u                        ; tail headroom, about 0.25 V
xrt2 rt1 rt2 vss rppd w=1u l=4.5u
xrt3 rt2 vss vss rppd w=1u l=4.5u

* REPLICA REFERENCES
xref pm m0 iref vga vcm tap_hi vrst vth vdd vss replica_ref
.ends bias
