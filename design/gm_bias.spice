.subckt gm_bias vbn vbp vcp vcn vcm vdd vss
* TAIL LINE
xdn vbn vbn vss vss sg13_lv_nmos w=12u l=1u ng=2    ; half a tail, so tails run at twice the DAC current

* HALF-UNIT REPLICA SETS THE FOLDED SOURCES
* Its output is tied to the PMOS source gate, so the source current settles at
* exactly tail plus sink under the unit's own drain voltages.
xrm rd vcm rs vss sg13_lv_nmos w=20u l=1u ng=4      ; quarter of a pair device
xrt rs vbn vss vss sg13_lv_nmos w=6u l=1u           ; quarter tail
xrp rd vbp vdd vdd sg13_lv_pmos w=12u l=0.5u ng=2   ; quarter folded source
xrc vbp vcp rd vdd sg13_lv_pmos w=6u l=0.25u
xrnc vbp vcn rx vss sg13_lv_nmos w=3u l=0.25u
xrns rx vbn vss vss sg13_lv_nmos w=6u l=1u          ; quarter sink

* PMOS CASCODE LINE
xncp vcp vbn vss vss sg13_lv_nmos w=12u l=1u ng=2
xdcp vcp vcp vdd vdd sg13_lv_pmos w=3u l=0.5u       ; weak diode leaves the folded source 0.1 V past Vdsat

* NMOS CASCODE LINE
xpcn vcn vbp vdd vdd sg13_lv_pmos w=12u l=0.5u ng=2
xdcn vcn vcn vss vss sg13_lv_nmos w=2u l=1u         ; weak diode keeps the sink in saturation
.ends gm_bias
