* ripple: calibration and tone, then 20 mV of 1 MHz ripple on vdd
.include design/gm_cell.spice
.include design/mim_array.spice
.include design/cdcta_core.spice
.include design/causal_trim.spice
.include benches/cal_logic.inc
.param t_rst=1.5u itone=20u vrip=20m t_tone=7u t_rip=11u
.include benches/stimulus.inc

.control
save i(vload)
tran 0.5n 15u
let iout = i(vload)
set wr_singlescale
set wr_vecnames
wrdata ripple.dat iout
.endc
.end
