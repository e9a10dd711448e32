* core: node levels and passband of the core alone at a held code, with its own bias and DAC
.include design/gm_cell.spice
.include design/mim_array.spice
.include design/cdcta_core.spice
.include design/bias.spice
.include design/replica_ref.spice
.include design/tune_dac.spice

vsup vdd 0 dc {vdd}

* BIAS AND DAC AT CODE 146, THE SETTLED CODE AT TT
iref vdd iref dc 10u
xbias iref vcm tap_hi tap_lo vrst vth idac icdu vbs vdd 0 bias
vc0 c0 0 dc 0
vc1 c1 0 dc {vdd}
vc2 c2 0 dc 0
vc3 c3 0 dc 0
vc4 c4 0 dc {vdd}
vc5 c5 0 dc 0
vc6 c6 0 dc 0
vc7 c7 0 dc {vdd}
vc8 c8 0 dc 0
xdac c0 c1 c2 c3 c4 c5 c6 c7 c8 idac ibias vdd 0 tune_dac
xcore iin iout vcm ibias vbs icdu rep_inp rep_inn rep_out cr ct vdd vdd 0 cdcta_core

* NORTON INPUT AND LOAD AS IN THE WHOLE CIRCUIT
itone 0 nin dc 0 ac 1
rsrc nin 0 100k
csrc nin 0 0.2p
cblk nin iin_pin 10n
vin_meas iin_pin iin dc 0
rload iout vload 1k
cload iout 0 0.5p
vload vload 0 0.5

* REPLICA HELD AT ITS QUIET LEVELS
rrp rep_inp vcm 1k
vro rep_out 0 dc 0.45
vcr cr 0 dc 0.4
vct ct 0 dc 0.7

.control
option noopiter
op
let offsets = vector(4)
let offsets[0] = v(xcore.n1) - v(vcm)
let offsets[1] = v(xcore.n2) - v(vcm)
let offsets[2] = v(xcore.n3) - v(vcm)
let offsets[3] = v(xcore.n4) - v(vcm)
let tmp = 1e3*maximum(abs(offsets))
echo "node_offset_max_mv = $&tmp"

ac dec 40 100k 100meg
let gain = i(vload)/i(vin_meas)
meas ac gain_1m find vdb(gain) at=1meg
meas ac fc_held find frequency when vdb(gain)=-3.0103 fall=1
let tmp = gain_1m
echo "gain_1mhz_db = $&tmp"
let tmp = fc_held/1e6
echo "fc_held_mhz = $&tmp"
.endc
.end
