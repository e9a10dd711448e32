* bias_good_samples: the logic's bias_good input as the supply comes up to the corner's value, one mismatch sample a run
.include design/gm_cell.spice
.include design/mim_array.spice
.include design/cdcta_core.spice
.include design/causal_trim.spice

* SUPPLY, RESET HELD, CODE 256
vsup vdd 0 dc {vdd}
iref vdd iref 10u
vclk clk 0 dc 0
vrstn rst_n 0 dc 0
vd_code0 d_code0 0 dc 0
vd_code1 d_code1 0 dc 0
vd_code2 d_code2 0 dc 0
vd_code3 d_code3 0 dc 0
vd_code4 d_code4 0 dc 0
vd_code5 d_code5 0 dc 0
vd_code6 d_code6 0 dc 0
vd_code7 d_code7 0 dc 0
vd_code8 d_code8 0 dc {vdd}
vd_rst_cap d_rst_cap 0 dc {vdd}
vd_int_r d_int_r 0 dc 0
vd_int_t d_int_t 0 dc 0
vd_dump d_dump 0 dc {vdd}
vd_rev d_rev 0 dc 0
vd_strobe d_strobe 0 dc 0
vd_done d_done 0 dc 0
vd_at_limit d_at_limit 0 dc 0

* NORTON INPUT AND LOAD
rsrc iin 0 100k
csrc iin 0 0.2p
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

* OPERATING POINTS UP TO THE CORNER'S SUPPLY
* The detector has hysteresis, so its state at the supply is the one that the
* sweep from below carries there, as on a slow start-up.
dc vsup 0.85 $&vdd_level 0.01
let half = v(vdd)/2
meas dc rise_v when v(bias_good_a)=half rise=1
let last = length(v(vdd)) - 1
let top = v(vdd)[last]
let level = v(bias_good_a)[last]
echo "level_v = $&level"
let low = 0
if top lt vdd_level - 1m
  let low = 1
end
if level lt vdd_level/2
  let low = 1
end
echo "read_low = $&low"
.endc
.end
