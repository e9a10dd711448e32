* thd: calibration on transistors, then a 20 uA 1 MHz tone
.include design/gm_cell.spice
.include design/mim_array.spice
.include design/cdcta_core.spice
.include design/causal_trim.spice
.include benches/cal_logic.inc
.param t_rst=1.5u itone=20u vrip=0 t_tone=7u t_rip=1
.include benches/stimulus.inc

.control
save i(vload)
tran 0.5n 13u
let iout = i(vload)
set wr_singlescale
set wr_vecnames
wrdata thd.dat iout
.endc
.end
