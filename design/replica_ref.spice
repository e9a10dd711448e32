.subckt replica_ref pm m0 iref vga vcm tap_hi tap_lo vrst vth vdd vss
* LADDER SOURCE GATE
* The step and segment sources take pm through their own filter, so the kick
* that the CT reset puts on vth through Cgd stays off the shared reference.
xrpg pm pmf vss rppd w=1u l=36u                         ; 10 kohm
xcpg vdd pmf cap_cmim w=20u l=20u                      ; 0.6 pF to the sources' own rail

* REPLICA INPUT STEPS ABOVE AND BELOW VCM
* The replica's input swings from tap_hi to tap_lo about vcm while its other
* gate stays on its own vcm line, as every filter unit is driven. Every ladder
* resistor is one wide unit, and the step units are placed interleaved with
* the segment units. The sink is a copy of the source through an NMOS mirror,
* and the two currents cancel in vcm.
* Every ladder source and the sink mirror are cascoded, because the ratio of
* the segment to the step is a term of the calibrated cutoff. Uncascoded, the
* drains sat 50 to 180 mV apart and the ratio moved by 0.8 % over the corners.
xpl ph pmf vdd vdd sg13_lv_pmos w=16u l=4u              ; 10 uA, 64 um2 for 0.2 % ratio sigma
xplc tap_hi vpc ph vdd sg13_lv_pmos w=16u l=0.5u
xrl1 tap_hi rl1 vss rppd w=4u l=18u                     ; 24 mV
xrl2 rl1 vcm vss rppd w=4u l=18u
xpk pk pmf vdd vdd sg13_lv_pmos w=16u l=4u              ; copy of xpl
xpkc nkc vpc pk vdd sg13_lv_pmos w=16u l=0.5u
xnkdc nkc nkc nk vss sg13_lv_nmos w=32u l=1u            ; holds xnk's drain at the diode's level
xnkd nk nk vss vss sg13_lv_nmos w=16u l=16u             ; strong inversion and 256 um2, so the mirror adds little to tau_match
xnkc tap_lo nkc xk vss sg13_lv_nmos w=32u l=1u
xnk xk nk vss vss sg13_lv_nmos w=16u l=16u
xrl3 vcm rl3 vss rppd w=4u l=18u
xrl4 rl3 tap_lo vss rppd w=4u l=18u

* CASCODE GATE
* The diode leaves the sources about 40 mV above their Vdsat at ss, 1.08 V,
* 85 C. There vth is so high that xpsc sits 27 mV into its knee, which moves
* the ratio by 0.01 %. Its current must not come through a cascode on vpc,
* which would give the gate a state with no current at start-up.
xpcd vpc vpc vdd vdd sg13_lv_pmos w=6u l=4u
xncs vpc m0 vss vss sg13_lv_nmos w=4u l=2u             ; 10 uA from the bias block, so the gate starts with the reference

* VRST FOLLOWER AND THE VTH SEGMENT HUNG FROM IT
* The gate is filtered from vga, so the reset charge that reaches it through
* Cgs stays on its own capacitor and leaves the bias block quiet.
xrfg vga vgf vss rppd w=1u l=36u                        ; 10 kohm
xcfg vgf vss cap_cmim w=20u l=20u                      ; 0.6 pF
xnf vdd vgf vrst vss sg13_lv_nmos w=80u l=0.5u ng=16     ; wide for a low output impedance
xnbf xf m0 vss vss sg13_lv_nmos w=80u l=2u ng=20       ; 200 uA sink
xntf vrst iref xf vss sg13_lv_nmos w=80u l=2u ng=20
xps ps pmf vdd vdd sg13_lv_pmos w=160u l=4u ng=10       ; 100 uA, ten units of xpl
xpsc vth vpc ps vdd sg13_lv_pmos w=160u l=0.5u ng=10
xrs1 vth rs1 vss rppd w=4u l=18u                        ; 240 mV
xrs2 rs1 vrst vss rppd w=4u l=18u
.ends replica_ref
