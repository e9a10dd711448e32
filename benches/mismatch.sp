* mismatch: trim search over the code with two windows and a strobe a bit, then .ac at the settled code
* The operating points of the final .op and .ac hold the phase sources at their
* time-zero values, which is the state after done (caps in reset, output in the dump).
.include design/gm_cell.spice
.include design/mim_array.spice
.include design/cdcta_core.spice
.include design/causal_trim.spice

vsup vdd 0 dc {vdd}
iref vdd iref 10u
vclk clk 0 dc 0
vrstn rst_n 0 dc 0

* CODE FROM BENCH SOURCES
vd_code0 d_code0 0 dc 0
vd_code1 d_code1 0 dc 0
vd_code2 d_code2 0 dc 0
vd_code3 d_code3 0 dc 0
vd_code4 d_code4 0 dc 0
vd_code5 d_code5 0 dc 0
vd_code6 d_code6 0 dc 0
vd_code7 d_code7 0 dc 0
vd_code8 d_code8 0 dc 0

* ONE BIT'S PHASES, 50 NS CYCLES WITH 100 PS EDGES
vd_rst_cap d_rst_cap 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
vd_int_r d_int_r 0 pwl(0 0 10n 0 10.1n {vdd} 60n {vdd} 60.1n 0)
vd_dump d_dump 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 60n 0 60.1n {vdd} 110n {vdd} 110.1n 0 160n 0 160.1n {vdd})
vd_rev d_rev 0 pwl(0 0 60n 0 60.1n {vdd} 160n {vdd} 160.1n 0)
vd_int_t d_int_t 0 pwl(0 0 110n 0 110.1n {vdd} 160n {vdd} 160.1n 0)
vd_strobe d_strobe 0 pwl(0 0 160n 0 160.1n {vdd} 210n {vdd} 210.1n 0)
vd_done d_done 0 dc 0
vd_at_limit d_at_limit 0 dc 0

* NORTON INPUT AND LOAD FOR THE FINAL .AC
iin 0 nin dc 0 ac 1
rsrc nin 0 100k
csrc nin 0 0.2p
cblk nin iin 10n
rload iout vload 1k
cload iout 0 0.5p
vload vload 0 0.5

xdut vdd 0 iin iout iref clk rst_n done at_limit clk_a rstn_a cmp_a bias_good_a
+ d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6 d_code7 d_code8
+ d_rst_cap d_int_r d_int_t d_dump d_rev d_strobe d_done d_at_limit causal_trim

.csparam vdd_level={vdd}
.control
* The direct iteration never converges on this circuit, so it is skipped.
option noopiter
save v(xdut.q) v(xdut.vcm) v(xdut.xcore.n1) v(xdut.xcore.n2) v(xdut.xcore.n3) v(xdut.xcore.n4) i(vload)
op
let tmp = v(xdut.vcm)
set vcm_first = "$&tmp"

* One device's threshold draw is read at every trial and again before the .ac.
* A change would mean the die was drawn again during the search. The device is
* the comparator's, because the extracted core's devices are renumbered.
set delvto_field = "[delvto]"
set probe = n.xdut.xcmp.xm2.nsg13_lv_nmos

setplot const
let draw_first = @$probe$delvto_field
let draw_change = 0
set code_source = vd_code
let search_bits = 0
* The search ends on the largest code whose trial reads low, or on 0 when none
* does, which is the logic's code whenever the decision is monotonic in the
* code. It starts near the codes of the samples at tt, brackets the threshold
* in steps that double from 2, then halves the bracket. Over 30 samples this
* takes about half the logic's nine trials, and a start 30 codes off still
* takes about nine. Code 0 is never tried, as in the logic.
let start = 160
let low_code = 0
let high_code = 512
let widen = 2
let next = start
let trial = 0
let final_trial = 0
while high_code - low_code gt 1
  let code = next
  .include benches/code_search.inc

  tran 0.2n 191n 0 5n
  meas tran q_end find v(xdut.q) at=190n
  set q_value = "$&q_end"
  set trial_plot = $curplot
  setplot const
  let trial = trial + 1
  echo "trial$&trial = $&next"
  if $q_value lt vdd_level/2
    let low_code = next
    set final_plot = $trial_plot
    let final_trial = trial
  else
    let high_code = next
  end
  let tmp = abs(@$probe$delvto_field - draw_first)
  if tmp gt draw_change
    let draw_change = tmp
  end

  if high_code eq 512
    let next = low_code + widen
    if next gt 511
      let next = 511
    end
    let widen = 2*widen
  else
    if low_code eq 0
      let next = high_code - widen
      if next lt 1
        let next = 1
      end
      let widen = 2*widen
    else
      let next = floor((low_code + high_code)/2)
    end
  end
end
let code = low_code
echo "trials = $&trial"
echo "code = $&code"

* FILTER NODE OFFSETS FROM VCM
* The trial that set the code started from the operating point at that code,
* with the phase sources at their time-zero values, so its first point serves.
.include benches/code_search.inc
if final_trial eq 0
  op
else
  setplot $final_plot
end
let tmp = 1e3*abs(v(xdut.vcm)[0] - $vcm_first)
echo "vcm_shift_mv = $&tmp"
let worst = 0
foreach node n1 n2 n3 n4
  let tmp = 1e3*(v(xdut.xcore.$node)[0] - v(xdut.vcm)[0])
  echo "offset_mv_$node = $&tmp"
  if abs(tmp) gt worst
    let worst = abs(tmp)
  end
end
echo "node_offset_max_mv = $&worst"
setplot const
let tmp = abs(@$probe$delvto_field - draw_first)
if tmp gt draw_change
  let draw_change = tmp
end
let tmp = 1e6*draw_change
echo "draw_change_uv = $&tmp"

ac dec 50 1meg 40meg
let hdb = db(i(vload))
meas ac g1 find hdb at=1meg
let hn = hdb - g1
meas ac f3 when hn=-3.0103 fall=1
let err = 100*(f3/10meg - 1)
echo "ratio_error_pct = $&err"
.endc
.end
