.subckt replica_sw tap_hi tap_lo rep_inp rep_out cr ct dump vrst vth rst_cap int_r int_t dmp rev vdd vss
* COMPLEMENTS
xirst rst_capb rst_cap vdd vss sg13g2_inv_1
xiintr int_rb int_r vdd vss sg13g2_inv_1
xiintt int_tb int_t vdd vss sg13g2_inv_1
xirev revb rev vdd vss sg13g2_inv_1

* DUMP AND PARK SELECTS
* The output goes to vrst in every dump cycle but the one ahead of CT's
* window, where it is parked on vth, so it meets CT at CT's own level. The
* park select sees dmp through a buffer, so rev falling with dmp rising at
* the end of CT's window cannot glitch it on.
xndmp dselb dmp revb vdd vss sg13g2_nand2_1
xidmp dsel dselb vdd vss sg13g2_inv_1
xbdmp dmpd dmp vdd vss sg13g2_buf_1
xnpark parkb dmpd rev vdd vss sg13g2_nand2_1
xipark park parkb vdd vss sg13g2_inv_1

* INPUT REVERSAL ABOUT VCM
xsw1 tap_hi rep_inp revb rev vdd vss replica_tg_input
xsw3 tap_lo rep_inp rev revb vdd vss replica_tg_input

* VTH HOLD DURING THE PARK
* Near the balance the parked copy draws about CT (vth - vrst)/(2 T), less its
* offset, out of vth, which would sag it by some 20 mV. A matching current is
* fed into vth for the park cycle and goes to ground otherwise. It is set by
* vth across a degenerated NMOS, so it follows neither the supply nor the
* park's own disturbance of vth.
xrf vth vthf vss rppd w=0.5u l=180u                     ; 100 kohm
xcf vthf vss cap_cmim w=20u l=20u                       ; 0.6 pF
xnr pb vthf sr vss sg13_lv_nmos w=20u l=2u ng=4         ; weak inversion, so Vgs moves little
xrr sr vss vss rppd w=0.5u l=39u                        ; 22 kohm, 13 uA
xpb pb pb vdd vdd sg13_lv_pmos w=16u l=4u ng=4
xcpb vdd pb cap_cmim w=10u l=10u
xpc hold pb vdd vdd sg13_lv_pmos w=16u l=4u ng=4
xch1 hold parkb vth vdd sg13_lv_pmos w=1u l=0.13u
xch2 hold park vss vdd sg13_lv_pmos w=1u l=0.13u

* OUTPUT STEERING
* The paths switch on the same edges, so rep_out is never left open while its
* cascodes carry current. The park path follows a buffer delay later, which
* rep_out rides out on its own capacitance.
xsw5 rep_out cr int_r int_rb vdd vss replica_tg
xsw6 rep_out ct int_t int_tb vdd vss replica_tg
xsw7 rep_out dump dsel dselb vdd vss replica_tg
xsw10 rep_out vth park parkb vdd vss replica_tg

* CAPACITOR RESET
* CR resets near 0.38 V and CT near 0.60 V, so equal switches still inject
* unequal charge. Short channels and half-size dummies on the capacitor side
* keep the release small.
xsw8 cr vrst rst_cap rst_capb vdd vss replica_tg_reset
xsw9 ct vth rst_cap rst_capb vdd vss replica_tg_reset
xdm8 cr rst_capb rst_cap vdd vss replica_tg_dummy
xdm9 ct rst_capb rst_cap vdd vss replica_tg_dummy

* WIRE LOADS
xcp1 rep_out vss cparasitic c=30f
xcp2 cr vss cparasitic c=20f
xcp3 ct vss cparasitic c=20f
xcp4 rep_inp vss cparasitic c=10f
.ends replica_sw

* Steering switch, 0.9 kohm or less at tt and 2 kohm at ss, 1.08 V, -20 C over
* 0.40 to 0.72 V. It is kept this small because its capacitance on rep_out adds
* to the replica integrator.
.subckt replica_tg a b on onb vdd vss
xmn a on b vss sg13_lv_nmos w=4u l=0.5u    ; long L for a lower Vth near mid-rail
xmp a onb b vdd sg13_lv_pmos w=16u l=0.3u ng=4
.ends replica_tg

* Reset switch, used only near vrst and vth, where short devices are strong
* enough: 1.4 kohm at 0.40 V and 0.5 kohm at 0.72 V at ss, 1.08 V, -20 C
.subckt replica_tg_reset a b on onb vdd vss
xmn a on b vss sg13_lv_nmos w=4u l=0.13u
xmp a onb b vdd sg13_lv_pmos w=24u l=0.13u ng=4
.ends replica_tg_reset

.subckt replica_tg_dummy a on onb vdd vss
xmn a on a vss sg13_lv_nmos w=2u l=0.13u
xmp a onb a vdd sg13_lv_pmos w=12u l=0.13u ng=2
.ends replica_tg_dummy

* Reversal switch, 4.5 kohm at mid-rail at ss, 1.08 V, -20 C, well inside the 40 ns settling
.subckt replica_tg_input a b on onb vdd vss
xmn a on b vss sg13_lv_nmos w=2u l=0.5u
xmp a onb b vdd sg13_lv_pmos w=8u l=0.3u ng=2
.ends replica_tg_input
