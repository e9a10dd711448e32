.subckt replica_ref pm m0 iref vga vcm tap_hi vrst vth vdd vss
* REPLICA INPUT STEP, TAP_LO IS VCM
xpl tap_hi pm vdd vdd sg13_lv_pmos w=8u l=2u           ; 10 uA
xrl1 tap_hi rl1 vss rppd w=1u l=4.5u                    ; 24 mV
xrl2 rl1 vcm vss rppd w=1u l=4.5u

* VRST FOLLOWER AND THE VTH SEGMENT HUNG FROM IT
xnf vdd vga vrst vss sg13_lv_nmos w=20u l=0.5u ng=4
xnbf xf m0 vss vss sg13_lv_nmos w=80u l=2u ng=20       ; 200 uA sink
xntf vrst iref xf vss sg13_lv_nmos w=80u l=2u ng=20
xps vth pm vdd vdd sg13_lv_pmos w=80u l=2u ng=10       ; 100 uA, 10x the step current
xrs1 vth rs1 vss rppd w=1u l=4.5u                       ; 240 mV
xrs2 rs1 vrst vss rppd w=1u l=4.5u
.ends replica_ref
