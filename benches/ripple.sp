* ripple: calibration and tone, then 20 mV of 1 MHz ripple on vdd
.include design/gm_cell.spice
.include design/mim_array.spice
.include design/cdcta_core.spice
.include design/causal_trim.spice
.include benches/cal_logic.inc
.param clock_pulses=150 t_rst=1.5u itone=20u vrip=20m t_tone=8.5u t_rip=11.5u
.include benches/stimulus.inc

.csparam vdd_level={vdd}
.control
save i(vload) v(xdut.code0) v(xdut.code1) v(xdut.code2) v(xdut.code3) v(xdut.code4) v(xdut.code5) v(xdut.code6) v(xdut.code7) v(xdut.code8)
tran 0.5n 14.5u 0 2n

.include benches/settled_code.inc

let iout = i(vload)
set wr_singlescale
set wr_vecnames
wrdata ripple.dat iout
.endc
.end
