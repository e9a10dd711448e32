* cdu: offset and gain at z, output resistance, headroom and supply transadmittance
.include design/gm_cell.spice

vsup vdd 0 dc {vdd}
vs_cdu vdd_cdu vdd dc 0 ac 0
iref vdd iref 10u
xbias iref vcm tap_hi vrst vth idac icdu vbs vdd 0 bias
vdac_ref idac 0 dc 0.6

* DEVICE UNDER TEST, Z HELD AT VCM
* The n input sees only the high-impedance out2 copies in the filter, and the
* p input the DC-blocked Norton source, so both are driven by current alone.
xcdu p n z icdu vdd_cdu 0 cdu
ip 0 p dc 0 ac 0
in 0 n dc 0 ac 0
cn n 0 0.2p
vz z vzs dc 0
vzs vzs 0 dc 0.5

.control
op
let tmp = v(vcm)
set vmid = "$&tmp"
alter vzs dc = $vmid
op
let tmp = 1e6*i(vz)
echo "z_offset_ua = $&tmp"
set i0 = "$&tmp"

* HEADROOM, EVERY SATURATED DEVICE
set vds_field = "[vds]"
set vdss_field = "[vdss]"
let worst = 1
foreach dev xnr xnna xdcn xdqn xncp xnca xnp1 xnp2 xnpc2 xnn1 xnn2 xnzc
  let h = @n.xcdu.{$dev}.nsg13_lv_nmos$vds_field - @n.xcdu.{$dev}.nsg13_lv_nmos$vdss_field
  echo "headroom_$dev = $&h"
  if h lt worst
    let worst = h
  end
end
foreach dev xpr xpnr xpna xpcn xdcp xdca xpsp xpspc xpsn xpsnc xpac xpa xpz xpzc
  let h = @n.xcdu.{$dev}.nsg13_lv_pmos$vds_field - @n.xcdu.{$dev}.nsg13_lv_pmos$vdss_field
  echo "headroom_$dev = $&h"
  if h lt worst
    let worst = h
  end
end
let tmp = 1e3*worst
echo "headroom_min_mv = $&tmp"

* DC GAIN OF EACH PATH, 10 UA STEPS
alter ip dc = 10u
op
let tmp = (1e6*i(vz) - $i0)/10
echo "gain_p = $&tmp"
alter ip dc = 0
alter in dc = 10u
op
let tmp = -(1e6*i(vz) - $i0)/10
echo "gain_n = $&tmp"
alter in dc = 0

* OUTPUT RESISTANCE AT Z, 10 MV EACH SIDE
let tmp = $vmid + 10m
alter vzs dc = $&tmp
op
let tmp = i(vz)
set iz1 = "$&tmp"
let tmp = $vmid - 10m
alter vzs dc = $&tmp
op
let tmp = 1e-6*20m/abs(i(vz) - $iz1)
echo "rz_mohm = $&tmp"
alter vzs dc = $vmid

* AC AT 1 MHZ: PATH GAINS, PHASE AT 10 MHZ AND SUPPLY TO Z
alter in acmag = 1
ac lin 1 10meg 10meg
let tmp = 180/pi*cph(i(vz))
echo "phase_n_deg = $&tmp"
let tmp = tmp - 180
echo "excess_phase_n_deg = $&tmp"
alter in acmag = 0
alter ip acmag = 1
ac lin 1 10meg 10meg
let tmp = 180/pi*cph(-i(vz))
echo "phase_p_deg = $&tmp"
let tmp = tmp - 180
echo "excess_phase_p_deg = $&tmp"
alter ip acmag = 0
alter vs_cdu acmag = 1
ac lin 1 1meg 1meg
let tmp = 1e6*mag(i(vz))
echo "y_supply_z_us = $&tmp"
.endc
.end
