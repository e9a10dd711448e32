* REPLICA G AT THE PRESENT CODE
* The replica's input is set to tap_hi and then to tap_lo by vrp while its
* other gate stays on its own line, as in the two calibration windows. The
* variables vhigh and vlow hold the tap voltages, and g is left in const.
alter vrp dc = $vhigh
op
let tmp = i(vro)
set i_fwd = "$&tmp"
alter vrp dc = $vlow
op
let tmp = i(vro)
set i_rev = "$&tmp"
setplot const
let g = (($i_fwd) - ($i_rev))/($vhigh - $vlow)
