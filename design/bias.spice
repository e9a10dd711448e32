.subckt bias iref vcm tap_hi tap_lo vrst vth idac icdu vbs vdd vss
* CASCODE MIRROR FROM IREF
xnb vbs vbs vss vss sg13_lv_nmos w=4u l=2u             ; 10 uA, long L for matching
* The gate line is also the transconductors' sink line, because a line from a
* ground-referred diode carries no supply ripple.
xnt iref iref vbs vss sg13_lv_nmos w=4u l=2u
xnbd xd vbs vss vss sg13_lv_nmos w=4u l=2u
xntd idac vcq xd vss sg13_lv_nmos w=16u l=1u ng=2      ; 10 uA to the DAC reference
xnbc xc vbs vss vss sg13_lv_nmos w=4u l=2u
xntc icdu vcq xc vss sg13_lv_nmos w=16u l=1u ng=2           ; 10 uA to the CDU reference
xnbp xp vbs vss vss sg13_lv_nmos w=4u l=2u
xntp pm vcq xp vss sg13_lv_nmos w=16u l=1u ng=2
xnbq vpc vbs vss vss sg13_lv_nmos w=4u l=2u          ; uncascoded, so vpc can sit low at 1.08 V

* OUTPUT CASCODE GATE
* The PMOS diodes that these copies feed sit near 0.43 V at ss, 1.08 V, -20 C,
* below the reference diode's Vgs, so the output cascodes take a low gate of
* their own.
xpcq vcq pm vdd vdd sg13_lv_pmos w=8u l=2u             ; 10 uA
xncq2 vcq vcq yc vss sg13_lv_nmos w=16u l=1u ng=2
xncq1 yc vcq vss vss sg13_lv_nmos w=1.5u l=2u

* START-UP
* pm and vcq each need the other's current, so both can rest at zero. The
* device conducts only while vcq sits below vbs and is 0.1 V past cut-off once
* the mirror runs.
xsu pm vbs vcq vss sg13_lv_nmos w=16u l=0.5u ng=2

* PMOS REFERENCE
xpd pm pm vdd vdd sg13_lv_pmos w=8u l=2u               ; no cascode, the step and segment copies sit at equal drain voltages

* VCM, REPLICA OF THE INPUT HALF CIRCUIT ON A CASCODED SOURCE
* The step's sink returns to vcm what its source feeds in, so this source
* alone carries the 50 uA that sets vcm.
xpv pv pm vdd vdd sg13_lv_pmos w=40u l=2u ng=5         ; 50 uA
xpvc vcm vpc pv vdd sg13_lv_pmos w=80u l=1u ng=10
xnv vcm vcm sv vss sg13_lv_nmos w=40u l=1u ng=8       ; pair device at the pair's current density
xrt1 sv rt1 vss rppd w=1u l=4.5u                        ; tail headroom, about 0.18 V
xrt2 rt1 rt2 vss rppd w=1u l=4.5u
xrt3 rt2 rt3 vss rppd w=1u l=4.5u
xrt4 rt3 vss vss rppd w=1u l=3.3u

* CASCODE GATE OF THE VCM SOURCE
xpq1 yq vpc vdd vdd sg13_lv_pmos w=3u l=2u
xpq2 vpc vpc yq vdd sg13_lv_pmos w=16u l=1u

* FOLLOWER GATE, A LIFT ABOVE A HALF-CURRENT COPY OF THE VCM STACK
xpg vga pm vdd vdd sg13_lv_pmos w=16u l=2u ng=2        ; 20 uA
xrup1 vga ru1 vss rppd w=1u l=9u
xrup2 ru1 ru2 vss rppd w=1u l=9u
xrup3 ru2 ru3 vss rppd w=1u l=9u
xrup4 ru3 ru4 vss rppd w=1u l=9u
xrup5 ru4 vcmr vss rppd w=1u l=9u
xnvr vcmr vcmr svr vss sg13_lv_nmos w=20u l=1u ng=4
xrtr1 svr rtr1 vss rppd w=1u l=9u
xrtr2 rtr1 rtr2 vss rppd w=1u l=9u
xrtr3 rtr2 rtr3 vss rppd w=1u l=9u
xrtr4 rtr3 vss vss rppd w=1u l=6.6u

* REPLICA REFERENCES
xref pm vbs iref vga vcm tap_hi tap_lo vrst vth vdd vss replica_ref
.ends bias
