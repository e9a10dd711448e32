.subckt bias_good vbs good vdd vss
* GATE LINE FILTER
xrf vbs vbf vss rppd w=1u l=36u                         ; 10 kohm
xcf vbf vss cap_cmim w=10u l=10u                       ; 0.15 pF

* TEST BRANCH
* The diode runs at a low current density, near its zero-temperature-
* coefficient point, so the supply that the branch needs moves about 0.1 V
* over the corners. An 8/2 um diode moved 0.2 V and could not sit between the
* references settling and 1.08 V at every corner.
xpt a a vdd vdd sg13_lv_pmos w=8u l=6.7u
xnt a vbf vss vss sg13_lv_nmos w=4u l=2u               ; the reference diode's copy, 10 uA

* CURRENT COMPARATOR
xpm good a vdd vdd sg13_lv_pmos w=8u l=6.7u            ; test current, mirrored
xns good vbf vss vss sg13_lv_nmos w=3.5u l=2u          ; 8.75 uA, so good rises above 7/8 of the full current
xnw good vdd vss vss sg13_lv_nmos w=0.15u l=40u        ; holds good low with no reference current

* WIRE LOADS
xcp1 a vss cparasitic c=5f
xcp2 good vss cparasitic c=10f
.ends bias_good
