.subckt gm_pp inp inn out1 out2 vbn vbs vbp vcp vcn vdd vss
xu1 inp inn out1 vbn vbs vbp vcp vcn vdd vss gm_unit_pos
xu2 inp inn out2 vbn vbs vbp vcp vcn vdd vss gm_unit_pos
.ends gm_pp

.subckt gm_pm inp inn out1 out2 vbn vbs vbp vcp vcn vdd vss
xu inp inn out2 out1 vbn vbs vbp vcp vcn vdd vss gm_unit
.ends gm_pm
