* supply: output current against a 1 MHz signal on each block's own supply
.include design/gm_cell.spice
.include design/mim_array.spice
.include design/cdcta_core.spice
.include design/causal_trim.spice

* SUPPLIES, ONE SERIES SOURCE A BLOCK
vsup vdd 0 dc {vdd}
vs_bias vdd_bias vdd dc 0 ac 0
vs_dac vdd_dac vdd dc 0 ac 0
vs_cdu vdd_cdu vdd dc 0 ac 0
vs_gm vdd_gm vdd dc 0 ac 0
vs_all vdd_all vdd dc 0 ac 0

* REFERENCES AND DAC
iref vdd iref 10u
xbias iref vcm tap_hi tap_lo vrst vth idac icdu vbs vdd_bias 0 bias
xdac code0 code1 code2 code3 code4 code5 code6 code7 code8 idac ibias vdd_dac 0 tune_dac

* CORE, THE CDU ON A SUPPLY OF ITS OWN
xcore iin iout vcm ibias vbs icdu rep_inp rep_inn rep_out cr ct vdd_cdu vdd_gm 0 cdcta_core

* CODE THROUGH KIT BUFFERS ON THE DAC SUPPLY
xb0 code0 d0 vdd_dac 0 sg13g2_buf_1
xb1 code1 d1 vdd_dac 0 sg13g2_buf_1
xb2 code2 d2 vdd_dac 0 sg13g2_buf_1
xb3 code3 d3 vdd_dac 0 sg13g2_buf_1
xb4 code4 d4 vdd_dac 0 sg13g2_buf_1
xb5 code5 d5 vdd_dac 0 sg13g2_buf_1
xb6 code6 d6 vdd_dac 0 sg13g2_buf_1
xb7 code7 d7 vdd_dac 0 sg13g2_buf_1
xb8 code8 d8 vdd_dac 0 sg13g2_buf_1
vd0 d0 0 dc 0
vd1 d1 0 dc 0
vd2 d2 0 dc 0
vd3 d3 0 dc 0
vd4 d4 0 dc 0
vd5 d5 0 dc 0
vd6 d6 0 dc 0
vd7 d7 0 dc 0
vd8 d8 0 dc 0

* REPLICA HELD FOR THE CODE SEARCH
vrp rep_inp 0 dc 0.5
vro rep_out 0 dc 0.45
vcm_meas cr 0 dc 0 ac 0

* NORTON INPUT AND LOAD
rsrc nin 0 100k
csrc nin 0 0.2p
cblk nin iin 10n
rload iout vload 1k
cload iout 0 0.5p
vload vload 0 0.5

* WHOLE IP ON ONE SUPPLY, SAME CODE, PHASES AS AFTER CALIBRATION
iref_all vdd iref_all 10u
vclk clk 0 dc 0
vrstn rst_n 0 dc 0
vd_rst_cap d_rst_cap 0 dc {vdd}
vd_dump d_dump 0 dc {vdd}
vd_int_r d_int_r 0 dc 0
vd_int_t d_int_t 0 dc 0
vd_rev d_rev 0 dc 0
vd_strobe d_strobe 0 dc 0
vd_done d_done 0 dc 0
vd_at_limit d_at_limit 0 dc 0
rsrc_all nin_all 0 100k
csrc_all nin_all 0 0.2p
cblk_all nin_all iin_all 10n
rload_all iout_all vload_all 1k
cload_all iout_all 0 0.5p
vload_all vload_all 0 0.5
xip vdd_all 0 iin_all iout_all iref_all clk rst_n done at_limit clk_a rstn_a cmp_a bias_good_a
+ d0 d1 d2 d3 d4 d5 d6 d7 d8
+ d_rst_cap d_int_r d_int_t d_dump d_rev d_strobe d_done d_at_limit causal_trim

.csparam vdd_level={vdd}
.control
* The direct iteration never converges on these operating points, so it is
* skipped. Gmin stepping discards its end state and starts afresh anyway.
option noopiter
setplot const
let period = 50n

* CALIBRATION TARGET FROM THE SIMULATED LADDER AND CR
op
let tmp = v(tap_hi)
set vhigh = "$&tmp"
let tmp = v(tap_lo)
set vlow = "$&tmp"
let tmp = (v(tap_hi) - v(tap_lo))/2
set dvin = "$&tmp"
let tmp = v(vth) - v(vrst)
set dvr = "$&tmp"
let tmp = v(vcm)
set vmid = "$&tmp"
let tmp = (v(vth) + v(vrst))/2
set vout = "$&tmp"
alter vcm_meas acmag = 1
ac lin 1 1meg 1meg
let tmp = mag(i(vcm_meas))/(2*pi*1e6)
set cr_f = "$&tmp"
alter vcm_meas acmag = 0
setplot const
let g_target = $dvr*$cr_f/(2*$dvin*period)
alter vro dc = $vout

* CODE SEARCH ON THE REPLICA UNIT
* Keeps the largest code whose replica gm stays at or below the target, as
* the calibration does with its two reversed windows. The gm rises smoothly
* with the code, so after the logic's first two trials each trial is placed
* by a secant through the last two, inside the bracket that the trials have
* left, until the bracket is one code wide. From the sixth trial on the
* bracket is halved instead. This ends on the code that nine halvings give
* whenever gm rises with the code.
set code_source = vd
let search_bits = 0
let kept = 0
let failed = 512
let trial = 256
let last_code = 0
let last_g = 0
let trials = 0
while failed - kept gt 1
  setplot const
  let code = trial
  .include benches/code_search.inc
.include benches/replica_g.inc
  let trials = trials + 1
  if g le g_target
    let kept = trial
  else
    let failed = trial
  end
  if trials eq 1
    let next = 128
    if kept eq 256
      let next = 384
    end
  else
    if trials lt 6 and g ne last_g
      let next = floor(trial + (g_target - g)*(trial - last_code)/(g - last_g))
    else
      let next = floor((kept + failed)/2)
    end
  end
  let last_code = trial
  let last_g = g
  if next le kept
    let next = kept + 1
  end
  if next ge failed
    let next = failed - 1
  end
  let trial = next
end
echo "trials = $&trials"
let code = kept
.include benches/code_search.inc
alter vrp dc = $vmid
echo "code = $&code"

* ONE BLOCK'S SUPPLY AT A TIME
let re_sum = 0
let im_sum = 0
foreach block bias dac cdu gm
  alter vs_$block acmag = 1
  ac lin 1 1meg 1meg
  let tmp = real(i(vload))
  set re_part = "$&tmp"
  let tmp = imag(i(vload))
  set im_part = "$&tmp"
  alter vs_$block acmag = 0
  setplot const
  let re_sum = re_sum + $re_part
  let im_sum = im_sum + $im_part
  let tmp = 1e6*sqrt(($re_part)^2 + ($im_part)^2)
  echo "y_{$block}_us = $&tmp"
end
let tmp = 1e6*sqrt(re_sum^2 + im_sum^2)
echo "y_parts_us = $&tmp"

* WHOLE IP
alter vs_all acmag = 1
ac lin 1 1meg 1meg
let tmp = real(i(vload_all))
set re_whole = "$&tmp"
let tmp = imag(i(vload_all))
set im_whole = "$&tmp"
setplot const
let tmp = 1e6*sqrt(($re_whole)^2 + ($im_whole)^2)
echo "y_total_us = $&tmp"
let tmp = 1e6*sqrt(($re_whole - re_sum)^2 + ($im_whole - im_sum)^2)
echo "y_rest_us = $&tmp"
.endc
.end
