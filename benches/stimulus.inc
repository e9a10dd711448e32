* SUPPLY RAMP AND RIPPLE
* A bench that needs a slower ramp sets t_ramp again after this file, because
* the last .param of a name is the one that ngspice uses.
.param t_ramp=1u
vsup vdd_clean 0 dc {vdd} pwl(0 0 {t_ramp} {vdd})
vrip vdd vdd_clean sin(0 {vrip} 1meg {t_rip})

* CLOCK AND RESET THROUGH 50 OHM, 100 PS EDGES
* clock_pulses = 0 keeps the clock running. The tone benches stop it after 150
* cycles, once done has risen, because the gated logic takes no further edge and
* each edge costs the transient about 25 time steps.
vclk clk_src 0 pulse(0 {vdd} 1.2u 100p 100p 24.9n 50n {clock_pulses})
rclk clk_src clk 50
vrstn rst_src 0 pwl(0 0 {t_rst} 0 {t_rst+100p} {vdd})
rrstn rst_src rst_n 50

* REFERENCE CURRENT
iref vdd iref 10u

* NORTON INPUT, DC-BLOCKED
* vin_meas reads the current that enters the IP's input pin.
itone 0 nin dc 0 ac 1 sin(0 {itone} 1meg {t_tone})
rsrc nin 0 100k
csrc nin 0 0.2p
cblk nin iin_pin 10n
vin_meas iin_pin iin dc 0

* LOAD
rload iout vload 1k
cload iout 0 0.5p
vload vload 0 0.5

xdut vdd 0 iin iout iref clk rst_n done at_limit clk_a rstn_a cmp_a bias_good_a
+ d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6 d_code7 d_code8
+ d_rst_cap d_int_r d_int_t d_dump d_rev d_strobe d_done d_at_limit causal_trim
