cp_enable pump release with zero phase error

.param tper=20n
.param tedge=100p
.param tfirst=21n
.param ten=20n
.param skew=0
.param vset=0.6

* SUPPLIES
Vdd vdd 0 {vdd}
Vddcp vddcp 0 {vdd}

* CLOCK AND CONTROL SOURCES
* ref and fb rise together from tfirst on, so any net pump charge is a mismatch or a
* release transient. The second run keeps en low and lets fb lag by skew.
Vref refs 0 pulse(0 {vdd} {tfirst} {tedge} {tedge} {tper/2-tedge} {tper})
Vfb fbs 0 pulse(0 {vdd} {tfirst+skew} {tedge} {tedge} {tper/2-tedge} {tper})
Vensrc ens 0 pwl(0 0 {ten} 0 {ten+tedge} {vdd})
Vhigh highs 0 {vdd}
Vlow lows 0 0
Rref refs refr 50
Rfb fbs fbr 50
Ren ens enr 50
Rhigh highs highr 50
Rlow lows lowr 50
XBREF ref refr vdd 0 sg13g2_buf_2
XBFB fb fbr vdd 0 sg13g2_buf_2
XBEN en enr vdd 0 sg13g2_buf_1
XBBE bias_en highr vdd 0 sg13g2_buf_1
XBPR preset_en lowr vdd 0 sg13g2_buf_1

* DETECTOR, PUMP, FILTER AND BIAS
Xbias vdd 0 bias_en icp_ref ibias_vco ibias_aux bias
Xpfd vdd 0 ref fb up up_b dn dn_b pfd
Xcp vddcp 0 icp_ref up up_b dn dn_b en vctrl cp
Xlpf vdd 0 vctrl preset_en lpf

* BIAS LOADS
XLVCO ibias_vco ibias_vco 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XLAUX1 vdd ibias_aux 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XLAUX2 vdd ibias_aux 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* START STATE
.ic v(vctrl)={vset} v(xlpf.nzero)={vset} v(xpfd.rst_b)=0

.option method=trap chgtol=1e-18 reltol=1e-4

.control
set num_threads=1
save v(vdd) v(vctrl) v(up) v(dn) i(vddcp) @n.xcp.xsum.nsg13_lv_pmos[ids] @n.xcp.xsdm.nsg13_lv_nmos[ids]

* The edges set their own steps, so the 1 ns maximum step only thins the quiet half
* cycles, where vctrl moves by microvolts.
tran 20p 280n 0 1n

* SUPPLY
let vmid = 1e30
meas tran vmid find v(vdd) at=1n
if vmid > 1e29
  echo cp_enable: supply measurement failed, no figures printed
  quit 1
end
let half = vmid / 2

* VCTRL SHIFT
* vctrl is read 260 ns after release, about five times R and C2 of the filter. The net
* charge of the aligned edges keeps ramping it after that, by about 0.3 uV a nanosecond at ss.
let vstart = 1e30
let vend = 1e30
meas tran vstart find v(vctrl) at=19n
meas tran vend find v(vctrl) at=280n
if vstart > 1e29 or vend > 1e29
  echo cp_enable: vctrl measurement failed, no figures printed
  quit 1
end
let shiftmv = (vend - vstart) * 1e3
let shiftabs = abs(shiftmv)

* DISABLED PUMP POWER
let icp = -1e30
meas tran icp avg i(vddcp) from=1n to=19n
if icp < -1e29
  echo cp_enable: supply current measurement failed, no figures printed
  quit 1
end
let powermw = -icp * vmid * 1e3

* SOURCE CURRENTS
* Aligned edges cancel in vctrl, so each source is read at its own steering switch,
* over the middle half of the 12th pulse.
let tuprise = 1e30
let tupfall = 1e30
let tdnrise = 1e30
let tdnfall = 1e30
meas tran tuprise when v(up)=$&half rise=12
meas tran tupfall when v(up)=$&half fall=12
meas tran tdnrise when v(dn)=$&half rise=12
meas tran tdnfall when v(dn)=$&half fall=12
if tuprise > 1e29 or tupfall > 1e29 or tdnrise > 1e29 or tdnfall > 1e29
  echo cp_enable: no detector pulse near 240 ns, no figures printed
  quit 1
end
let upfrom = tuprise + (tupfall - tuprise) / 4
let upto = tupfall - (tupfall - tuprise) / 4
let dnfrom = tdnrise + (tdnfall - tdnrise) / 4
let dnto = tdnfall - (tdnfall - tdnrise) / 4
let iup = 1e30
let idn = 1e30
meas tran iup avg @n.xcp.xsum.nsg13_lv_pmos[ids] from=$&upfrom to=$&upto
meas tran idn avg @n.xcp.xsdm.nsg13_lv_nmos[ids] from=$&dnfrom to=$&dnto
if iup > 1e29 or idn > 1e29
  echo cp_enable: current measurement failed, no figures printed
  quit 1
end
let upua = abs(iup) * 1e6
let dnua = abs(idn) * 1e6

set shift = $&shiftabs
set shiftsigned = $&shiftmv
set power = $&powermw
set upcurrent = $&upua
set dncurrent = $&dnua

* DISABLED PUMP WITH DETECTOR PULSES
alterparam ten = 1e-6
alterparam skew = 2e-9
reset
save v(vctrl)
tran 20p 81n 0 1n
let vstart = 1e30
let vend = 1e30
meas tran vstart find v(vctrl) at=19n
meas tran vend find v(vctrl) at=80n
if vstart > 1e29 or vend > 1e29
  echo cp_enable: disabled vctrl measurement failed, no figures printed
  quit 1
end
let heldmv = (vend - vstart) * 1e3

* FIGURES
echo vctrl_shift_mv = $shift
echo vctrl_shift_signed_mv = $shiftsigned
echo up_current_ua = $upcurrent
echo dn_current_ua = $dncurrent
echo disabled_shift_mv = $&heldmv
echo disabled_power_mw = $power
.endc

.end
