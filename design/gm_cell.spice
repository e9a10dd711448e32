.subckt gm_pp inp inn out1 out2 vbn vbs vbp vcp vcn vdd vss
xu1 inp inn out1 vbn vbs vbp vcp vcn vdd vss gm_unit_pos
xu2 inp inn out2 vbn vbs vbp vcp vcn vdd vss gm_unit_pos
.ends gm_pp

.subckt gm_pm inp inn out1 out2 vbn vbs vbp vcp vcn vdd vss
xu inp inn out2 out1 vbn vbs vbp vcp vcn vdd vss gm_unit
.ends gm_pm

* OWN BIAS LINES OF ONE TRANSCONDUCTOR
* Each line reaches its units through its own RC to the line's rail, so node
* 1's stopband swing cannot reach gm4 through a shared line.
.subckt gm_lines vbn vbs vbp vbnk vbsk vbpk vdd vss
xrbn vbn vbnk vss rppd w=0.5u l=18u
xcbn vbnk vss mim_x4
xrbs vbs vbsk vss rppd w=0.5u l=36u
xcbs vbsk vss mim_x8
xrbp vbp vbpk vss rppd w=0.5u l=36u
xcbp vbpk vdd mim_x8                 ; bottom plate on vdd, so its own load goes to the rail it decouples to
.ends gm_lines

* The second device's Cgs carries the source nodes' common-mode current into
* this line, so it takes dense gate capacitance besides the MIM plate.
.subckt gm_vcm_line vcm vcmk vss
xrv vcm vcmk vss rppd w=1u l=9u
xdv vcmk vss mim_x16
xmv vss vcmk vss vss sg13_lv_nmos w=200u l=4u ng=4     ; 9 pF, a 4 um channel keeps its RC out of the band
.ends gm_vcm_line
