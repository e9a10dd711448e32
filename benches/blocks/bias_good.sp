* bias_good: supply at which the start-up hold lets go, against the references
.include design/gm_cell.spice
.include design/mim_array.spice
.include design/cdcta_core.spice

* SUPPLY RAMP OVER 20 US, THE DETECTOR ON A SERIES SOURCE OF ITS OWN
vsup vdd 0 dc {vdd} pwl(0 0 20u {vdd})
vs_good vdd_good vdd dc 0

* REFERENCES, DAC AND CORE AT THE RESET CODE
iref vdd iref 10u
xbias iref vcm tap_hi tap_lo vrst vth idac icdu vbs vdd 0 bias
xdac code0 code1 code2 code3 code4 code5 code6 code7 code8 idac ibias vdd 0 tune_dac
xcore iin iout vcm ibias vbs icdu rep_inp rep_inn rep_out cr ct vdd vdd 0 cdcta_core
xb0 code0 0 vdd 0 sg13g2_buf_1
xb1 code1 0 vdd 0 sg13g2_buf_1
xb2 code2 0 vdd 0 sg13g2_buf_1
xb3 code3 0 vdd 0 sg13g2_buf_1
xb4 code4 0 vdd 0 sg13g2_buf_1
xb5 code5 0 vdd 0 sg13g2_buf_1
xb6 code6 0 vdd 0 sg13g2_buf_1
xb7 code7 0 vdd 0 sg13g2_buf_1
xb8 code8 vdd vdd 0 sg13g2_buf_1

* REPLICA HELD, NORTON INPUT AND LOAD
vrp rep_inp 0 dc 0.5
vrn rep_inn 0 dc 0.5
rro rep_out ct 1k
rsrc nin 0 100k
csrc nin 0 0.2p
cblk nin iin 10n
rload iout vload 1k
cload iout 0 0.5p
vload vload 0 0.5

* DETECTOR AND ITS KIT BUFFER, AS IN THE TOP LEVEL
xgood vbs good vdd_good 0 bias_good
xbgd good_a good vdd 0 sg13g2_buf_1

* SECOND DETECTOR WITH NO REFERENCE CURRENT
xidle 0 idle vdd 0 bias_good
xbidle idle_a idle vdd 0 sg13g2_buf_1

.csparam vdd_level={vdd}
.csparam t_ramp=20u

.control
save v(vdd) v(vcm) v(tap_hi) v(vrst) v(vth) v(ibias) v(good_a) v(idle_a) i(vs_good) v(iref)
tran 20n 22u 0 20n

* RISE AT THE LOGIC'S THRESHOLD
let half = vdd_level/2
meas tran t_good when v(good_a)=half rise=1
let tmp = vdd_level*t_good/t_ramp
echo "rise_v = $&tmp"
set rise = "$&tmp"
* Below about 0.4 V every gate is under threshold, so the output is read from
* there on, up to 0.2 us before the rise, and for the idle copy to the end.
let t_low = 0.4*t_ramp/vdd_level
let t_before = t_good - 200n
meas tran low_before_v max v(good_a) from=$&t_low to=$&t_before
meas tran idle_v max v(idle_a) from=$&t_low to=22u
let tmp = 1000*idle_v
echo "idle_mv = $&tmp"

* REFERENCES WITHIN 1 % OF THEIR VALUES AT 1.08 V
let t_min = 1.08*t_ramp/vdd_level
let step = v(tap_hi) - v(vcm)
let segment = v(vth) - v(vrst)
let up = 0
foreach line step segment vcm ibias
  meas tran final find $line at=$&t_min
  let error = abs($line/final - 1)
  meas tran t_in when error=0.01 cross=last to=$&t_min
  let tmp = vdd_level*t_in/t_ramp
  echo "{$line}_up_v = $&tmp"
  if tmp gt up
    let up = tmp
  end
end
echo "references_up_v = $&up"
let tmp = 1000*($rise - up)
echo "margin_mv = $&tmp"

* DRAW ONCE UP
meas tran i_good avg i(vs_good) from=21u to=22u
let tmp = -1e6*i_good
echo "current_ua = $&tmp"

* REFERENCE PIN
meas tran iref_v find v(iref) at=22u
.endc
.end
