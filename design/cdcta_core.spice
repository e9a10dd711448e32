.subckt cdcta_core iin iout vcm ibias vbs icdu rep_inp rep_inn rep_out cr ct vdd_cdu vdd vss
* TUNED BIAS LINES
xgb ibias vbs vbp vcp vcn vcmb vdd vss gm_bias

* CURRENT DIFFERENCING UNIT
xcdu iin nsum n1 icdu vdd_cdu vss cdu                ; own supply pin, so the supply bench can split it out

* TRANSCONDUCTORS
xgm1 n1 vcm1 n2 nsum vbn1 vbs1 vbp1 vcp vcn vdd vss gm_pp
xgm2 n2 vcm2 n3 nsum vbn2 vbs2 vbp2 vcp vcn vdd vss gm_pp
xgm3 n3 vcm3 n4 n2 vbn3 vbs3 vbp3 vcp vcn vdd vss gm_pm
xgm4 n4 vcm4 iout n3 vbn4 vbs4 vbp4 vcp vcn vdd vss gm_pm
xgmr rep_inp rep_inn rep_out vbnr vbsr vbpr vcp vcn vdd vss gm_unit_pos

* INTEGRATING CAPACITORS, node parasitics included in the counts
xc1a n1 vss mim_x16
xc1b n1 vss mim_x1
xc2a n2 vss mim_x32
xc2b n2 vss mim_x16
xc2c n2 vss mim_x8
xc2d n2 vss mim_x2
xc3a n3 vss mim_x32
xc3b n3 vss mim_x32
xc3c n3 vss mim_x16
xc3d n3 vss mim_x8
xc3e n3 vss mim_x2
xc3f n3 vss mim_x1
xc4a n4 vss mim_x32
xc4b n4 vss mim_x32
xc4c n4 vss mim_x16
xc4d n4 vss mim_x8
xcra cr vss mim_x16
xcrb cr vss mim_x8
xcrc cr vss mim_x4
xcrd cr vss mim_x2
xcre cr vss mim_x2
xcta ct vss mim_x16
xctb ct vss mim_x8
xctc ct vss mim_x4
xctd ct vss mim_x2
xcte ct vss mim_x2

* OWN LINES OF EACH TRANSCONDUCTOR, gmr's as the filter's
* rep_inn is gmr's own vcm line (below), brought out for the benches only.
xv1 vcm vcm1 vss gm_vcm_line
xv2 vcm vcm2 vss gm_vcm_line
xv3 vcm vcm3 vss gm_vcm_line
xv4 vcm vcm4 vss gm_vcm_line
xvb vcm vcmb vss gm_vcm_line
xl1 ibias vbs vbp vbn1 vbs1 vbp1 vdd vss gm_lines
xl2 ibias vbs vbp vbn2 vbs2 vbp2 vdd vss gm_lines
xl3 ibias vbs vbp vbn3 vbs3 vbp3 vdd vss gm_lines
xl4 ibias vbs vbp vbn4 vbs4 vbp4 vdd vss gm_lines
xlr ibias vbs vbp vbnr vbsr vbpr vdd vss gm_lines

* gmr's line has the filter lines' capacitors but a quarter of their resistor.
* Its input steps by 44 mV one cycle ahead of the CT window, which no filter
* line sees; through the pair that kicked the full line by 0.36 mV, 0.30 % of
* the step still left when the window opened (tt). The gate draws no current,
* so the line's DC level and the unit's G stay those of the filter's units.
xrvr vcm rep_inn vss rppd w=4u l=9u                  ; 0.6 kohm, 8 ns with the line's 13 pF
xdvr rep_inn vss mim_x16
xmvr vss rep_inn vss vss sg13_lv_nmos w=200u l=4u ng=4

* SHARED LINE DECOUPLING
xdvbp vbp vdd mim_x2               ; small, so the replica loop settles within a trial
xdvbn ibias vss mim_x4
xdvcp vdd vcp mim_x8               ; cascode gates held to their own rails
xmvcp vdd vcp vdd vdd sg13_lv_pmos w=200u l=4u ng=4   ; 9 pF, the units pump vcp through the cascodes' Cgs
xdvcn vcn vss mim_x8

.ends cdcta_core
