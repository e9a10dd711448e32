* gm_bias_loop: start-up and step response of the folded-source replica loop, with the core's own bias lines
.include design/gm_cell.spice
.include design/mim_array.spice
.include design/cdcta_core.spice

* SUPPLY RAMP, THEN A 10 % STEP OF THE DAC CURRENT AND BACK
vsup vdd 0 dc {vdd} pwl(0 0 2u {vdd})
iref vdd iref dc 10u pwl(0 0 2u 10u)
xbias iref vcm tap_hi tap_lo vrst vth idac icdu vbs vdd 0 bias
vdac_ref idac 0 dc 0.6
ibias vdd ibias dc 26u pwl(0 0 2u 26u 6u 26u 6.001u 28.6u 8u 28.6u 8.001u 26u)

xcore iin iout vcm ibias vbs icdu rep_inp rep_inn rep_out cr ct vdd vdd 0 cdcta_core

* FILTER AND REPLICA HELD AT THEIR QUIET LEVELS
rsrc iin 0 100k
csrc iin 0 0.2p
rload iout vload 1k
cload iout 0 0.5p
vload vload 0 0.5
rrp rep_inp vcm 1k
rrn rep_inn vcm 1k
vro rep_out 0 dc 0.45
vcr cr 0 dc 0.4
vct ct 0 dc 0.7

.csparam vdd_level={vdd}

.control
save v(xcore.vbp) v(xcore.vbpr) v(xcore.vbnr) v(xcore.vbn4) v(xcore.vcp) v(xcore.vcn) v(vcm) v(vdd)
op
let tmp = v(xcore.vbp)
set vbp_op = "$&tmp"
tran 1n 10u

* START-UP, FROM A 2 US SUPPLY RAMP
meas tran vbp_start find v(xcore.vbp) at=5.9u
let tmp = 1e3*(vbp_start - $vbp_op)
echo "startup_error_mv = $&tmp"

* STEP RESPONSE OF THE LOOP
meas tran v0 find v(xcore.vbp) at=5.99u
meas tran v1 find v(xcore.vbp) at=7.99u
meas tran vmin min v(xcore.vbp) from=6u to=7.99u
meas tran vmax max v(xcore.vbp) from=6u to=7.99u
if v1 lt v0
  let over = 100*(v1 - vmin)/(v0 - v1)
else
  let over = 100*(vmax - v1)/(v1 - v0)
end
echo "loop_overshoot_pct = $&over"
let tmp = 1e3*(v1 - v0)
echo "vbp_step_mv = $&tmp"

* SETTLING 150 NS AFTER THE STEP, WHEN THE FIRST WINDOW WOULD OPEN
meas tran n0 find v(xcore.vbnr) at=5.99u
meas tran n1 find v(xcore.vbnr) at=7.99u
meas tran n150 find v(xcore.vbnr) at=6.151u
let tmp = 100*abs(n150 - n1)/abs(n1 - n0)
echo "tail_settle_150ns_pct = $&tmp"
meas tran p0 find v(xcore.vbpr) at=5.99u
meas tran p1 find v(xcore.vbpr) at=7.99u
meas tran p150 find v(xcore.vbpr) at=6.151u
let tmp = 100*abs(p150 - p1)/abs(p1 - p0)
echo "source_settle_150ns_pct = $&tmp"
.endc
.end
