tune_dac block bench: transfer, steps, output resistance and settling

.include design/tune_dac.spice

.options method=gear reltol=1e-4

* SUPPLY
vsup vdd 0 {vdd}
vdac vdd vdd_dac dc 0

* REFERENCE THROUGH A COPY OF THE BIAS BLOCK'S CASCODE MIRROR
iref vdd nref dc 10u
xnb m0 m0 0 0 sg13_lv_nmos w=4u l=2u
xnt nref nref m0 0 sg13_lv_nmos w=4u l=2u
xnbd md m0 0 0 sg13_lv_nmos w=4u l=2u
xntd iref_dac nref md 0 sg13_lv_nmos w=4u l=2u

* CODE
* vcode carries the code for the .dc sweep. The transient leaves it at 0 and
* flips the low byte (pl) and the MSB (pm) instead: 0, 511, 0, 255, 256, 255.
vcode code 0 dc 0
vpl pl 0 dc 0 pwl(0 0 100n 0 100.1n 1 400n 1 400.1n 0 700n 0 700.1n 1 1000n 1 1000.1n 0 1300n 0 1300.1n 1)
vpm pm 0 dc 0 pwl(0 0 100n 0 100.1n 1 400n 1 400.1n 0 1000n 0 1000.1n 1 1300n 1 1300.1n 0)
.func bit(c, k) {floor((c + 0.25) / 2**k) - 2 * floor((c + 0.25) / 2**(k + 1))}
.func flip(q, p) {q + p - 2 * q * p}
bs0 s0 0 v = {vdd} * flip(bit(v(code), 0), v(pl))
bs1 s1 0 v = {vdd} * flip(bit(v(code), 1), v(pl))
bs2 s2 0 v = {vdd} * flip(bit(v(code), 2), v(pl))
bs3 s3 0 v = {vdd} * flip(bit(v(code), 3), v(pl))
bs4 s4 0 v = {vdd} * flip(bit(v(code), 4), v(pl))
bs5 s5 0 v = {vdd} * flip(bit(v(code), 5), v(pl))
bs6 s6 0 v = {vdd} * flip(bit(v(code), 6), v(pl))
bs7 s7 0 v = {vdd} * flip(bit(v(code), 7), v(pl))
bs8 s8 0 v = {vdd} * flip(bit(v(code), 8), v(pm))
rs0 s0 a0 1k
rs1 s1 a1 1k
rs2 s2 a2 1k
rs3 s3 a3 1k
rs4 s4 a4 1k
rs5 s5 a5 1k
rs6 s6 a6 1k
rs7 s7 a7 1k
rs8 s8 a8 1k
xbuf0 b0 a0 vdd 0 sg13g2_buf_1
xbuf1 b1 a1 vdd 0 sg13g2_buf_1
xbuf2 b2 a2 vdd 0 sg13g2_buf_1
xbuf3 b3 a3 vdd 0 sg13g2_buf_1
xbuf4 b4 a4 vdd 0 sg13g2_buf_1
xbuf5 b5 a5 vdd 0 sg13g2_buf_1
xbuf6 b6 a6 vdd 0 sg13g2_buf_1
xbuf7 b7 a7 vdd 0 sg13g2_buf_1
xbuf8 b8 a8 vdd 0 sg13g2_buf_1

* DEVICE UNDER TEST
xdut b0 b1 b2 b3 b4 b5 b6 b7 b8 iref_dac out vdd_dac 0 tune_dac

* LOAD, DIODE OF THE TAIL MIRROR AND ITS GATE LINE
* vsense carries the DAC output. It also shifts the output for the output
* resistance check, and vdiode carries the diode's own drain current.
vsense out load dc 0
vdiode load dd dc 0
xload dd load 0 0 sg13_lv_nmos w=10u l=2u
xcload load 0 cap_cmim w=51.6u l=51.6u

.control
set num_threads=1
let ilsb_ideal = 1.7 * 35e-6 / 511
let i0_ideal = 0.4 * 35e-6

* TRANSFER OVER ALL CODES
dc vcode 0 511 1
let idac = i(vsense)
let isupply = i(vdac)
let codes = v(code)
let i_code0_ua = idac[0] * 1e6
let i_code256_ua = idac[256] * 1e6
let i_code511_ua = idac[511] * 1e6
let i_supply_code0_ua = isupply[0] * 1e6
let i_supply_code511_ua = isupply[511] * 1e6
let upper = idac[1,511]
let lower = idac[0,510]
let steps = upper - lower
let step_max_pct = 100 * vecmax(steps / lower)
let step_min_pct = 100 * vecmin(steps / lower)
let lsb = (idac[511] - idac[0]) / 511
let dnl = steps / lsb - 1
let dnl_max_lsb = vecmax(abs(dnl))
let inl = (idac - idac[0] - codes * lsb) / lsb
let inl_max_lsb = vecmax(abs(inl))
let ideal = i0_ideal + codes * ilsb_ideal
let line_error_pct = 100 * vecmax(abs(idac / ideal - 1))
let gain_error_pct = 100 * abs(lsb / ilsb_ideal - 1)
print i_code0_ua i_code256_ua i_code511_ua
print step_max_pct step_min_pct dnl_max_lsb inl_max_lsb
print line_error_pct gain_error_pct
print i_supply_code0_ua i_supply_code511_ua

* OUTPUT RESISTANCE, FULL SCALE, OUTPUT MOVED FROM 0.35 TO 0.75 V
alter vcode dc=511
op
let shift = 0.35 - v(load)
set shift_low = $&shift
let shift = 0.75 - v(load)
set shift_high = $&shift
alter vsense dc=$shift_low
op
let sample = i(vsense)
set i_low = $&sample
let sample = v(out)
set v_low = $&sample
alter vsense dc=$shift_high
op
let sample = i(vsense)
set i_high = $&sample
let sample = v(out)
set v_high = $&sample
let rout_shift_pct = 100 * abs($i_low - $i_high) / $i_low * 0.4 / ($v_high - $v_low)
print rout_shift_pct
alter vsense dc=0
alter vcode dc=0

* SETTLING AFTER CODE STEPS
tran 0.2n 1600n
let itime = time
let iout_tran = i(vsense)
let iload_tran = i(vdiode)
let settle_ns = 0
let settle_load_ns = 0
foreach start 100 400 700 1000 1300
  let tstart = $start * 1e-9
  let tend = tstart + 300e-9
  let window = (itime gt tstart) * (itime lt tend)
  let tail = (itime gt tend - 20e-9) * window
  let final = mean(iout_tran * tail) / mean(tail)
  let late = window * (abs(iout_tran / final - 1) gt 1e-3)
  let settle = (vecmax(itime * late) - tstart) * 1e9
  if settle gt settle_ns
    let settle_ns = settle
  end
  let final = mean(iload_tran * tail) / mean(tail)
  let late = window * (abs(iload_tran / final - 1) gt 1e-3)
  let settle = (vecmax(itime * late) - tstart) * 1e9
  if settle gt settle_load_ns
    let settle_load_ns = settle
  end
end
print settle_ns settle_load_ns
.endc

.end
