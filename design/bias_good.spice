.subckt bias_good vbs good vdd vss
* GATE LINE FILTER
xrf vbs vbf vss rppd w=1u l=36u                         ; 10 kohm
xcf vbf vss cap_cmim w=10u l=10u                       ; 0.15 pF

* TEST BRANCH
* The branch carries its full current once the supply covers the PMOS diode
* and the knee of the NMOS copy. The diode's length places that supply above
* the references settling (0.94 V at ff_hot) and below 1.05 V at ss, 85 C.
* The NMOS fingers are kept narrow, because their narrow-width shift takes up
* part of the PMOS spread between ss and ff.
xpt a a vdd vdd sg13_lv_pmos w=16u l=11.5u
xnt a vbf vss vss sg13_lv_nmos w=12u l=3u ng=16        ; 16 units of 0.75/3 um

* CURRENT COMPARATOR WITH HYSTERESIS
* The sink is 12 units while the output is low and 10 once it is high, so the
* output rises at 3/4 of the test current and falls back at 5/8. A 7/8 trip
* sat inside the units' drain-voltage pull and mismatch, and cmp crept.
xpm cmp a vdd vdd sg13_lv_pmos w=16u l=11.5u           ; test current, mirrored
xns cmp vbf vss vss sg13_lv_nmos w=7.5u l=3u ng=10     ; 10 units
xnh hys vbf vss vss sg13_lv_nmos w=1.5u l=3u ng=2      ; 2 units, switched out once good is high
xnsw cmp low hys vss sg13_lv_nmos w=1u l=0.5u
xnw cmp vdd vss vss sg13_lv_nmos w=0.15u l=40u         ; holds cmp low with no reference current

* OUTPUT INVERTERS
xip1 low cmp vdd vdd sg13_lv_pmos w=1u l=1u
xin1 low cmp vss vss sg13_lv_nmos w=0.5u l=1u
xip2 good low vdd vdd sg13_lv_pmos w=1u l=0.5u
xin2 good low vss vss sg13_lv_nmos w=0.5u l=0.5u

* WIRE LOADS
xcp1 a vss cparasitic c=5f
xcp2 cmp vss cparasitic c=10f
xcp3 low vss cparasitic c=3f
xcp4 good vss cparasitic c=10f
.ends bias_good
