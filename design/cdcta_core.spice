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
xc1b n1 vss mim_x4
xc2a n2 vss mim_x32
xc2b n2 vss mim_x16
xc2c n2 vss mim_x8
xc2d n2 vss mim_x4
xc2e n2 vss mim_x1
xc3a n3 vss mim_x32
xc3b n3 vss mim_x32
xc3c n3 vss mim_x16
xc3d n3 vss mim_x8
xc3e n3 vss mim_x2
xc4a n4 vss mim_x32
xc4b n4 vss mim_x32
xc4c n4 vss mim_x16
xc4d n4 vss mim_x4
xc4e n4 vss mim_x2
xc4f n4 vss mim_x1
* 31 plates each, not the 32 of the time-constant script. The CT window
* step and the copy's droop shift the replica's decision, and one plate
* less centres the calibrated cutoff over the corners.
xcra cr vss mim_x16
xcrb cr vss mim_x8
xcrc cr vss mim_x4
xcrd cr vss mim_x2
xcre cr vss mim_x1
xcta ct vss mim_x16
xctb ct vss mim_x8
xctc ct vss mim_x4
xctd ct vss mim_x2
xcte ct vss mim_x1

* VCM TO EACH TRANSCONDUCTOR THROUGH ITS OWN RC
* The pair's Cgs pumps the input node's swing into its inn gate. Node 1 swings
* 30 dB above node 4 at 40 MHz, so a shared vcm carried it straight to the output.
xrv1 vcm vcm1 vss rppd w=1u l=9u
xdv1 vcm1 vss mim_x16
xrv2 vcm vcm2 vss rppd w=1u l=9u
xdv2 vcm2 vss mim_x16
xrv3 vcm vcm3 vss rppd w=1u l=9u
xdv3 vcm3 vss mim_x16
xrv4 vcm vcm4 vss rppd w=1u l=9u
xdv4 vcm4 vss mim_x16
xrvb vcm vcmb vss rppd w=1u l=9u
xdvb vcmb vss mim_x16

* BIAS LINES OF EACH TRANSCONDUCTOR
* Node 1 swings 40 dB above node 4 at 40 MHz and gm1's drains couple it into
* its own gates. Each unit takes its tail, sink and source lines through its
* own RC, with the capacitor to the line's rail, so gm1 cannot pump them into
* gm4's output copy. The RCs sit outside gm_bias's replica loop, and gmr gets
* the same lines as the filter's units.
xrbn1 ibias vbn1 vss rppd w=0.5u l=18u
xcbn1 vbn1 vss mim_x4
xrbs1 vbs vbs1 vss rppd w=0.5u l=36u
xcbs1 vbs1 vss mim_x8
xrbp1 vbp vbp1 vss rppd w=0.5u l=36u
xcbp1 vdd vbp1 mim_x8
xrbn2 ibias vbn2 vss rppd w=0.5u l=18u
xcbn2 vbn2 vss mim_x4
xrbs2 vbs vbs2 vss rppd w=0.5u l=36u
xcbs2 vbs2 vss mim_x8
xrbp2 vbp vbp2 vss rppd w=0.5u l=36u
xcbp2 vdd vbp2 mim_x8
xrbn3 ibias vbn3 vss rppd w=0.5u l=18u
xcbn3 vbn3 vss mim_x4
xrbs3 vbs vbs3 vss rppd w=0.5u l=36u
xcbs3 vbs3 vss mim_x8
xrbp3 vbp vbp3 vss rppd w=0.5u l=36u
xcbp3 vdd vbp3 mim_x8
xrbn4 ibias vbn4 vss rppd w=0.5u l=18u
xcbn4 vbn4 vss mim_x4
xrbs4 vbs vbs4 vss rppd w=0.5u l=36u
xcbs4 vbs4 vss mim_x8
xrbp4 vbp vbp4 vss rppd w=0.5u l=36u
xcbp4 vdd vbp4 mim_x8
xrbnr ibias vbnr vss rppd w=0.5u l=18u
xcbnr vbnr vss mim_x4
xrbsr vbs vbsr vss rppd w=0.5u l=36u
xcbsr vbsr vss mim_x8
xrbpr vbp vbpr vss rppd w=0.5u l=36u
xcbpr vdd vbpr mim_x8

* SHARED LINE DECOUPLING
xdvbp vdd vbp mim_x2               ; small, so the replica loop settles within a trial
xdvbn ibias vss mim_x4
xdvcp vdd vcp mim_x8               ; cascode gates held to their own rails
xdvcn vcn vss mim_x8

* WIRE LOAD ESTIMATES
xwn1 n1 vss cparasitic c=30f
xwn2 n2 vss cparasitic c=40f
xwn3 n3 vss cparasitic c=40f
xwn4 n4 vss cparasitic c=30f
xwsum nsum vss cparasitic c=30f
xwrep rep_out vss cparasitic c=20f
xwcr cr vss cparasitic c=15f
xwct ct vss cparasitic c=15f
xwib ibias vss cparasitic c=40f
.ends cdcta_core
