.subckt gm_unit_pos inp inn out vbn vbs vbp vcp vcn vdd vss
* INPUT PAIR
xm1 da inp sa vss sg13_lv_nmos w=80u l=1u ng=16
xm2 db inn sb vss sg13_lv_nmos w=80u l=1u ng=16
xmr sa sb vss rppd w=2u l=3u

* TAILS, FOLLOW THE CODE
xmta sa vbn vss vss sg13_lv_nmos w=24u l=1u ng=4
xmtb sb vbn vss vss sg13_lv_nmos w=24u l=1u ng=4

* UNUSED DRAIN ON ITS OWN FOLDED SOURCE
* A drain left on vdd gave xm1 0.24 V more than xm2, which put 5 uA through
* the degeneration, 3 uA of DC on the output and 2 % more G than gm_unit's
* forward copy. The cascode returns the branch's surplus to ground.
xmpa da vbp vdd vdd sg13_lv_pmos w=48u l=0.5u ng=8
xmca vss vcp da vdd sg13_lv_pmos w=32u l=0.35u ng=4

* FOLDED OUTPUT, POSITIVE COPY, drawn as in gm_unit
xmpb db vbp vdd vdd sg13_lv_pmos w=48u l=0.5u ng=8
xmcb out vcp db vdd sg13_lv_pmos w=32u l=0.35u ng=4
xncb out vcn xb vss sg13_lv_nmos w=64u l=0.5u ng=16
xnsb xb vbs vss vss sg13_lv_nmos w=20u l=2u ng=4
.ends gm_unit_pos
