.subckt cdcta_core iin iout vcm ibias icdu rep_inp rep_inn rep_out cr ct vdd vss
* TUNED BIAS LINES
xgb ibias vbp vcp vcn vcmb vdd vss gm_bias

* CURRENT DIFFERENCING UNIT
xcdu iin nsum n1 icdu vdd vss cdu

* TRANSCONDUCTORS
xgm1 n1 vcm1 n2 nsum ibias vbp vcp vcn vdd vss gm_pp
xgm2 n2 vcm2 n3 nsum ibias vbp vcp vcn vdd vss gm_pp
xgm3 n3 vcm3 n4 n2 ibias vbp vcp vcn vdd vss gm_pm
xgm4 n4 vcm4 iout n3 ibias vbp vcp vcn vdd vss gm_pm
xgmr rep_inp rep_inn rep_out ibias vbp vcp vcn vdd vss gm_unit_pos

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
xcr cr vss mim_x32                 ; 3.93 pF, same plates as C1 to C4
xct ct vss mim_x32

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

* BIAS LINE DECOUPLING
xdvbp vdd vbp mim_x16              ; folded sources follow vdd
xdvbn ibias vss mim_x16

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
