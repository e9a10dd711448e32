StrongARM comparator on 4 pF inputs: kickback, decisions at +-1 mV, time and current
.include design/strongarm.spice

.param vcm=0.49 vstep=1m    ; CR and CT meet near vrst + 0.12 V
.param period=350n strobe=50n

* SUPPLIES
vsup vdd 0 {vdd}
vcmp vddc 0 {vdd}

* INPUT SOURCES
* The difference steps while the sampling switches are closed, so every
* strobe sees -1, +1 and -1 mV in turn. The first strobe only presets the latch.
vcm cm 0 {vcm}
vpos sp cm pwl(0 {-vstep/2} 180n {-vstep/2} 181n {vstep/2} 530n {vstep/2} 531n {-vstep/2})
vneg sn cm pwl(0 {vstep/2} 180n {vstep/2} 181n {-vstep/2} 530n {-vstep/2} 531n {vstep/2})
xrp sp tp 0 rppd w=1u l=12.3u  ; 3.2 kohm, a ladder tap
xrn sn tn 0 rppd w=1u l=12.3u

* SAMPLING SWITCHES
* The inputs float from 20 ns before each strobe to 30 ns after it ends.
vhold hold0 0 pulse(0 {vdd} 80n 200p 200p 100n {period})
xbh hold hold0 vdd 0 sg13g2_buf_1
xit track hold vdd 0 sg13g2_inv_1
xsnp tp track inp 0 sg13_lv_nmos w=1u l=0.13u
xspp tp hold inp vdd sg13_lv_pmos w=2u l=0.13u
xsnn tn track inn 0 sg13_lv_nmos w=1u l=0.13u
xspn tn hold inn vdd sg13_lv_pmos w=2u l=0.13u

* INPUT CAPACITORS
xcr1 inp 0 cap_cmim w=25.8u l=25.8u
xcr2 inp 0 cap_cmim w=25.8u l=25.8u
xcr3 inp 0 cap_cmim w=25.8u l=25.8u
xcr4 inp 0 cap_cmim w=25.8u l=25.8u
xct1 inn 0 cap_cmim w=25.8u l=25.8u
xct2 inn 0 cap_cmim w=25.8u l=25.8u
xct3 inn 0 cap_cmim w=25.8u l=25.8u
xct4 inn 0 cap_cmim w=25.8u l=25.8u

* STROBE
vstr str0 0 pulse(0 {vdd} 100n 200p 200p {strobe} {period})
xbc clk str0 vdd 0 sg13g2_buf_1

* COMPARATOR AND LOAD
xdut inp inn clk q qb vddc 0 strongarm
xload cmp q vdd 0 sg13g2_buf_1

.control
set num_threads=1
option method=gear reltol=1e-4
save v(vdd) v(inp) v(inn) v(clk) v(q) v(qb) i(vcmp)
tran 20p 900n

* DECISIONS
let vsupply = v(vdd)[0]
let vmid = 0.5*vsupply
let vhigh = 0.9*vsupply
let vlow = 0.1*vsupply
meas tran q_pos find v(q) at=499n
meas tran q_pos_hold find v(q) at=780n
meas tran q_neg find v(q) at=849n
meas tran qb_neg find v(qb) at=849n
let dec_pos_ok = (q_pos gt vhigh) and (q_pos_hold gt vhigh)
let dec_neg_ok = (q_neg lt vlow) and (qb_neg gt vhigh)
print dec_pos_ok
print dec_neg_ok

* DECISION TIME
meas tran t_clk_pos when v(clk)=$&vmid rise=2
meas tran t_q_pos when v(q)=$&vhigh rise=1 from=450n
meas tran t_clk_neg when v(clk)=$&vmid rise=3
meas tran t_qb_neg when v(qb)=$&vhigh rise=1 from=800n
let t_pos = t_q_pos - t_clk_pos
let t_neg = t_qb_neg - t_clk_neg
let t_decide_ns = 1e9*((t_pos gt t_neg)*t_pos + (t_pos le t_neg)*t_neg)
print t_decide_ns

* KICKBACK
meas tran vp_before find v(inp) at=448n
meas tran vn_before find v(inn) at=448n
meas tran vp_after find v(inp) at=525n
meas tran vn_after find v(inn) at=525n
meas tran vp_before3 find v(inp) at=798n
meas tran vn_before3 find v(inn) at=798n
meas tran vp_after3 find v(inp) at=875n
meas tran vn_after3 find v(inn) at=875n
let kick_diff_pos = (vp_after - vn_after) - (vp_before - vn_before)
let kick_diff_neg = (vp_after3 - vn_after3) - (vp_before3 - vn_before3)
let kick_cm_pos = (vp_after + vn_after - vp_before - vn_before)/2
let kick_cm_neg = (vp_after3 + vn_after3 - vp_before3 - vn_before3)/2
let kd_pos = abs(kick_diff_pos)
let kd_neg = abs(kick_diff_neg)
let kc_pos = abs(kick_cm_pos)
let kc_neg = abs(kick_cm_neg)
* round to 1 uV, below the solver's resolution on 4 pF
let kickback_diff_mv = 1e-3*floor(1e6*((kd_pos gt kd_neg)*kd_pos + (kd_pos le kd_neg)*kd_neg) + 0.5)
let kickback_cm_mv = 1e-3*floor(1e6*((kc_pos gt kc_neg)*kc_pos + (kc_pos le kc_neg)*kc_neg) + 0.5)
* largest excursion while the strobe is high, after regeneration
let vdiff_pos = abs(v(inp) - v(inn) - vp_before + vn_before)
meas tran kick_peak_pos max vdiff_pos from=449n to=525n
let vdiff_neg = abs(v(inp) - v(inn) - vp_before3 + vn_before3)
meas tran kick_peak_neg max vdiff_neg from=799n to=875n
let kickback_peak_mv = 1e3*((kick_peak_pos gt kick_peak_neg)*kick_peak_pos + (kick_peak_pos le kick_peak_neg)*kick_peak_neg)
print kickback_diff_mv
print kickback_cm_mv
print kickback_peak_mv

* KICKBACK AGAINST THE DECISION
* vth - vrst is 232 mV at tt in the replica testbench, the smallest of the corners.
let kickback_pct = 100*kickback_diff_mv/232
let kickback_peak_pct = 100*kickback_peak_mv/232
print kickback_pct
print kickback_peak_pct

* SUPPLY CURRENT
meas tran i_cmp avg i(vcmp) from=440n to=790n
let i_avg_ua = -1e6*i_cmp
print i_avg_ua
.endc
.end
