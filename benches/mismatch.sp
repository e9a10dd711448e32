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

xdut vdd 0 iin iout iref clk rst_n done at_limit clk_a rstn_a cmp_a
+ d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6 d_code7 d_code8
+ d_rst_cap d_int_r d_int_t d_dump d_rev d_strobe d_done d_at_limit causal_trim

.csparam vdd_level={vdd}
.control
save v(xdut.q) v(xdut.vcm) v(xdut.xcore.n1) v(xdut.xcore.n2) v(xdut.xcore.n3) v(xdut.xcore.n4) i(vload)
op
let tmp = v(xdut.vcm)
set vcm_first = "$&tmp"

* One device's threshold draw is read at every trial and again before the .ac.
* A change would mean the die was drawn again during the search.
set delvto_field = "[delvto]"
set probe = n.xdut.xcore.xgmr.xm2.nsg13_lv_nmos

setplot const
let draw_first = @$probe$delvto_field
let draw_change = 0
set code_source = vd_code
let search_bits = 9
let code = 0
.include benches/code_search.inc
echo "code = $&code"

* FILTER NODE OFFSETS FROM VCM
op
let tmp = 1e3*abs(v(xdut.vcm) - $vcm_first)
echo "vcm_shift_mv = $&tmp"
let worst = 0
foreach node n1 n2 n3 n4
  let tmp = 1e3*(v(xdut.xcore.$node) - v(xdut.vcm))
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
