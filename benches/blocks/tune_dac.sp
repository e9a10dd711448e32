tune_dac block bench: tail current settling after the search's code steps, and headroom at the top code

.include design/gm_cell.spice
.include design/mim_array.spice
.include design/cdcta_core.spice

.options method=gear reltol=1e-4
.param t_window=150n
.csparam t_window={t_window}
.csparam vdd_level={vdd}

vsup vdd 0 {vdd}

* DAC INTO THE CORE, FROM THE BIAS BLOCK
iref vdd iref dc 10u
xbias iref vcm tap_hi tap_lo vrst vth idac icdu vbs vdd 0 bias
xdac c0 c1 c2 c3 c4 c5 c6 c7 c8 idac out vdd 0 tune_dac
vsense out ibias dc 0
xcore iin iout vcm ibias vbs icdu vcm vcm rep_out cr ct vdd vdd 0 cdcta_core

* FILTER AND REPLICA HELD AT THEIR QUIET LEVELS
rsrc iin 0 100k
csrc iin 0 0.2p
rload iout vload 1k
cload iout 0 0.5p
vload vload 0 0.5
vro rep_out 0 dc 0.45
vcr cr 0 dc 0.4
vct ct 0 dc 0.7

* CODE
* The code steps as the search does when bits 8, 7 and 6 are rejected (256,
* 128, 64, 32), one code a 350 ns trial, on one edge through kit buffers.
vcode code 0 dc 256 pwl(0 256 400n 256 400.1n 128 750n 128 750.1n 64 1100n 64 1100.1n 32)
.func bit(c, k) {floor((c + 0.25) / 2**k) - 2 * floor((c + 0.25) / 2**(k + 1))}
bc0 t0 0 v = {vdd} * bit(v(code), 0)
bc1 t1 0 v = {vdd} * bit(v(code), 1)
bc2 t2 0 v = {vdd} * bit(v(code), 2)
bc3 t3 0 v = {vdd} * bit(v(code), 3)
bc4 t4 0 v = {vdd} * bit(v(code), 4)
bc5 t5 0 v = {vdd} * bit(v(code), 5)
bc6 t6 0 v = {vdd} * bit(v(code), 6)
bc7 t7 0 v = {vdd} * bit(v(code), 7)
bc8 t8 0 v = {vdd} * bit(v(code), 8)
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

* TAIL PROBE
* A copy of a unit's tail device reads gm4's own tail gate, behind its RC, so
* the settling print follows the current that sets gm.
bprobe pg 0 v = v(xcore.vbn4)
xprobe pd pg 0 0 sg13_lv_nmos w=24u l=1u ng=4
vprobe pd 0 dc 0.2

.control
set num_threads=1
save i(vsense) i(vprobe)

* HEADROOM AT THE TOP CODE, DAC AND TAILS
alter vcode dc=511
op
set vds_field = "[vds]"
set vdss_field = "[vdss]"
let worst = 1
foreach dev n.xdac.xbig.nsg13_lv_pmos n.xdac.xu8.xu0.xu0.xu0.xu0.xu0.xp.nsg13_lv_pmos n.xdac.xso8.nsg13_lv_pmos n.xdac.xoff.xu0.xu0.xu0.xp.nsg13_lv_pmos n.xdac.xso.nsg13_lv_pmos
  let h = @$dev$vds_field - @$dev$vdss_field
  if h lt worst
    let worst = h
  end
end
let tmp = 1e3*worst
echo "dac_headroom_mv = $&tmp"

* FINAL VALUES OF THE SEARCH STEPS
foreach code 128 64 32
  alter vcode dc=$code
  op
  let tmp = i(vsense)
  set dac_final_$code = "$&tmp"
  let tmp = i(vprobe)
  set tail_final_$code = "$&tmp"
end

* ERROR AT THE FIRST WINDOW AFTER EACH SEARCH STEP, IN % OF THE FINAL VALUE
* The CR window opens t_window after the code edge (three 20 MHz cycles).
alter vcode dc=256
tran 0.5n 1.3u
let dac_error_max = 0
let tail_error_max = 0

let t_at = 400e-9 + t_window
meas tran dac_at_128 find i(vsense) at=$&t_at
meas tran tail_at_128 find i(vprobe) at=$&t_at
let dac_error = 100*(dac_at_128/$dac_final_128 - 1)
let tail_error = 100*(tail_at_128/$tail_final_128 - 1)
echo "dac_error_128_pct = $&dac_error"
echo "tail_error_128_pct = $&tail_error"
let dac_error_max = max(dac_error_max, abs(dac_error))
let tail_error_max = max(tail_error_max, abs(tail_error))

let t_at = 750e-9 + t_window
meas tran dac_at_64 find i(vsense) at=$&t_at
meas tran tail_at_64 find i(vprobe) at=$&t_at
let dac_error = 100*(dac_at_64/$dac_final_64 - 1)
let tail_error = 100*(tail_at_64/$tail_final_64 - 1)
echo "dac_error_64_pct = $&dac_error"
echo "tail_error_64_pct = $&tail_error"
let dac_error_max = max(dac_error_max, abs(dac_error))
let tail_error_max = max(tail_error_max, abs(tail_error))

let t_at = 1100e-9 + t_window
meas tran dac_at_32 find i(vsense) at=$&t_at
meas tran tail_at_32 find i(vprobe) at=$&t_at
let dac_error = 100*(dac_at_32/$dac_final_32 - 1)
let tail_error = 100*(tail_at_32/$tail_final_32 - 1)
echo "dac_error_32_pct = $&dac_error"
echo "tail_error_32_pct = $&tail_error"
let dac_error_max = max(dac_error_max, abs(dac_error))
let tail_error_max = max(tail_error_max, abs(tail_error))

echo "dac_error_max_pct = $&dac_error_max"
echo "tail_error_max_pct = $&tail_error_max"
.endc

.end
