pfdcp static phase error

.param vset=0.6
.param skew=2n
.param tper=20n
.param tedge=100p
.csparam lead_high = {vdd}
.csparam lead_skew = {skew}
.csparam lead_edge = {tedge}

* SUPPLIES
Vdd vdd 0 {vdd}
Vddcp vddcp 0 {vdd}

* CLOCK AND CONTROL SOURCES
* fb matches ref for one cycle, then lags by skew for one cycle and leads by skew for one.
* The down current's runs rewrite fb to lead the first ref edge by skew.
Vref refs 0 pulse(0 {vdd} 5n {tedge} {tedge} {tper/2-tedge} {tper})
Vfb fbs 0 pwl(0 0
+ {5n} 0 {5n+tedge} {vdd} {15n} {vdd} {15n+tedge} 0
+ {25n+skew} 0 {25n+skew+tedge} {vdd} {35n} {vdd} {35n+tedge} 0
+ {45n-skew} 0 {45n-skew+tedge} {vdd} {55n} {vdd} {55n+tedge} 0)
Vhigh highs 0 {vdd}
Vlow lows 0 0
Rref refs refr 50
Rfb fbs fbr 50
Rhigh highs highr 50
Rlow lows lowr 50
XBREF ref refr vdd 0 sg13g2_buf_2
XBFB fb fbr vdd 0 sg13g2_buf_2
XBEN en highr vdd 0 sg13g2_buf_1
XBPR preset_en lowr vdd 0 sg13g2_buf_1

* DETECTOR, PUMP, FILTER AND BIAS
Xbias vdd 0 en icp_bias ibias_vco ibias_aux bias
Vicp icp_bias icp_ref 0
Xpfd vdd 0 ref fb up up_b dn dn_b pfd
Xcp vddcp 0 icp_ref up up_b dn dn_b en vcp cp
Vout vcp vctrl 0
Xlpf vdd 0 vctrl preset_en lpf

* BIAS LOADS
* ibias_vco feeds a ring-sized diode and ibias_aux two vwin and sensor-sized mirrors.
Vvco ibias_vco vcod 0
XLVCO vcod vcod 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XLAUX1 auxd1 ibias_aux 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XLAUX2 auxd2 ibias_aux 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
Vaux1 vdd auxd1 0
Vaux2 vdd auxd2 0

* VCTRL HOLD
* A bench source holds vctrl at each window point through 2 kOhm on top of the filter.
* The charge figures integrate the pump's own output current through Vout, so the
* holding source never enters them.
Vset vsets 0 dc {vset}
Rset vsets vctrl 2k

* START STATE
* The operating point may latch either detector flop high, which parks the replica loop at
* a rail for a microsecond. Holding the shared reset low during the operating point starts
* every run with both flops clear.
.ic v(xpfd.rst_b)=0

* The charge tolerance is 1 aC because the default 10 fC lets the net charge of a cycle
* move by 80 ps of skew with the time step.
.option method=trap chgtol=1e-18 reltol=1e-4

.control
set num_threads=1

* WINDOW SWEEP
* The sweep's runs come first and end at 26.9 ns, once the lagging fb pulse's up current has
* been read and before fb's edge. The reset and the falling edges after it took 45 % of the
* time points of a run to 45 ns, so the down current comes from short runs of its own. Those
* rewrite fb, and only after the sweep, since a source written back from here with the same
* values took other last bits, and the figure moved by 0.85 ps with the step sequence. Vset is
* altered in place, so the deck is not parsed again for each point.
set failed = 0
let qzero_at = 0*vector(5)
let iup_at = 0*vector(5)
let idn_at = 0*vector(5)
let point = 0
foreach v 0.35 0.475 0.6 0.725 0.85
  alter vset dc = $v
  tran 10p 26.9n 0 100p

  * charge, up current and overlap
  let vmid = 1e30
  let qzero = 1e30
  let iup = 1e30
  let tup = 1e30
  let tdn = 1e30
  let icp = -1e30
  meas tran vmid find v(vdd) at=1n
  meas tran qzero integ i(vout) from=0 to=20n
  meas tran iup avg i(vout) from=25.8n to=26.8n
  meas tran icp avg i(vddcp) from=0 to=20n
  let half = vmid / 2
  meas tran tup trig v(up) val=$&half rise=1 targ v(up) val=$&half fall=1
  meas tran tdn trig v(dn) val=$&half rise=1 targ v(dn) val=$&half fall=1
  if vmid > 1e29 or qzero > 1e29 or iup > 1e29 or icp < -1e29 or tup > 1e29 or tdn > 1e29
    set failed = 1
  end
  let qzero_at[point] = qzero
  let iup_at[point] = iup

  * mid-window figures
  if $v = 0.6
    let powermw = -icp * vmid * 1e3
    let overlapns = (tup + tdn) / 2 * 1e9
    set power = $&powermw
    set overlap = $&overlapns
    let icpref = 1e30
    let ivco = 1e30
    let iaux = 1e30
    meas tran icpref find i(vicp) at=1n
    meas tran ivco find i(vvco) at=1n
    meas tran iaux find i(vaux1) at=1n
    if icpref > 1e29 or ivco > 1e29 or iaux > 1e29
      set failed = 1
    end
    let icpref = icpref * 1e6
    let ivco = ivco * 1e6
    let iaux = iaux * 1e6
    set bias_icp = $&icpref
    set bias_vco = $&ivco
    set bias_aux = $&iaux
  end
  let point = point + 1
end

* DOWN CURRENT
* fb alone, 2 ns ahead of the first ref edge, is read over the same span after its edge as in
* the leading cycle of the former 45 ns run. Each run ends before ref's edge.
let fb_lead = 0*vector(6)
let fb_lead[2] = 5n - lead_skew
let fb_lead[4] = 5n - lead_skew + lead_edge
let fb_lead[5] = lead_high
alter @vfb[pwl] = [ $&fb_lead ]
let point = 0
foreach v 0.35 0.475 0.6 0.725 0.85
  alter vset dc = $v
  tran 10p 4.9n 0 100p
  let idn = -1e30
  meas tran idn avg i(vout) from=3.8n to=4.8n
  if idn < -1e29
    set failed = 1
  end
  let idn_at[point] = -idn
  let point = point + 1
end

* skew that nulls the charge
set spe_worst = 0
set mismatch_worst = 0
let point = 0
foreach v 0.35 0.475 0.6 0.725 0.85
  let qzero = qzero_at[point]
  let iup = iup_at[point]
  let idn = idn_at[point]
  if qzero > 0
    let spe = qzero / idn
  else
    let spe = -qzero / iup
  end
  let mismatch = 200 * (iup - idn) / (iup + idn)
  echo vctrl $v V: net charge $&qzero C, up $&iup A, down $&idn A, skew $&spe s
  if spe * 1e12 > $spe_worst
    let speps = spe * 1e12
    set spe_worst = $&speps
  end
  if abs(mismatch) > $mismatch_worst
    let mismatch_abs = abs(mismatch)
    set mismatch_worst = $&mismatch_abs
  end
  if $v = 0.6
    let upua = iup * 1e6
    let dnua = idn * 1e6
    set icp_up = $&upua
    set icp_dn = $&dnua
  end
  let point = point + 1
end

* FIGURES
if $failed = 1
  echo pfdcp: a measurement failed, no figures printed
  quit 1
end
echo static_phase_error_ps = $spe_worst
echo mismatch_pct_max = $mismatch_worst
echo icp_up_ua = $icp_up
echo icp_dn_ua = $icp_dn
echo pump_power_mw = $power
echo overlap_ns = $overlap
echo icp_ref_ua = $bias_icp
echo ibias_vco_ua = $bias_vco
echo ibias_aux_ua = $bias_aux
.endc

.end
