.subckt gm_bias vbn vbs vbp vcp vcn vcm vdd vss
* TAIL LINE
xdn vbn vbn vss vss sg13_lv_nmos w=12u l=1u ng=2  ; half a tail, so tails run at twice the DAC current

* HALF-UNIT REPLICA SETS THE FOLDED SOURCES
* Its output is tied to the PMOS source gate, so the source current settles at
* exactly tail plus sink under the unit's own drain voltages.
xrm rd vcm rs vss sg13_lv_nmos w=20u l=1u ng=4      ; quarter of a pair device
xrt rs vbn vss vss sg13_lv_nmos w=6u l=1u           ; quarter tail
xrp rd vbp vdd vdd sg13_lv_pmos w=12u l=0.5u ng=2   ; quarter folded source
xrc vbp vcp rd vdd sg13_lv_pmos w=7.5u l=0.35u
xrnc vbp vcn rx vss sg13_lv_nmos w=32u l=0.5u ng=8
xrns rx vbs vss vss sg13_lv_nmos w=5u l=2u          ; quarter sink

* PMOS CASCODE LINE
* A quarter tail and a quarter sink draw the folded-source current through a
* triode device, and the sink part alone runs through a cascode replica, as in
* the unit. The source's margin then follows the code.
xgpt yp vbn vss vss sg13_lv_nmos w=6u l=1u
xgps vcp vbs vss vss sg13_lv_nmos w=5u l=2u
xgp1 yp vcp vdd vdd sg13_lv_pmos w=3.25u l=0.5u
xgp2 vcp vcp yp vdd sg13_lv_pmos w=8u l=0.35u

* NMOS CASCODE LINE, FIXED CURRENT
xfn vf vbs vss vss sg13_lv_nmos w=5u l=2u
xfp vf vf vdd vdd sg13_lv_pmos w=4u l=2u
xgnp vcn vf vdd vdd sg13_lv_pmos w=4u l=2u
xgn2 vcn vcn yn vss sg13_lv_nmos w=8u l=0.5u ng=2
xgn1 yn vcn vss vss sg13_lv_nmos w=1.9u l=2u
.ends gm_bias
