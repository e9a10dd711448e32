tune_dac block bench: transfer, steps, output resistance and settling

.include design/gm_cell.spice
.include design/mim_array.spice
.include design/cdcta_core.spice

.options method=gear reltol=1e-4
.param t_window=150n
.csparam t_window={t_window}

* SUPPLY, THE DAC ON ITS OWN SOURCE
vsup vdd 0 {vdd}
vdac vdd vdd_dac dc 0

* REFERENCE THROUGH A COPY OF THE BIAS BLOCK'S CASCODE MIRROR
iref vdd nref dc 10u
xnb m0 m0 0 0 sg13_lv_nmos w=4u l=2u
xnt nref nref m0 0 sg13_lv_nmos w=4u l=2u
xnbd md m0 0 0 sg13_lv_nmos w=4u l=2u
xntd iref_dac nref md 0 sg13_lv_nmos w=4u l=2u

* SECOND DAC INTO THE CORE, FROM THE BIAS BLOCK
* Its code is not swept by .dc, so the core's operating point stays put while
* the first DAC's transfer is taken.
iref_core vdd iref_core dc 10u
xbias iref_core vcm tap_hi vrst vth idac_core icdu vbs vdd 0 bias
xdut_core c0 c1 c2 c3 c4 c5 c6 c7 c8 idac_core out_core vdd 0 tune_dac

* CODE
* vcode carries the first DAC's code for .dc and .op. In the transient both
* codes step as the search does when bits 8, 7 and 6 are rejected (256, 128,
* 64, 32), one code a 350 ns trial, then 511, 0, 255 and 256.
vcode code 0 dc 0 pwl(0 256 400n 256 400.1n 128 750n 128 750.1n 64 1100n 64 1100.1n 32
+ 1450n 32 1450.1n 511 1800n 511 1800.1n 0 2150n 0 2150.1n 255 2500n 255 2500.1n 256)
vcore code_core 0 dc 256 pwl(0 256 400n 256 400.1n 128 750n 128 750.1n 64 1100n 64 1100.1n 32
+ 1450n 32 1450.1n 511 1800n 511 1800.1n 0 2150n 0 2150.1n 255 2500n 255 2500.1n 256)
.func bit(c, k) {floor((c + 0.25) / 2**k) - 2 * floor((c + 0.25) / 2**(k + 1))}
bs0 s0 0 v = {vdd} * bit(v(code), 0)
bs1 s1 0 v = {vdd} * bit(v(code), 1)
bs2 s2 0 v = {vdd} * bit(v(code), 2)
bs3 s3 0 v = {vdd} * bit(v(code), 3)
bs4 s4 0 v = {vdd} * bit(v(code), 4)
bs5 s5 0 v = {vdd} * bit(v(code), 5)
bs6 s6 0 v = {vdd} * bit(v(code), 6)
bs7 s7 0 v = {vdd} * bit(v(code), 7)
bs8 s8 0 v = {vdd} * bit(v(code), 8)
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

* CODE OF THE SECOND DAC
bc0 t0 0 v = {vdd} * bit(v(code_core), 0)
bc1 t1 0 v = {vdd} * bit(v(code_core), 1)
bc2 t2 0 v = {vdd} * bit(v(code_core), 2)
bc3 t3 0 v = {vdd} * bit(v(code_core), 3)
bc4 t4 0 v = {vdd} * bit(v(code_core), 4)
bc5 t5 0 v = {vdd} * bit(v(code_core), 5)
bc6 t6 0 v = {vdd} * bit(v(code_core), 6)
bc7 t7 0 v = {vdd} * bit(v(code_core), 7)
bc8 t8 0 v = {vdd} * bit(v(code_core), 8)
rc0 t0 u0 1k
rc1 t1 u1 1k
rc2 t2 u2 1k
rc3 t3 u3 1k
rc4 t4 u4 1k
rc5 t5 u5 1k
rc6 t6 u6 1k
rc7 t7 u7 1k
rc8 t8 u8 1k
xbufc0 c0 u0 vdd 0 sg13g2_buf_1
xbufc1 c1 u1 vdd 0 sg13g2_buf_1
xbufc2 c2 u2 vdd 0 sg13g2_buf_1
xbufc3 c3 u3 vdd 0 sg13g2_buf_1
xbufc4 c4 u4 vdd 0 sg13g2_buf_1
xbufc5 c5 u5 vdd 0 sg13g2_buf_1
xbufc6 c6 u6 vdd 0 sg13g2_buf_1
xbufc7 c7 u7 vdd 0 sg13g2_buf_1
xbufc8 c8 u8 vdd 0 sg13g2_buf_1

* DEVICE UNDER TEST
xdut b0 b1 b2 b3 b4 b5 b6 b7 b8 iref_dac out vdd_dac 0 tune_dac

* LOAD OF THE FIRST DAC, DIODE OF THE TAIL MIRROR AND ITS GATE LINE
* vsense carries the DAC output and shifts it for the output resistance check.
vsense out load dc 0
vdiode load dd dc 0
xload dd load 0 0 sg13_lv_nmos w=10u l=2u
xcload load 0 cap_cmim w=51.6u l=51.6u

* LOAD OF THE SECOND DAC, THE CORE'S TAIL LINE
vsense_core out_core ibias dc 0
xcore 0 iout vcm ibias vbs icdu vcm vcm rep_out cr ct vdd vdd 0 cdcta_core
vro rep_out 0 dc 0.45
rload iout vload 1k
vload vload 0 0.5

* TAIL PROBE
* A copy of a unit's tail device reads gm4's own tail gate, behind its RC, so
* the settling print follows the current that sets gm.
bprobe pg 0 v = v(xcore.vbn4)
xprobe pd pg 0 0 sg13_lv_nmos w=24u l=1u ng=4
vprobe pd 0 dc 0.2

.control
set num_threads=1
let ilsb_ideal = 0.1e-6
let i0_ideal = 64 * ilsb_ideal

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

* HEADROOM AT THE TOP CODE, DAC AND TAILS
alter vcore dc=511
op
set vds_field = "[vds]"
set vdss_field = "[vdss]"
let worst = 1
foreach dev n.xdut_core.xbig.nsg13_lv_pmos n.xdut_core.xu8.xu0.xu0.xu0.xu0.xu0.xp.nsg13_lv_pmos n.xdut_core.xso8.nsg13_lv_pmos n.xdut_core.xoff.xu0.xu0.xu0.xp.nsg13_lv_pmos n.xdut_core.xso.nsg13_lv_pmos
  let h = @$dev$vds_field - @$dev$vdss_field
  if h lt worst
    let worst = h
  end
end
let dac_headroom_mv = 1e3*worst
let tmp = @n.xcore.xgm4.xu.xmta.nsg13_lv_nmos$vds_field - @n.xcore.xgm4.xu.xmta.nsg13_lv_nmos$vdss_field
let tail_headroom_mv = 1e3*tmp
print dac_headroom_mv tail_headroom_mv

* FINAL VALUES OF THE SEARCH STEPS
foreach code 128 64 32
  alter vcore dc=$code
  op
  let tmp = i(vsense_core)
  set dac_final_$code = "$&tmp"
  let tmp = i(vprobe)
  set tail_final_$code = "$&tmp"
end

* SETTLING AFTER CODE STEPS
alter vcode dc=256
alter vcore dc=256
tran 0.2n 2850n
let itime = time
let iout_tran = i(vsense_core)
let settle_ns = 0
foreach start 400 750 1100 1450 1800 2150 2500
  let tstart = $start * 1e-9
  let tend = tstart + 350e-9
  let window = (itime gt tstart) * (itime lt tend)
  let tail = (itime gt tend - 20e-9) * window
  let final = mean(iout_tran * tail) / mean(tail)
  let late = window * (abs(iout_tran / final - 1) gt 1e-3)
  let settle = (vecmax(itime * late) - tstart) * 1e9
  if settle gt settle_ns
    let settle_ns = settle
  end
end
print settle_ns

* ERROR AT THE FIRST WINDOW AFTER EACH SEARCH STEP, IN % OF THE FINAL VALUE
* The CR window opens t_window after the code edge (three 20 MHz cycles).
let dac_error_max_pct = 0
let tail_error_max_pct = 0
let t_at = 400e-9 + t_window
meas tran dac_at_128 find i(vsense_core) at=$&t_at
meas tran tail_at_128 find i(vprobe) at=$&t_at
let dac_error_128_pct = 100*(dac_at_128/$dac_final_128 - 1)
let tail_error_128_pct = 100*(tail_at_128/$tail_final_128 - 1)
print dac_error_128_pct tail_error_128_pct
if abs(dac_error_128_pct) gt dac_error_max_pct
  let dac_error_max_pct = abs(dac_error_128_pct)
end
if abs(tail_error_128_pct) gt tail_error_max_pct
  let tail_error_max_pct = abs(tail_error_128_pct)
end
let t_at = 750e-9 + t_window
meas tran dac_at_64 find i(vsense_core) at=$&t_at
meas tran tail_at_64 find i(vprobe) at=$&t_at
let dac_error_64_pct = 100*(dac_at_64/$dac_final_64 - 1)
let tail_error_64_pct = 100*(tail_at_64/$tail_final_64 - 1)
print dac_error_64_pct tail_error_64_pct
if abs(dac_error_64_pct) gt dac_error_max_pct
  let dac_error_max_pct = abs(dac_error_64_pct)
end
if abs(tail_error_64_pct) gt tail_error_max_pct
  let tail_error_max_pct = abs(tail_error_64_pct)
end
let t_at = 1100e-9 + t_window
meas tran dac_at_32 find i(vsense_core) at=$&t_at
meas tran tail_at_32 find i(vprobe) at=$&t_at
let dac_error_32_pct = 100*(dac_at_32/$dac_final_32 - 1)
let tail_error_32_pct = 100*(tail_at_32/$tail_final_32 - 1)
print dac_error_32_pct tail_error_32_pct
if abs(dac_error_32_pct) gt dac_error_max_pct
  let dac_error_max_pct = abs(dac_error_32_pct)
end
if abs(tail_error_32_pct) gt tail_error_max_pct
  let tail_error_max_pct = abs(tail_error_32_pct)
end
print dac_error_max_pct tail_error_max_pct
.endc

.end
