* replica: reset residual on CR and CT across three calibration trials at code 106
.include design/gm_cell.spice
.include design/mim_array.spice
.include design/cdcta_core.spice
.include design/causal_trim.spice

vsup vdd 0 dc {vdd}
iref vdd iref 10u
vclk clk 0 dc 0
vrstn rst_n 0 dc 0

* CODE 106, THE CALIBRATED TT CODE
vd_code0 d_code0 0 dc 0
vd_code1 d_code1 0 dc {vdd}
vd_code2 d_code2 0 dc 0
vd_code3 d_code3 0 dc {vdd}
vd_code4 d_code4 0 dc 0
vd_code5 d_code5 0 dc {vdd}
vd_code6 d_code6 0 dc {vdd}
vd_code7 d_code7 0 dc 0
vd_code8 d_code8 0 dc 0
vd_done d_done 0 dc 0
vd_at_limit d_at_limit 0 dc 0

* TRIAL PHASES
* One trial of seven 50 ns cycles is written once and repeated from 1 us on.
* Before that the sources hold their first value, which is the reset and dump
* state that cal_sar keeps while it waits.
vd_rst_cap d_rst_cap 0 pwl(0 {vdd} 100n {vdd} 100.1n 0 300n 0 300.1n {vdd} 350n {vdd}) r=0 td=1u
vd_int_r d_int_r 0 pwl(0 0 100n 0 100.1n {vdd} 150n {vdd} 150.1n 0 350n 0) r=0 td=1u
vd_dump d_dump 0 pwl(0 {vdd} 100n {vdd} 100.1n 0 150n 0 150.1n {vdd}
+ 200n {vdd} 200.1n 0 250n 0 250.1n {vdd} 350n {vdd}) r=0 td=1u
vd_rev d_rev 0 pwl(0 0 150n 0 150.1n {vdd} 250n {vdd} 250.1n 0 350n 0) r=0 td=1u
vd_int_t d_int_t 0 pwl(0 0 200n 0 200.1n {vdd} 250n {vdd} 250.1n 0 350n 0) r=0 td=1u
vd_strobe d_strobe 0 pwl(0 0 250n 0 250.1n {vdd} 300n {vdd} 300.1n 0 350n 0) r=0 td=1u

* NORTON INPUT, NO SIGNAL
rsrc nin 0 100k
csrc nin 0 0.2p
cblk nin iin 10n

* LOAD
rload iout vload 1k
cload iout 0 0.5p
vload vload 0 0.5

xdut vdd 0 iin iout iref clk rst_n done at_limit clk_a rstn_a cmp_a bias_good_a
+ d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6 d_code7 d_code8
+ d_rst_cap d_int_r d_int_t d_dump d_rev d_strobe d_done d_at_limit causal_trim

.control
save v(xdut.cr) v(xdut.ct) v(xdut.vrst) v(xdut.vth) v(xdut.rep_inp) v(xdut.rep_inn)
tran 0.1n 2.05u 0 0.2n

* QUIET DECISION VOLTAGE
meas tran vrst_quiet find v(xdut.vrst) at=999n
meas tran vth_quiet find v(xdut.vth) at=999n
let vdecision = vth_quiet - vrst_quiet
let tmp = 1e3*vdecision
echo "vdecision_mv = $&tmp"

* RESIDUAL 1 NS BEFORE EACH RELEASE
* Trial 1 starts from the long initial reset and is printed for reference only.
let worst_cr = 0
let worst_ct = 0
let worst_pct = 0
let worst_reference = 0
let worst_strobe = 0
foreach trial 1 2 3
  let t_start = 1u + ($trial - 1)*350n
  let t_hold = t_start + 99n
  let t_compare = t_start + 252n
  meas tran cr_hold find v(xdut.cr) at=$&t_hold
  meas tran ct_hold find v(xdut.ct) at=$&t_hold
  meas tran vrst_hold find v(xdut.vrst) at=$&t_hold
  meas tran vth_hold find v(xdut.vth) at=$&t_hold
  meas tran cr_strobe find v(xdut.cr) at=$&t_compare
  meas tran ct_strobe find v(xdut.ct) at=$&t_compare
  let residual_cr = 1e3*(cr_hold - vrst_hold)
  let residual_ct = 1e3*(ct_hold - vth_hold)
  let residual_pct = 100*((ct_hold - cr_hold) - vdecision)/vdecision
  let reference_pct = 100*((vth_hold - vrst_hold) - vdecision)/vdecision
  let compared = ct_strobe - cr_strobe
  if $trial eq 1
    echo "reset_residual_first_pct = $&residual_pct"
    let compared_first = compared
  else
    let strobe_pct = 100*(compared - compared_first)/vdecision
    if abs(residual_cr) gt abs(worst_cr)
      let worst_cr = residual_cr
    end
    if abs(residual_ct) gt abs(worst_ct)
      let worst_ct = residual_ct
    end
    if abs(residual_pct) gt abs(worst_pct)
      let worst_pct = residual_pct
    end
    if abs(reference_pct) gt abs(worst_reference)
      let worst_reference = reference_pct
    end
    if abs(strobe_pct) gt abs(worst_strobe)
      let worst_strobe = strobe_pct
    end
  end
end
echo "reset_residual_cr_mv = $&worst_cr"
echo "reset_residual_ct_mv = $&worst_ct"
echo "reset_residual_pct = $&worst_pct"

* SPLIT OF THE RESIDUAL
* reference_shift_pct is the part of reset_residual_pct carried by vrst and vth
* themselves. strobe_shift_pct compares the CT to CR difference 2 ns into the
* strobe, ahead of the comparator kickback, with that of trial 1, which starts
* from a quiet reset.
echo "reference_shift_pct = $&worst_reference"
echo "strobe_shift_pct = $&worst_strobe"

* CT STEP AT THE TRIAL 2 RELEASE
* CR already integrates 3 ns after the release, so only CT, which floats, is used.
meas tran ct_before find v(xdut.ct) at=1.449u
meas tran ct_after find v(xdut.ct) at=1.453u
let tmp = 100*(ct_after - ct_before)/vdecision
echo "release_step_pct = $&tmp"

* CT STEP AS ITS WINDOW OPENS
* CT already ramps once its window is open, so the ramp is extrapolated back
* to the edge from two points after it.
* The same is printed for CR, whose step enters the decision with the other sign.
let worst_window = 0
let worst_cr_window = 0
foreach t_start 1.35u 1.7u
  let t_before = $t_start + 199.5n
  let t_first = $t_start + 202n
  let t_second = $t_start + 212n
  meas tran ct_edge find v(xdut.ct) at=$&t_before
  meas tran ct_first find v(xdut.ct) at=$&t_first
  meas tran ct_second find v(xdut.ct) at=$&t_second
  let ct_open = ct_first - (ct_second - ct_first)*1.9/10
  let window_pct = 100*(ct_open - ct_edge)/vdecision
  if abs(window_pct) gt abs(worst_window)
    let worst_window = window_pct
  end
  let t_before = $t_start + 99.5n
  let t_first = $t_start + 102n
  let t_second = $t_start + 112n
  meas tran cr_edge find v(xdut.cr) at=$&t_before
  meas tran cr_first find v(xdut.cr) at=$&t_first
  meas tran cr_second find v(xdut.cr) at=$&t_second
  let cr_open = cr_first - (cr_second - cr_first)*1.9/10
  let window_pct = 100*(cr_open - cr_edge)/vdecision
  if abs(window_pct) gt abs(worst_cr_window)
    let worst_cr_window = window_pct
  end
end
echo "ct_window_step_pct = $&worst_window"
echo "cr_window_step_pct = $&worst_cr_window"

* REVERSED INPUT AT THE CT WINDOW
* The input reverses one cycle ahead of the CT window. What is left of its
* settling when the window opens is printed against its value at the window's
* end, 0.1 ns before int_t starts to rise. At the end of that edge the window's
* own switches kick the input for about 2 ns (0.49 % at ff_hot, -0.06 % just
* before it); input_edge_pct prints that for reference, and its charge on CT
* is in ct_window_step_pct, which is extrapolated back to the edge.
let din = v(xdut.rep_inp) - v(xdut.rep_inn)
meas tran din_open find din at=1.5499u
meas tran din_edge find din at=1.5501u
meas tran din_close find din at=1.599u
let tmp = 100*(din_open - din_close)/din_close
echo "input_settle_pct = $&tmp"
let tmp = 100*(din_edge - din_close)/din_close
echo "input_edge_pct = $&tmp"
.endc
.end
