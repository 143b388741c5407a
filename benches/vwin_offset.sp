vwin_offset window comparator thresholds against vdd/3 and 2 vdd/3

.param tap=0.4
.param span=40m
.param tper=20n
.param tedge=100p
.param cycles=40

* SUPPLIES
Vdd vdd 0 {vdd}

* CLOCK AND ENABLE
Vclk clks 0 pulse(0 {vdd} 5n {tedge} {tedge} {tper/2-tedge} {tper})
Vhigh highs 0 {vdd}
Vlow lows 0 0
Rclk clks clkr 50
Rhigh highs highr 50
Rlow lows lowr 50
XBCK clk clkr vdd 0 sg13g2_buf_1
XBEN bias_en highr vdd 0 sg13g2_buf_1
XBPR preset_en lowr vdd 0 sg13g2_buf_1
XCWCK clk 0 cparasitic c=5f

* BIAS
Xbias vdd 0 bias_en icp_ref ibias_vco ibias_aux bias
XLCP icp_ref icp_ref 0 0 sg13_lv_nmos w=8u l=2u ng=1 m=2 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ pump reference diode
XLVCO ibias_vco ibias_vco 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ ring-sized diode
XLSEN vdd ibias_aux 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ sensor mirror
XCWAUX ibias_aux 0 cparasitic c=8f

* CONTROL VOLTAGE
* vctrl is ramped through the loop filter, so the comparators kick back into the filter's own
* capacitors. Each tap gets its own run that starts from an operating point span below it.
Vramp ramps 0 pwl(0 {tap-span} {5n+tper/2} {tap-span} {5n+tper/2+cycles*tper} {tap+span})
Rramp ramps vctrl 2k
Xlpf vdd 0 vctrl preset_en lpf

* COMPARATORS
Xvwin vdd 0 vctrl clk ibias_aux vctrl_low vctrl_high vwin
XSLOW sync_low vctrl_low vdd 0 sg13g2_buf_1 $ logic input
XSHIGH sync_high vctrl_high vdd 0 sg13g2_buf_1 $ logic input
XCWLOW vctrl_low 0 cparasitic c=5f
XCWHIGH vctrl_high 0 cparasitic c=5f

.option method=trap itl1=1000

.control
set num_threads=1
save v(vdd) v(vctrl) v(vctrl_low) v(vctrl_high)

* SUPPLY
op
let vmid = v(vdd)
if vmid < 0.5
  echo vwin_offset: supply missing, no figures printed
  quit 1
end
* Vectors of the operating point are gone once the transient starts, so these are kept as
* variables.
let halfvdd = vmid / 2
let taplow = vmid / 3
let taphigh = 2 * vmid / 3
set half = $&halfvdd
set tap_low = $&taplow
set tap_high = $&taphigh

* LOWER THRESHOLD
* vctrl_low falls after the first clock edge that finds vctrl above the threshold. The trip
* point lies between vctrl at that edge and at the edge before, and the midpoint is taken.
* The run stops at 15 ns to check the comparator's first decision, and again once it has
* switched, since the rest of the ramp is not read.
alterparam tap = $tap_low
reset
stop when time > 15n
tran 20p 0.85u 0 1n
let vfirst = 1e30
meas tran vfirst find v(vctrl_low) at=15n
if vfirst < $half or vfirst > 1e29
  echo vwin_offset: lower comparator did not start above the ramp, no figures printed
  quit 1
end
delete all
stop when v(vctrl_low) < $half
resume
let tflip = 1e30
meas tran tflip when v(vctrl_low)=$half fall=1
if tflip > 1e29
  echo vwin_offset: lower comparator never switched on the ramp, no figures printed
  quit 1
end
let tedge = floor((tflip - 5n) / 20n) * 20n + 5n
let tbefore = tedge - 20n
let vedge = 1e30
let vbefore = 1e30
meas tran vedge find v(vctrl) at=$&tedge
meas tran vbefore find v(vctrl) at=$&tbefore
if vedge > 1e29 or vbefore > 1e29
  echo vwin_offset: vctrl not read at the lower comparator's deciding edges, no figures printed
  quit 1
end
let offsetmv = ((vedge + vbefore) / 2 - $tap_low) * 1e3
set offset_low = $&offsetmv

* UPPER THRESHOLD
alterparam tap = $tap_high
reset
delete all
stop when time > 15n
tran 20p 0.85u 0 1n
let vfirst = 1e30
meas tran vfirst find v(vctrl_high) at=15n
if vfirst > $half
  echo vwin_offset: upper comparator did not start below the ramp, no figures printed
  quit 1
end
delete all
stop when v(vctrl_high) > $half
resume
let tflip = 1e30
meas tran tflip when v(vctrl_high)=$half rise=1
if tflip > 1e29
  echo vwin_offset: upper comparator never switched on the ramp, no figures printed
  quit 1
end
let tedge = floor((tflip - 5n) / 20n) * 20n + 5n
let tbefore = tedge - 20n
let vedge = 1e30
let vbefore = 1e30
meas tran vedge find v(vctrl) at=$&tedge
meas tran vbefore find v(vctrl) at=$&tbefore
if vedge > 1e29 or vbefore > 1e29
  echo vwin_offset: vctrl not read at the upper comparator's deciding edges, no figures printed
  quit 1
end
let offsetmv = ((vedge + vbefore) / 2 - $tap_high) * 1e3
set offset_high = $&offsetmv

* FIGURES
let worst = abs($offset_low)
if abs($offset_high) > worst
  let worst = abs($offset_high)
end
echo offset_low_mv = $offset_low
echo offset_high_mv = $offset_high
echo offset_mv = $&worst
.endc

.end
