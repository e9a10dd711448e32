* dac: replica transconductance at every code against the calibration target
.include design/gm_cell.spice
.include design/mim_array.spice
.include design/cdcta_core.spice
.include design/replica_sw.spice

vsup vdd 0 dc {vdd}
iref vdd iref 10u
xbias iref vcm tap_hi tap_lo vrst vth idac icdu vbs vdd 0 bias
xdac code0 code1 code2 code3 code4 code5 code6 code7 code8 idac ibias vdd 0 tune_dac
xcore 0 iout vcm ibias vbs icdu rep_inp rep_inn rep_out cr ct vdd vdd 0 cdcta_core
rload iout vload 1k
vload vload 0 0.5

* CODE THROUGH KIT BUFFERS
xb0 code0 d0 vdd 0 sg13g2_buf_1
xb1 code1 d1 vdd 0 sg13g2_buf_1
xb2 code2 d2 vdd 0 sg13g2_buf_1
xb3 code3 d3 vdd 0 sg13g2_buf_1
xb4 code4 d4 vdd 0 sg13g2_buf_1
xb5 code5 d5 vdd 0 sg13g2_buf_1
xb6 code6 d6 vdd 0 sg13g2_buf_1
xb7 code7 d7 vdd 0 sg13g2_buf_1
xb8 code8 d8 vdd 0 sg13g2_buf_1
vd0 d0 0 dc 0
vd1 d1 0 dc 0
vd2 d2 0 dc 0
vd3 d3 0 dc 0
vd4 d4 0 dc 0
vd5 d5 0 dc 0
vd6 d6 0 dc 0
vd7 d7 0 dc 0
vd8 d8 0 dc 0

* REPLICA INPUTS SET TO THE SIMULATED TAPS, OUTPUT HELD MID-WINDOW
vrp rep_inp 0 dc 0.5
vro rep_out 0 dc 0.45

* CR IN ITS WINDOW
* The replica integrates on CR together with rep_out, the steering switches
* and the comparator's input, so these hang on CR as in CR's window: its own
* path closed, the other paths and the reset open, the comparator in reset.
* They are the switch block's own cells. CT sits on vth, its reset level,
* because a floating CT behind the open switch sent every operating point into
* gmin and source stepping.
xswr rep_out cr sw_on sw_off vdd 0 replica_tg
xswt rep_out ct sw_off sw_on vdd 0 replica_tg
xswd rep_out vrst sw_off sw_on vdd 0 replica_tg
xswp rep_out vth sw_off sw_on vdd 0 replica_tg
xswc cr vrst sw_off sw_on vdd 0 replica_tg_reset
xdmc cr sw_on sw_off vdd 0 replica_tg_dummy
xwro rep_out 0 cparasitic c=30f
xwcr cr 0 cparasitic c=20f
vsw_on sw_on 0 dc {vdd}
vsw_off sw_off 0 dc 0
xcmp cr ct strobe q qb vdd 0 strongarm
vstrobe strobe 0 dc 0
vct ct vth dc 0

.csparam vdd_level={vdd}
.control
* The direct iteration never converges on this circuit, so it is skipped.
* Source stepping alone, with a third of the iterations, failed at ss_cold
* on a version of the units with a tail gate loop and was not tried again.
option noopiter
setplot const
set code_source = vd
let search_bits = 0
let period = 50n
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
alter vro dc = $vout
alter vro acmag = 1
ac lin 1 1meg 1meg
let tmp = abs(imag(i(vro)))/(2*pi*1e6)
set cr_f = "$&tmp"
alter vro acmag = 0
setplot const
let g_target = $dvr*$cr_f/(2*$dvin*period)
alter vro dc = $vout
let tmp = 1e3*$dvin
echo "dvin_mv = $&tmp"
let tmp = 1e12*$cr_f
echo "cr_pf = $&tmp"

* Adjacent pairs at every binary carry, where the steps are largest, and both ends.
let step_max = 0
let item = 0
foreach pair 0 1 1 2 3 4 7 8 15 16 31 32 63 64 127 128 255 256 510 511
  setplot const
  let code = $pair
.include benches/code_search.inc
.include benches/replica_g.inc
  if code eq 0
    let g_low = g
  end
  let item = item + 1
  if item % 2 eq 0
    let step = 100*(g - g_prev)/g_prev
    if abs(step) gt step_max
      let step_max = abs(step)
    end
  end
  let g_prev = g
end
let g_high = g_prev
let tmp = 1e6*g_target
echo "g_target_us = $&tmp"
let tmp = 1e6*g_low
echo "g_code0_us = $&tmp"
let tmp = 1e6*g_high
echo "g_code511_us = $&tmp"
let down = 100*(1 - g_low/g_target)
let up = 100*(g_high/g_target - 1)
echo "tune_down_pct = $&down"
echo "tune_up_pct = $&up"
let tmp = g_low/g_target
echo "gm_low_ratio = $&tmp"
let tmp = g_high/g_target
echo "gm_high_ratio = $&tmp"
echo "step_max_pct = $&step_max"
.endc
.end
