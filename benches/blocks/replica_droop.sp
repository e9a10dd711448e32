* replica_droop: replica G R and the decision shift that its droop gives, at three codes
.include design/gm_cell.spice
.include design/mim_array.spice
.include design/cdcta_core.spice

vsup vdd 0 dc {vdd}
iref vdd iref 10u

* REFERENCES, DAC AND CORE AS IN THE TOP LEVEL
xbias iref vcm tap_hi tap_lo vrst vth idac icdu vbs vdd 0 bias
xdac code0 code1 code2 code3 code4 code5 code6 code7 code8 idac ibias vdd 0 tune_dac
xcore iin iout vcm ibias vbs icdu rep_inp rep_inn rep_out cr ct vdd vdd 0 cdcta_core
xsw tap_hi tap_lo rep_inp rep_out cr ct vrst vrst vth rst_cap int_r int_t dmp rev vdd 0 replica_sw
rin iin vcm 100k
rload iout vcm 1k

* CODE
vc0 c0 0 dc 0
vc1 c1 0 dc 0
vc2 c2 0 dc 0
vc3 c3 0 dc 0
vc4 c4 0 dc 0
vc5 c5 0 dc 0
vc6 c6 0 dc 0
vc7 c7 0 dc 0
vc8 c8 0 dc {vdd}
xb0 code0 c0 vdd 0 sg13g2_buf_1
xb1 code1 c1 vdd 0 sg13g2_buf_1
xb2 code2 c2 vdd 0 sg13g2_buf_1
xb3 code3 c3 vdd 0 sg13g2_buf_1
xb4 code4 c4 vdd 0 sg13g2_buf_1
xb5 code5 c5 vdd 0 sg13g2_buf_1
xb6 code6 c6 vdd 0 sg13g2_buf_1
xb7 code7 c7 vdd 0 sg13g2_buf_1
xb8 code8 c8 vdd 0 sg13g2_buf_1

* CR WINDOW HELD OPEN, CR FORCED
vrc rc 0 dc 0
vir ir 0 dc {vdd}
vit it 0 dc 0
vdm dm 0 dc 0
vrv rv 0 dc 0
xbrc rst_cap rc vdd 0 sg13g2_buf_1
xbir int_r ir vdd 0 sg13g2_buf_1
xbit int_t it vdd 0 sg13g2_buf_1
xbdm dmp dm vdd 0 sg13g2_buf_1
xbrv rev rv vdd 0 sg13g2_buf_1
vforce cr 0 dc 0.45
vct ct 0 dc 0.6

.control
* Vectors belong to the plot of their op, so results are carried in variables.
op
let tmp = v(vdd)
set vsupply = "$&tmp"
set worst_shift = 0
set worst_gr = 1e9
foreach code 64 256 448
  foreach bit 0 1 2 3 4 5 6 7 8
    let level = $vsupply*(floor($code/2^$bit) - 2*floor($code/2^($bit + 1)))
    alter vc$bit dc = $&level
  end

  * LEVELS OF BOTH WINDOWS
  alter vrv dc = 0
  op
  let tmp = v(vrst)
  set v_rst = "$&tmp"
  let tmp = v(vth)
  set v_th = "$&tmp"
  let tmp = v(tap_hi) - v(vcm)
  set dvin = "$&tmp"
  let tmp = $v_rst + ($v_th - $v_rst)/4
  set v_cr = "$&tmp"
  let tmp = $v_th - ($v_th - $v_rst)/4
  set v_ct = "$&tmp"
  let tmp = ($v_rst + $v_th)/2
  set v_mid = "$&tmp"

  * CR WINDOW, INPUT +DVIN
  alter vforce dc = $v_cr
  op
  let tmp = i(vforce)
  set ir_cr = "$&tmp"
  alter vforce dc = $v_mid
  op
  let tmp = i(vforce)
  set ir_mid = "$&tmp"
  alter vforce dc = $v_ct
  op
  let tmp = i(vforce)
  set ir_ct = "$&tmp"

  * CT WINDOW, INPUT -DVIN, SEEN ON THE SAME PATH
  alter vrv dc = $vsupply
  alter vforce dc = $v_ct
  op
  let tmp = i(vforce)
  set it_ct = "$&tmp"
  alter vforce dc = $v_mid
  op
  let tmp = i(vforce)
  set it_mid = "$&tmp"

  let g_rep = ($ir_mid - $it_mid)/(2*$dvin)
  let r_rep = ($v_ct - $v_cr)/($ir_cr - $ir_ct)
  let gr = g_rep*r_rep
  let shift = 100*(($ir_cr - $it_ct)/($ir_mid - $it_mid) - 1)
  let vout = v(rep_out)
  echo "code $code: g = $&g_rep r = $&r_rep gr = $&gr shift_pct = $&shift rep_out = $&vout"
  if abs(shift) gt abs($worst_shift)
    set worst_shift = "$&shift"
  end
  if abs(gr) lt $worst_gr
    let tmp = abs(gr)
    set worst_gr = "$&tmp"
  end
end
echo "replica_gr = $worst_gr"
echo "droop_shift_pct = $worst_shift"
.endc
.end
