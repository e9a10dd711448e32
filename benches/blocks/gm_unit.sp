* gm_unit: copy transconductance, node output resistance, headroom and excess phase
.include design/gm_cell.spice

vsup vdd 0 dc {vdd}
iref vdd iref 10u
xbias iref vcm tap_hi vrst vth idac icdu vdd 0 bias
vdac_ref idac 0 dc 0.6

* DAC CURRENT NEAR THE CALIBRATED TT CODE
ibias vdd vbn dc 26u
xgb vbn vbp vcp vcn vcm vdd 0 gm_bias

* NODE 2 AND 3: A POSITIVE COPY AND A NEGATIVE COPY FROM ANOTHER INPUT
xa vin vcm nab vbn vbp vcp vcn vdd 0 gm_unit_pos
xb vin2 vcm nab nb vbn vbp vcp vcn vdd 0 gm_unit
* NODE 4 AND THE OUTPUT: ONE POSITIVE COPY
* NODE 1: THE CDU'S Z OUTPUT
xcdu p n z icdu vdd 0 cdu
ip 0 p dc 0
in 0 n dc 0

vin vin 0 dc 0.5 ac 1
vin2 vin2 0 dc 0.5 ac 0
vab nab 0 dc 0.5
vbo nb 0 dc 0.5
vz z 0 dc 0.5

.control
op
let tmp = v(vcm)
set vmid = "$&tmp"
alter vin dc = $vmid
alter vin2 dc = $vmid
alter vab dc = $vmid
alter vbo dc = $vmid
alter vz dc = $vmid
op

* HEADROOM, EVERY SATURATED DEVICE (xmr is triode by design)
* The fields go through variables, because a [ right after $dev indexes the variable.
set vds_field = "[vds]"
set vdss_field = "[vdss]"
let worst = 1
foreach dev n.xa.xm2.nsg13_lv_nmos n.xa.xmta.nsg13_lv_nmos n.xa.xmtb.nsg13_lv_nmos n.xa.xncb.nsg13_lv_nmos n.xa.xnsb.nsg13_lv_nmos n.xb.xm1.nsg13_lv_nmos n.xb.xm2.nsg13_lv_nmos n.xb.xmta.nsg13_lv_nmos n.xb.xmtb.nsg13_lv_nmos n.xb.xnca.nsg13_lv_nmos n.xb.xnsa.nsg13_lv_nmos n.xb.xncb.nsg13_lv_nmos n.xb.xnsb.nsg13_lv_nmos n.xcdu.xnr.nsg13_lv_nmos n.xcdu.xdcn.nsg13_lv_nmos n.xcdu.xncp.nsg13_lv_nmos n.xcdu.xnp1.nsg13_lv_nmos n.xcdu.xnp2.nsg13_lv_nmos n.xcdu.xnn1.nsg13_lv_nmos n.xcdu.xnn2.nsg13_lv_nmos n.xcdu.xnzc.nsg13_lv_nmos n.xgb.xdn.nsg13_lv_nmos n.xgb.xrm.nsg13_lv_nmos n.xgb.xrt.nsg13_lv_nmos n.xgb.xrnc.nsg13_lv_nmos n.xgb.xrns.nsg13_lv_nmos n.xgb.xncp.nsg13_lv_nmos n.xgb.xdcn.nsg13_lv_nmos
  let h = @$dev$vds_field - @$dev$vdss_field
  echo "headroom_$dev = $&h"
  if h lt worst
    let worst = h
  end
end
foreach dev n.xa.xmpb.nsg13_lv_pmos n.xa.xmcb.nsg13_lv_pmos n.xb.xmpa.nsg13_lv_pmos n.xb.xmca.nsg13_lv_pmos n.xb.xmpb.nsg13_lv_pmos n.xb.xmcb.nsg13_lv_pmos n.xcdu.xpr.nsg13_lv_pmos n.xcdu.xpnr.nsg13_lv_pmos n.xcdu.xpcn.nsg13_lv_pmos n.xcdu.xdcp.nsg13_lv_pmos n.xcdu.xpsp.nsg13_lv_pmos n.xcdu.xpa.nsg13_lv_pmos n.xcdu.xpz.nsg13_lv_pmos n.xcdu.xpzc.nsg13_lv_pmos n.xcdu.xpsn.nsg13_lv_pmos n.xgb.xrp.nsg13_lv_pmos n.xgb.xrc.nsg13_lv_pmos n.xgb.xdcp.nsg13_lv_pmos n.xgb.xpcn.nsg13_lv_pmos
  let h = @$dev$vds_field - @$dev$vdss_field
  echo "headroom_$dev = $&h"
  if h lt worst
    let worst = h
  end
end
let tmp = 1e3*worst
echo "headroom_min_mv = $&tmp"

* TRANSCONDUCTANCE AND OUTPUT CONDUCTANCE BY SMALL DC STEPS
let v1 = $vmid + 5m
let v0 = $vmid - 5m
set v1s = "$&v1"
set v0s = "$&v0"
alter vin dc = $v1s
op
let t1 = i(vab)
set ib1 = "$&t1"
alter vin dc = $v0s
op
let t1 = i(vab)
set ib0 = "$&t1"
alter vin dc = $vmid
let g = (($ib1) - ($ib0))/10m
set g_s = "$&g"

alter vab dc = $v1s
op
let t1 = i(vab)
set ia1 = "$&t1"
alter vab dc = $v0s
op
let t1 = i(vab)
set ia0 = "$&t1"
alter vab dc = $vmid

alter vbo dc = $v1s
op
let t1 = i(vbo)
set io1 = "$&t1"
alter vbo dc = $v0s
op
let t1 = i(vbo)
set io0 = "$&t1"
alter vbo dc = $vmid

alter vz dc = $v1s
op
let t1 = i(vz)
set iz1 = "$&t1"
alter vz dc = $v0s
op
let t1 = i(vz)
set iz0 = "$&t1"
alter vz dc = $vmid

let tmp = 1e6*$g_s
echo "g_copy_us = $&tmp"
let tmp = $g_s*10m/abs(($ia1) - ($ia0))
echo "gr_node23 = $&tmp"
let tmp = $g_s*10m/abs(($io1) - ($io0))
echo "gr_node4 = $&tmp"
let tmp = $g_s*10m/abs(($iz1) - ($iz0))
echo "gr_node1 = $&tmp"

* EXCESS PHASE OF EACH COPY AT 10 MHZ
ac lin 1 10meg 10meg
let tmp = 180/pi*cph(i(vab))
echo "phase_pos_deg = $&tmp"
alter vin acmag = 0
alter vin2 acmag = 1
ac lin 1 10meg 10meg
let tmp = 180/pi*cph(i(vab)) - 180
echo "phase_neg_deg = $&tmp"
.endc
.end
