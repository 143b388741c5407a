GOASC pump up and down current against vctrl and the detector's overlap for the model

* The run folder holds header.spice (corner models, temperature, vdd) and netlist.spice (cells).
.include header.spice
.include netlist.spice

.param vset=0.6
.param skew=2n
.param tper=20n
.param tedge=100p

* SUPPLIES
Vdd vdd 0 {vdd}

* CLOCKS AND CONTROLS
* The currents are read in pulses, because a static up-only state leaves the dump node
* without its up current and the replica loop runs to a rail.
* fb matches ref for one cycle, then lags by skew for one cycle and leads by skew for one.
Vref refs 0 pulse(0 {vdd} 5n {tedge} {tedge} {tper/2-tedge} {tper})
Vfb fbs 0 pwl(0 0
+ {5n} 0 {5n+tedge} {vdd} {15n} {vdd} {15n+tedge} 0
+ {25n+skew} 0 {25n+skew+tedge} {vdd} {35n} {vdd} {35n+tedge} 0
+ {45n-skew} 0 {45n-skew+tedge} {vdd} {55n} {vdd} {55n+tedge} 0)
Rref refs refr 50
Rfb fbs fbr 50
XBREF ref refr vdd 0 sg13g2_buf_2
XBFB fb fbr vdd 0 sg13g2_buf_2
XTEN en vdd 0 sg13g2_tiehi
XTPR preset_en vdd 0 sg13g2_tielo

* DETECTOR, PUMP, FILTER AND BIAS
Xbias vdd 0 en icp_ref ibias_vco ibias_aux bias
Xpfd vdd 0 ref fb up up_b dn dn_b pfd
Xcp vdd 0 icp_ref up up_b dn dn_b en vcp cp
Vout vcp vctrl 0
Xlpf vdd 0 vctrl preset_en lpf
XCWvctrl vctrl 0 cparasitic c=12f

* BIAS LOADS
* ibias_vco feeds a ring-sized diode and ibias_aux the vwin and sensor mirrors.
XLVCO ibias_vco ibias_vco 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XLAUX1 vdd ibias_aux 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XLAUX2 vdd ibias_aux 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* VCTRL HOLD
* The pump's own current is read through Vout, so the holding source never enters it.
Vset vsets 0 {vset}
Rset vsets vctrl 2k

* START STATE
* The operating point may latch a detector flop high, so the shared reset starts low.
.ic v(xpfd.rst_b)=0

.option method=trap chgtol=1e-18 reltol=1e-4

.control
set num_threads=1
let failed = 0
echo "vctrl_v up_a down_a overlap_s" > model_pump.txt

foreach v 0.3 0.45 0.6 0.75 0.9
  alterparam vset = $v
  reset
  tran 10p 45.2n 0 100p

  let vmid = 1e30
  let iup = 1e30
  let idn = -1e30
  let tup = 1e30
  let tdn = 1e30
  meas tran vmid find v(vdd) at=1n
  meas tran iup avg i(vout) from=25.8n to=26.8n
  meas tran idn avg i(vout) from=43.8n to=44.8n
  let half = vmid/2
  meas tran tup trig v(up) val=$&half rise=1 targ v(up) val=$&half fall=1
  meas tran tdn trig v(dn) val=$&half rise=1 targ v(dn) val=$&half fall=1
  if vmid > 1e29 or iup > 1e29 or idn < -1e29 or tup > 1e29 or tdn > 1e29
    let failed = 1
    echo "model pump: a measurement failed at vctrl $v"
    break
  end

* Current through Vout is positive while the pump sources into vctrl.
  let up_a = iup
  let down_a = -idn
  let overlap = (tup + tdn)/2
  echo "$v $&up_a $&down_a $&overlap" >> model_pump.txt
end

if failed > 0
  quit 1
end
echo "model pump: done"
quit 0
.endc

.end
