.subckt gm_unit inp inn outa outb vbn vbs vbp vcp vcn vdd vss
* INPUT PAIR
xm1 da inp sa vss sg13_lv_nmos w=80u l=1u ng=16  ; long L for a low Vth at vcm 0.55 V and for matching
xm2 db inn sb vss sg13_lv_nmos w=80u l=1u ng=16
xmr sa sb vss rppd w=2u l=3u                 ; poly, so the source swing cannot modulate it

* TAILS, FOLLOW THE CODE
xmta sa vbn vss vss sg13_lv_nmos w=24u l=1u ng=4  ; drain capacitance here sets the copies' phase, so no larger
xmtb sb vbn vss vss sg13_lv_nmos w=24u l=1u ng=4

* FOLDED OUTPUT A, NEGATIVE COPY
xmpa da vbp vdd vdd sg13_lv_pmos w=48u l=0.5u ng=8  ; tail plus the fixed output branch
xmca outa vcp da vdd sg13_lv_pmos w=32u l=0.35u ng=4
xnca outa vcn xa vss sg13_lv_nmos w=64u l=0.5u ng=16
xnsa xa vbs vss vss sg13_lv_nmos w=20u l=2u ng=4    ; 50 uA from the reference line, whatever the code

* FOLDED OUTPUT B, POSITIVE COPY
xmpb db vbp vdd vdd sg13_lv_pmos w=48u l=0.5u ng=8
xmcb outb vcp db vdd sg13_lv_pmos w=32u l=0.35u ng=4
xncb outb vcn xb vss sg13_lv_nmos w=64u l=0.5u ng=16
xnsb xb vbs vss vss sg13_lv_nmos w=20u l=2u ng=4
.ends gm_unit
