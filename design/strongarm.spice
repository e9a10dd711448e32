.subckt strongarm inp inn clk q qb vdd vss
* INPUT PAIR
xm1 p inp tail vss sg13_lv_nmos w=32u l=1u ng=8  ; 32 um2 for 1 mV pair sigma, long L for a low Vth at 0.45 V common mode
xm2 r inn tail vss sg13_lv_nmos w=32u l=1u ng=8

* Keep the tail weak on purpose. It holds the pair near weak inversion, and the
* high gm/Id divides the latch offset by about 12 instead of 3.
xm0 tail clk vss vss sg13_lv_nmos w=0.3u l=1u

* REGENERATIVE LATCH
xm3 x y p vss sg13_lv_nmos w=4u l=1u  ; area for 0.25 mV input-referred
xm4 y x r vss sg13_lv_nmos w=4u l=1u
xm5 x y vdd vdd sg13_lv_pmos w=2u l=0.5u
xm6 y x vdd vdd sg13_lv_pmos w=2u l=0.5u

* PRECHARGE
xm7 x clk vdd vdd sg13_lv_pmos w=1u l=0.13u
xm8 y clk vdd vdd sg13_lv_pmos w=1u l=0.13u
xm9 p clk vdd vdd sg13_lv_pmos w=1u l=0.13u
xm10 r clk vdd vdd sg13_lv_pmos w=1u l=0.13u

* OUTPUT INVERTERS
* The inverters keep the SR latch off x and y. A latch gate hung on them
* couples its own output swing back and gives several mV of offset that
* depends on the previous decision.
xbx xb x vdd vss sg13g2_inv_1
xby yb y vdd vss sg13g2_inv_1

* SR LATCH
xsr1 q yb qb vdd vss sg13g2_nor2_1
xsr2 qb xb q vdd vss sg13g2_nor2_1

* WIRE LOADS
xcp1 p vss cparasitic c=3f
xcp2 r vss cparasitic c=3f
xcp3 x vss cparasitic c=3f
xcp4 y vss cparasitic c=3f
xcp5 tail vss cparasitic c=2f
.ends strongarm
