GOASC detector overlap and pump currents at the locked vctrl

* The run folder holds corner.spice (kit corner, cells) and pfd_point.spice (.param vlock),
* both from scripts/noise_budget.py.
.include corner.spice
.include pfd_point.spice

.param tper=20n
.param tedge=100p
.param skew=2n

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0

* CLOCKS
* fb meets ref in the first cycle, lags by skew in the second and leads by skew in the third.
Vref refs 0 pulse(0 {vdd} 5n {tedge} {tedge} {tper/2-tedge} {tper})
Vfb fbs 0 pwl(0 0
+ {5n} 0 {5n+tedge} {vdd} {15n} {vdd} {15n+tedge} 0
+ {25n+skew} 0 {25n+skew+tedge} {vdd} {35n} {vdd} {35n+tedge} 0
+ {45n-skew} 0 {45n-skew+tedge} {vdd} {55n} {vdd} {55n+tedge} 0)
Rref refs refr 50
Rfb fbs fbr 50
XBREF ref refr vdd vss sg13g2_buf_2
XBFB fb fbr vdd vss sg13g2_buf_2
Xen en vdd vss sg13g2_tiehi
Xpreset preset_en vdd vss sg13g2_tielo

* DETECTOR, PUMP, FILTER AND BIAS
Xbias_en bias_en vdd vss sg13g2_tiehi
Xbias vdd vss bias_en icp_ref ibias_vco ibias_aux bias
XLVCO ibias_vco ibias_vco vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
Xpfd vdd vss ref fb up up_b dn dn_b pfd
Xcp vdd vss icp_ref up up_b dn dn_b en vcp cp
Vout vcp vctrl 0
Xlpf vdd vss vctrl preset_en lpf

* VCTRL HOLD
Vset vsets 0 {vlock}
Rset vsets vctrl 2k

.ic v(xpfd.rst_b)=0
.option method=trap chgtol=1e-18 reltol=1e-4

.control
set num_threads=1
tran 10p 52n 0 100p
let half = v(vdd)[0]/2
let t_up = -1
let t_dn = -1
let i_up = 0
let i_dn = 0
meas tran t_up trig v(up) val=$&half rise=1 targ v(up) val=$&half fall=1
meas tran t_dn trig v(dn) val=$&half rise=1 targ v(dn) val=$&half fall=1
meas tran i_up avg i(vout) from=25.8n to=26.8n
meas tran i_dn avg i(vout) from=43.8n to=44.8n
if t_up <= 0 or t_dn <= 0 or i_up <= 0 or i_dn >= 0
  echo "noise pfd: no overlap pulse or no pump current"
  quit 1
end
let overlap = (t_up + t_dn)/2
let down = -i_dn
echo "overlap_s = $&overlap"
echo "icp_up_a = $&i_up"
echo "icp_dn_a = $&down"
rusage cputime
quit 0
.endc

.end
