* step: 5 uA input step at codes 0, 256 and 511 from bench sources
.include design/gm_cell.spice
.include design/mim_array.spice
.include design/cdcta_core.spice
.include design/causal_trim.spice

vsup vdd 0 dc {vdd}
iref vdd iref 10u
vclk clk 0 dc 0
vrstn rst_n 0 dc 0

* CODE AND PHASES FROM BENCH SOURCES, held as after calibration
vd_code0 d_code0 0 dc 0
vd_code1 d_code1 0 dc 0
vd_code2 d_code2 0 dc 0
vd_code3 d_code3 0 dc 0
vd_code4 d_code4 0 dc 0
vd_code5 d_code5 0 dc 0
vd_code6 d_code6 0 dc 0
vd_code7 d_code7 0 dc 0
vd_code8 d_code8 0 dc 0
vd_rst_cap d_rst_cap 0 dc {vdd}
vd_dump d_dump 0 dc {vdd}
vd_int_r d_int_r 0 dc 0
vd_int_t d_int_t 0 dc 0
vd_rev d_rev 0 dc 0
vd_strobe d_strobe 0 dc 0
vd_done d_done 0 dc 0
vd_at_limit d_at_limit 0 dc 0

* NORTON INPUT, 5 UA STEP WITH A 200 PS EDGE
* The circuit starts from its operating point and stays flat, so the base is
* taken over the first 9 ns and the step follows at 10 ns.
istep 0 nin pwl(0 0 10n 0 10.2n 5u)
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

.csparam vdd_level={vdd}

.control
save i(vload)
setplot const
set code_source = vd_code
let search_bits = 0
let worst = 0
foreach step_code 0 256 511
  setplot const
  let code = $step_code
.include benches/code_search.inc
  tran 0.2n 1.51u
  meas tran base avg i(vload) from=0 to=9n
  meas tran peak max i(vload) from=10n to=1.31u
  meas tran final avg i(vload) from=1.31u to=1.51u
  let os = 100*(peak - final)/(final - base)
  set os_value = "$&os"
  echo "overshoot_code$step_code = $os_value"
  setplot const
  if $os_value gt worst
    let worst = $os_value
  end
end
echo "overshoot_pct = $&worst"
.endc
.end
