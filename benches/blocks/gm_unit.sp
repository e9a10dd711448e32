* gm_unit: copy transconductance, node output resistance, headroom and excess phase at the calibrated current
.include design/gm_cell.spice
.include design/mim_array.spice

vsup vdd 0 dc {vdd}
iref vdd iref 10u
xbias iref vcm tap_hi tap_lo vrst vth idac icdu vbs vdd 0 bias
vdac_ref idac 0 dc 0.6

* DAC CURRENT, SET BELOW TO THE CALIBRATED G OF THIS CORNER
ibias vdd vbn dc 26u
xgb vbn vbs vbp vcp vcn vcmb vdd 0 gm_bias
xdvbp vdd vbp mim_x2
xdvbn vbn 0 mim_x4
xdvcp vdd vcp mim_x8
xmvcp vdd vcp vdd vdd sg13_lv_pmos w=200u l=4u ng=40
xdvcn vcn 0 mim_x8

* OWN LINES OF EACH UNIT, AS IN THE CORE
xvb vcm vcmb 0 gm_vcm_line
xva vcm vcma 0 gm_vcm_line
xvo vcm vcmo 0 gm_vcm_line
xla vbn vbs vbp vbna vbsa vbpa vdd 0 gm_lines
xlb vbn vbs vbp vbnb vbsb vbpb vdd 0 gm_lines

* NODE 2 AND 3: A POSITIVE COPY AND A NEGATIVE COPY FROM ANOTHER INPUT
xa vin vcma nab vbna vbsa vbpa vcp vcn vdd 0 gm_unit_pos
xb vin2 vcmo nab nb vbnb vbsb vbpb vcp vcn vdd 0 gm_unit
* NODE 4 AND THE OUTPUT: ONE POSITIVE COPY
* NODE 1: THE CDU'S Z OUTPUT
xcdu p n z icdu vdd 0 cdu
ip 0 p dc 0
in 0 n dc 0

* ONE MIM PLATE, FOR THE CORNER'S CAPACITANCE
xcm cm 0 mim_x1
vcm_probe cm 0 dc 0 ac 1

vin vin 0 dc 0.5 ac 1
vin2 vin2 0 dc 0.5 ac 0
vab nab 0 dc 0.5
vbo nb 0 dc 0.5
vz z 0 dc 0.5

.control
* CALIBRATION TARGET, G = 400 uS SCALED WITH THE PLATE CAPACITANCE
* The loop sets G/C, so the target follows the MIM corner. 122.94 fF is the
* plate at tt.
ac lin 1 1meg 1meg
let cplate = abs(i(vcm_probe))/(2*pi*1e6)
let tmp = 400e-6*cplate/122.94e-15
set gtarget = "$&tmp"
let tmp = 1e15*cplate
echo "c_plate_ff = $&tmp"

op
let tmp = v(vcm)
set vmid = "$&tmp"
alter vin dc = $vmid
alter vin2 dc = $vmid
alter vab dc = $vmid
alter vbo dc = $vmid
alter vz dc = $vmid
let tmp = $vmid + 5m
set v1s = "$&tmp"
let tmp = $vmid - 5m
set v0s = "$&tmp"

* BISECTION ON THE DAC CURRENT, 14 STEPS
* Plain variables carry the bounds, because every op starts a new plot.
set ilo = 4e-6
set ihi = 140e-6
repeat 14
  let tmp = ($ilo + $ihi)/2
  set imid = "$&tmp"
  alter ibias dc = $imid
  alter vin dc = $v1s
  op
  let t1 = i(vab)
  set ib1 = "$&t1"
  alter vin dc = $v0s
  op
  let g = (i(vab) - ($ib1))/(-10m)
  if g lt $gtarget
    set ilo = $imid
  else
    set ihi = $imid
  end
end
let tmp = ($ilo + $ihi)/2
set idac = "$&tmp"
alter ibias dc = $idac
alter vin dc = $vmid
let tmp = 1e6*$idac
echo "dac_ua = $&tmp"
let tmp = 1e6*$gtarget
echo "g_target_us = $&tmp"

op
let tmp = 1e6*@n.xb.xmta.nsg13_lv_nmos[ids]
echo "tail_ua = $&tmp"
let tmp = 1e6*@n.xb.xnsa.nsg13_lv_nmos[ids]
echo "sink_ua = $&tmp"
let tmp = 1e6*i(vab)
echo "dc_node23_ua = $&tmp"
let tmp = 1e6*i(vbo)
echo "dc_node4_ua = $&tmp"
let tmp = 1e3*v(vcm)
echo "vcm_mv = $&tmp"

* HEADROOM, EVERY SATURATED DEVICE
* xgp1, xgn1, xpq1 and xncq1 are triode by design. The fields go through
* variables, because a [ right after $dev indexes the variable.
set vds_field = "[vds]"
set vdss_field = "[vdss]"
let worst = 1
foreach dev n.xa.xm1.nsg13_lv_nmos n.xa.xm2.nsg13_lv_nmos n.xa.xmta.nsg13_lv_nmos n.xa.xmtb.nsg13_lv_nmos n.xa.xncb.nsg13_lv_nmos n.xa.xnsb.nsg13_lv_nmos n.xb.xm1.nsg13_lv_nmos n.xb.xm2.nsg13_lv_nmos n.xb.xmta.nsg13_lv_nmos n.xb.xmtb.nsg13_lv_nmos n.xb.xnca.nsg13_lv_nmos n.xb.xnsa.nsg13_lv_nmos n.xb.xncb.nsg13_lv_nmos n.xb.xnsb.nsg13_lv_nmos n.xgb.xdn.nsg13_lv_nmos n.xgb.xrm.nsg13_lv_nmos n.xgb.xrt.nsg13_lv_nmos n.xgb.xrnc.nsg13_lv_nmos n.xgb.xrns.nsg13_lv_nmos n.xgb.xgpt.nsg13_lv_nmos n.xgb.xgps.nsg13_lv_nmos n.xgb.xfn.nsg13_lv_nmos n.xgb.xgn2.nsg13_lv_nmos n.xbias.xnb.nsg13_lv_nmos n.xbias.xnt.nsg13_lv_nmos n.xbias.xnbd.nsg13_lv_nmos n.xbias.xnbc.nsg13_lv_nmos n.xbias.xntc.nsg13_lv_nmos n.xbias.xnbp.nsg13_lv_nmos n.xbias.xntp.nsg13_lv_nmos n.xbias.xnbq.nsg13_lv_nmos n.xbias.xntd.nsg13_lv_nmos n.xbias.xncq2.nsg13_lv_nmos n.xbias.xnv.nsg13_lv_nmos n.xbias.xnvr.nsg13_lv_nmos
  let h = @$dev$vds_field - @$dev$vdss_field
  echo "headroom_$dev = $&h"
  if h lt worst
    let worst = h
  end
end
foreach dev n.xa.xmpa.nsg13_lv_pmos n.xa.xmca.nsg13_lv_pmos n.xa.xmpb.nsg13_lv_pmos n.xa.xmcb.nsg13_lv_pmos n.xb.xmpa.nsg13_lv_pmos n.xb.xmca.nsg13_lv_pmos n.xb.xmpb.nsg13_lv_pmos n.xb.xmcb.nsg13_lv_pmos n.xgb.xrp.nsg13_lv_pmos n.xgb.xrc.nsg13_lv_pmos n.xgb.xgp2.nsg13_lv_pmos n.xgb.xfp.nsg13_lv_pmos n.xgb.xgnp.nsg13_lv_pmos n.xbias.xpd.nsg13_lv_pmos n.xbias.xpv.nsg13_lv_pmos n.xbias.xpvc.nsg13_lv_pmos n.xbias.xpq2.nsg13_lv_pmos n.xbias.xpg.nsg13_lv_pmos n.xbias.xpcq.nsg13_lv_pmos
  let h = @$dev$vds_field - @$dev$vdss_field
  echo "headroom_$dev = $&h"
  if h lt worst
    let worst = h
  end
end
let tmp = 1e3*worst
echo "headroom_min_mv = $&tmp"

* CDU, PRINTED APART
let worst = 1
foreach dev n.xcdu.xnr.nsg13_lv_nmos n.xcdu.xdcn.nsg13_lv_nmos n.xcdu.xncp.nsg13_lv_nmos n.xcdu.xnp1.nsg13_lv_nmos n.xcdu.xnp2.nsg13_lv_nmos n.xcdu.xnn1.nsg13_lv_nmos n.xcdu.xnn2.nsg13_lv_nmos n.xcdu.xnzc.nsg13_lv_nmos
  let h = @$dev$vds_field - @$dev$vdss_field
  if h lt worst
    let worst = h
  end
end
foreach dev n.xcdu.xpr.nsg13_lv_pmos n.xcdu.xpnr.nsg13_lv_pmos n.xcdu.xpcn.nsg13_lv_pmos n.xcdu.xdcp.nsg13_lv_pmos n.xcdu.xpsp.nsg13_lv_pmos n.xcdu.xpa.nsg13_lv_pmos n.xcdu.xpz.nsg13_lv_pmos n.xcdu.xpzc.nsg13_lv_pmos n.xcdu.xpsn.nsg13_lv_pmos
  let h = @$dev$vds_field - @$dev$vdss_field
  if h lt worst
    let worst = h
  end
end
let tmp = 1e3*worst
echo "headroom_cdu_min_mv = $&tmp"

* TRANSCONDUCTANCE AND OUTPUT CONDUCTANCE BY SMALL DC STEPS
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

* NEGATIVE AGAINST POSITIVE COPY OF ONE UNIT, WELL BELOW THE BAND
ac lin 1 100k 100k
let tmp = 100*(mag(i(vab))/mag(i(vbo)) - 1)
echo "copy_asymmetry_pct = $&tmp"

* THE SAME AT HALF AND 1.5 TIMES THE CALIBRATED DAC CURRENT
let tmp = $idac/2
set ihalf = "$&tmp"
alter ibias dc = $ihalf
ac lin 1 100k 100k
let tmp = 100*(mag(i(vab))/mag(i(vbo)) - 1)
echo "copy_asymmetry_half_pct = $&tmp"
let tmp = 1.5*$idac
set iabove = "$&tmp"
alter ibias dc = $iabove
ac lin 1 100k 100k
let tmp = 100*(mag(i(vab))/mag(i(vbo)) - 1)
echo "copy_asymmetry_above_pct = $&tmp"
.endc
.end
