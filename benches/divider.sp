Programmable divider counting a modulator-like modulus sequence at the ring's highest frequency

.include circuits/divider.spice
.option method=trap

* INPUT RATE
* The first run measures the ring's highest frequency, and the counting passes clock the
* divider 10 % above it. Until then fin is 1 Hz, which holds the clock still.
.param fin = 1
.param ring_pass = 1       $ 1 builds the ring alone, 0 the divider with its clock and loads
.param tc = {1/fin}
.param tr = {min(100p, 0.2/fin)}
.param moff = 1n           $ modulus bits move this long after each out edge
.param tseq = 1            $ first sequence edge, set by the warm-up pass
.param t0 = {tseq + moff}
.csparam vdd = {vdd}

* SUPPLIES
Vaux vaux 0 {vdd}

* RING AT ITS HIGHEST FREQUENCY
* Top band and vctrl at vdd, loaded by the output buffer with its gate closed as in the ring
* bench. The ring starts from the operating point with its first stage held low.
* The ring is left out of the counting passes. Parked there, it took a quarter of every step,
* and its .ic held n1 low against the hold device, which left no operating point at ff 125 C.
.if (ring_pass == 1)
Vosc vosc 0 {vdd}
Xbias_en bias_en vaux 0 sg13g2_tiehi
Xbias vaux 0 bias_en icp_ref ibias_vco ibias_aux bias
XMICP icp_ref icp_ref 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XCWICP icp_ref 0 cparasitic c=8f
XCWVCO ibias_vco 0 cparasitic c=8f
Vctl vctl_src 0 {vdd}
Rctl vctl_src vctrl 1k
XCWCTL vctrl 0 cparasitic c=12f
Vband band_src 0 {vdd}
Rband band_src band_r 50
Xb0 band0 band_r vaux 0 sg13g2_buf_1
Xb1 band1 band_r vaux 0 sg13g2_buf_1
Xb2 band2 band_r vaux 0 sg13g2_buf_1
Xb3 band3 band_r vaux 0 sg13g2_buf_1
Xb4 band4 band_r vaux 0 sg13g2_buf_1
Xb5 band5 band_r vaux 0 sg13g2_buf_1
Vring_en ring_en_src 0 {vdd}
Rring_en ring_en_src ring_en_r 50
Xring_en ring_en ring_en_r vaux 0 sg13g2_buf_1
Xring vosc 0 vctrl ibias_vco band0 band1 band2 band3 band4 band5 ring_en osc_out ring
.ic v(xring.n1)=0
XRLO ring_lo vaux 0 sg13g2_tielo
XRHI ring_hi vaux 0 sg13g2_tiehi
XRBUF vaux 0 osc_out ring_lo ring_lo ring_lo ring_hi ring_lo osc_clk_out osc_clk_out_b osc_clk_fb buffer
XCWRO osc_out 0 cparasitic c=3f
XCWRF osc_clk_fb 0 cparasitic c=10f
XCWRC osc_clk_out 0 cparasitic c=200f
XCWRB osc_clk_out_b 0 cparasitic c=200f
.save v(osc_out)

.else
Vdut vdut 0 {vdd}

* CLOCK THROUGH THE OUTPUT BUFFER
* A sine drives the kit buffer, so the source adds no breakpoints and the step stays at 50 a
* cycle. The buffers square it, and the divider sees the output buffer's own edges.
Vclk clk_src 0 sin({vdd/2} {vdd/2} {fin} 0 0 -90)
Rclk clk_src clk_r 50
XDRV ring_out clk_r vaux 0 sg13g2_buf_4
XTLO lo vaux 0 sg13g2_tielo
XBUF vaux 0 ring_out lo lo lo lo lo clk_out clk_out_b clk_fb buffer
XCO clk_out 0 cparasitic c=200f
XCOB clk_out_b 0 cparasitic c=200f
Vsense clk_fb clk 0

* MODULUS SEQUENCE
* Each word moves 1 ns after the out edge that opens the period before the one it sets.
* Warm-up at 17, then 24 6 31 4 23 7 22 8 21 9 20 10 19 11 18 12 16 13 15 14: every modulus
* from 6 to 24 and both extremes once, with the largest steps between neighbours.
vm0 mdrv0 0 pwl(0 {vdd} {t0} {vdd} {t0+tr} 0 {t0+41*tc} 0 {t0+41*tc+tr} {vdd}
+ {t0+47*tc} {vdd} {t0+47*tc+tr} 0 {t0+78*tc} 0 {t0+78*tc+tr} {vdd}
+ {t0+105*tc} {vdd} {t0+105*tc+tr} 0 {t0+134*tc} 0 {t0+134*tc+tr} {vdd}
+ {t0+163*tc} {vdd} {t0+163*tc+tr} 0 {t0+192*tc} 0 {t0+192*tc+tr} {vdd}
+ {t0+221*tc} {vdd} {t0+221*tc+tr} 0 {t0+262*tc} 0 {t0+262*tc+tr} {vdd}
+ {t0+291*tc} {vdd} {t0+291*tc+tr} 0)
vm1 mdrv1 0 pwl(0 0 {t0+17*tc} 0 {t0+17*tc+tr} {vdd} {t0+47*tc} {vdd} {t0+47*tc+tr} 0
+ {t0+78*tc} 0 {t0+78*tc+tr} {vdd} {t0+112*tc} {vdd} {t0+112*tc+tr} 0
+ {t0+172*tc} 0 {t0+172*tc+tr} {vdd} {t0+232*tc} {vdd} {t0+232*tc+tr} 0
+ {t0+278*tc} 0 {t0+278*tc+tr} {vdd})
vm2 mdrv2 0 pwl(0 0 {t0+17*tc} 0 {t0+17*tc+tr} {vdd} {t0+112*tc} {vdd} {t0+112*tc+tr} 0
+ {t0+134*tc} 0 {t0+134*tc+tr} {vdd} {t0+142*tc} {vdd} {t0+142*tc+tr} 0
+ {t0+163*tc} 0 {t0+163*tc+tr} {vdd} {t0+172*tc} {vdd} {t0+172*tc+tr} 0
+ {t0+232*tc} 0 {t0+232*tc+tr} {vdd} {t0+250*tc} {vdd} {t0+250*tc+tr} 0
+ {t0+262*tc} 0 {t0+262*tc+tr} {vdd})
vm3 mdrv3 0 pwl(0 0 {t0} 0 {t0+tr} {vdd} {t0+17*tc} {vdd} {t0+17*tc+tr} 0
+ {t0+41*tc} 0 {t0+41*tc+tr} {vdd} {t0+47*tc} {vdd} {t0+47*tc+tr} 0
+ {t0+112*tc} 0 {t0+112*tc+tr} {vdd} {t0+134*tc} {vdd} {t0+134*tc+tr} 0
+ {t0+142*tc} 0 {t0+142*tc+tr} {vdd} {t0+163*tc} {vdd} {t0+163*tc+tr} 0
+ {t0+172*tc} 0 {t0+172*tc+tr} {vdd} {t0+192*tc} {vdd} {t0+192*tc+tr} 0
+ {t0+202*tc} 0 {t0+202*tc+tr} {vdd} {t0+221*tc} {vdd} {t0+221*tc+tr} 0
+ {t0+232*tc} 0 {t0+232*tc+tr} {vdd} {t0+250*tc} {vdd} {t0+250*tc+tr} 0
+ {t0+262*tc} 0 {t0+262*tc+tr} {vdd})
vm4 mdrv4 0 pwl(0 {vdd} {t0+17*tc} {vdd} {t0+17*tc+tr} 0 {t0+41*tc} 0 {t0+41*tc+tr} {vdd}
+ {t0+47*tc} {vdd} {t0+47*tc+tr} 0 {t0+78*tc} 0 {t0+78*tc+tr} {vdd} {t0+82*tc} {vdd} {t0+82*tc+tr} 0
+ {t0+105*tc} 0 {t0+105*tc+tr} {vdd} {t0+112*tc} {vdd} {t0+112*tc+tr} 0
+ {t0+134*tc} 0 {t0+134*tc+tr} {vdd} {t0+142*tc} {vdd} {t0+142*tc+tr} 0
+ {t0+163*tc} 0 {t0+163*tc+tr} {vdd} {t0+172*tc} {vdd} {t0+172*tc+tr} 0
+ {t0+192*tc} 0 {t0+192*tc+tr} {vdd} {t0+202*tc} {vdd} {t0+202*tc+tr} 0
+ {t0+221*tc} 0 {t0+221*tc+tr} {vdd} {t0+232*tc} {vdd} {t0+232*tc+tr} 0
+ {t0+250*tc} 0 {t0+250*tc+tr} {vdd} {t0+262*tc} {vdd} {t0+262*tc+tr} 0)
Rm0 mdrv0 mr0 50
Rm1 mdrv1 mr1 50
Rm2 mdrv2 mr2 50
Rm3 mdrv3 mr3 50
Rm4 mdrv4 mr4 50
XM0 m0 mr0 vaux 0 sg13g2_buf_2
XM1 m1 mr1 vaux 0 sg13g2_buf_2
XM2 m2 mr2 vaux 0 sg13g2_buf_2
XM3 m3 mr3 vaux 0 sg13g2_buf_2
XM4 m4 mr4 vaux 0 sg13g2_buf_2

* DIVIDER
XDUT vdut 0 clk m0 m1 m2 m3 m4 out divider

* DETECTOR AND LOGIC CLOCK LOAD
XDET1 up up_n out vaux vaux vaux 0 sg13g2_dfrbp_1
XDET2 dn dn_n out vaux vaux vaux 0 sg13g2_dfrbp_1
XLCK logic_clk out vaux 0 sg13g2_buf_2
XCW1 out 0 cparasitic c=10f
XCW2 logic_clk 0 cparasitic c=20f
.save v(out) v(clk) v(xdut.q0) i(Vdut) i(Vsense)

.endif

.control
set num_threads=1
* Values that must outlive a run are made here, in the constant plot.
let vsup = vdd
let vhalf = vsup/2
let f_max = 0
let fin = 0
let tstep = 0

* RING'S HIGHEST FREQUENCY
* Rising edges after the first nanosecond are counted from the samples, so the period's meas
* cannot miss. Five nanoseconds hold four rising edges down to 0.8 GHz; the extracted ring's
* highest frequency is 1.16 GHz at ss -40 C.
tran 5p 6n
let n = length(time)
let last = n - 1
let stop = n - 2
let high = v(osc_out) gt vhalf
let rises = (high[1,$&last] - high[0,$&stop]) gt 0
let late = time[1,$&last] gt 1n
let count = mean(rises*late)*length(rises)
if count < 4
  echo "ERROR: the ring gave $&count rising edges in 5 ns"
  let count_errors = 999
  print count_errors
  quit 1
end
let edge_count = count - 1
let ta = -1
let tb = -1
meas tran ta when v(osc_out)=$&vhalf rise=1 td=1n
meas tran tb when v(osc_out)=$&vhalf rise=$&edge_count td=1n
if ta <= 0 or tb <= ta
  echo "ERROR: the ring's period was not read"
  let count_errors = 999
  print count_errors
  quit 1
end
let f_max = (edge_count - 1)/(tb - ta)
let fin = 1.1*f_max
alterparam fin = $&fin
alterparam ring_pass = 0
reset

* WARM-UP PASS
* The warm-up runs at the sequence pass's step, so that both passes see the same first out
* edges. At 10 steps a cycle the divider left its power-up state otherwise at ss, and the third
* edge moved by 2 ns. The pass stops at 50 clk cycles and runs again to 80 only when the third
* edge comes later.
let tstep = 1/(50*fin)
let e0 = -1
let twarm = 50/fin
tran $&tstep $&twarm
meas tran e0 when v(out)=$&vhalf rise=3
if e0 <= 0
  let twarm = 80/fin
  tran $&tstep $&twarm
  meas tran e0 when v(out)=$&vhalf rise=3
end
if e0 <= 0
  echo "ERROR: no third out edge in the warm-up"
  let count_errors = 999
  print count_errors
  quit 1
end
set first_edge = $&e0

* SEQUENCE PASS
alterparam tseq = $first_edge
reset
* The sequence spans 320 clk cycles.
let tstop = $first_edge + (320 + 3)/fin
tran $&tstep $&tstop
compose expected values 17 24 6 31 4 23 7 22 8 21 9 20 10 19 11 18 12 16 13 15 14
let periods = length(expected)

let again = -1
meas tran again when v(out)=$&vhalf rise=3
if abs(again - $first_edge) > 5e-12
  echo "ERROR: the sequence pass left the warm-up edge"
  let count_errors = 999
  print count_errors
  quit 1
end

* PERIOD COUNTS
let errors = 0
let missing = 0
let previous = again
let k = 0
while k < periods
  let r = k + 4
  let edge = -1
  meas tran edge when v(out)=$&vhalf rise=$&r
  if edge <= 0
    let missing = missing + 1
    let errors = errors + 1
  else
    let counted = (edge - previous)*fin
    let nearest = floor(counted + 0.5)
    let wanted = expected[k]
    if abs(counted - nearest) > 0.2
      let errors = errors + 1
      echo "period $&k is not a whole number of clk cycles"
    else
      if nearest ne wanted
        let errors = errors + 1
        echo "period $&k counted $&nearest, expected $&wanted"
      end
    end
    let previous = edge
  end
  let k = k + 1
end
let count_errors = errors
let f_max_ghz = f_max/1e9
let fin_ghz = fin/1e9
print f_max_ghz
print fin_ghz
print missing
print count_errors

* POWER OVER THE SEQUENCE
let idut = 0
meas tran idut avg i(Vdut) from=$&again to=$&previous
let divider_power_mw = -idut*vsup*1e3
print divider_power_mw

* DELAY FROM CLK TO OUT
* The output edge is traced back through the first cell's output to the clk edge that launched it.
let r = 12
let e_out = -1
meas tran e_out when v(out)=$&vhalf rise=$&r
let from_q0 = e_out - 2/fin
let e_q0 = -1
meas tran e_q0 when v(xdut.q0)=$&vhalf rise=1 td=$&from_q0
let from_clk = e_q0 - 1/fin
let e_clk = -1
meas tran e_clk when v(clk)=$&vhalf rise=1 td=$&from_clk
let clk_to_out_ns = (e_out - e_clk)*1e9
if e_out <= 0
  let clk_to_out_ns = 999
end
if e_q0 <= 0
  let clk_to_out_ns = 999
end
if e_clk <= 0
  let clk_to_out_ns = 999
end
print clk_to_out_ns

* CLK INPUT CAPACITANCE
let q_from = e_clk - 0.25/fin
let q_to = e_clk + 0.25/fin
let charge = 0
meas tran charge integ i(Vsense) from=$&q_from to=$&q_to
let clk_cin_ff = charge/vsup*1e15
print clk_cin_ff
.endc
.end
