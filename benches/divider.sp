Programmable divider counting a modulator-like modulus sequence at the ring's highest frequency

.include circuits/divider.spice
.option method=trap

* INPUT RATE
* The first run measures the ring's highest frequency, and the counting run clocks the
* divider 10 % above it. Until then fin is 1 Hz, which holds the clock still.
.param fin = 1
.param ring_pass = 1       $ 1 builds the ring alone, 0 the divider with its clock and loads
.csparam vdd = {vdd}

* SUPPLIES
Vaux vaux 0 {vdd}

* RING AT ITS HIGHEST FREQUENCY
* Top band and vctrl at vdd, loaded by the output buffer with its gate closed as in the ring
* bench. The ring starts from the operating point with its first stage held low.
* The ring is left out of the counting run. Parked there, it took a quarter of every step,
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
* The sources hold 17 until the counting run stops on the third out edge. The run then writes the
* sequence into them, each word 1 ns after the out edge that opens the period before the one
* it sets.
vm0 mdrv0 0 pwl(0 {vdd})
vm1 mdrv1 0 pwl(0 0)
vm2 mdrv2 0 pwl(0 0)
vm3 mdrv3 0 pwl(0 0)
vm4 mdrv4 0 pwl(0 {vdd})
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
* Values that must outlive a run are made here, in the constant plot. The counting run's
* own values live in its plot, which stays current through its stops.
let vsup = vdd
let vhalf = vsup/2
let f_max = 0
let fin = 0
let tstep = 0
let tlimit = 0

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

* COUNTING RUN
* One transient from the operating point, stopped on out's first three rising edges. The
* sequence starts 1 ns after the third, where the divider has left its power-up state, and
* runs 323 clk cycles. 17 is the warm-up's modulus, then 24 6 31 4 23 7 22 8 21 9 20 10 19 11
* 18 12 16 13 15 14: every modulus from 6 to 24 and both extremes, with the largest steps
* between neighbours.
let tstep = 1/(50*fin)
let tlimit = (100 + 323)/fin
stop when time > $&tstep
tran $&tstep $&tlimit
compose expected values 17 24 6 31 4 23 7 22 8 21 9 20 10 19 11 18 12 16 13 15 14
let periods = length(expected)
let seen = 0
let ended = 0
while seen < 3 and ended = 0
  let n = length(time)
  let level = v(out)[n-1]
  if level > vhalf
    delete all
    stop when v(out) < $&vhalf
    resume
  end
  delete all
  stop when v(out) > $&vhalf
  resume
  let n = length(time)
  if time[n-1] > 0.999*tlimit
    let ended = 1
  else
    let seen = seen + 1
  end
end
if ended > 0
  echo "ERROR: fewer than three out edges in the warm-up"
  let count_errors = 999
  print count_errors
  quit 1
end
let n = length(time)
let tnow = time[n-1]
let first_edge = -1
meas tran first_edge when v(out)=$&vhalf rise=3
if first_edge <= 0 or tnow > first_edge + 0.5n
  echo "ERROR: the run did not stop on the third out edge"
  let count_errors = 999
  print count_errors
  quit 1
end

* sequence written into the modulus sources
let tc = 1/fin
let tr = 100p
if 0.2/fin < tr
  let tr = 0.2/fin
end
let t0 = first_edge + 1n
let bit = 0
while bit < 5
  let pwl_bit = vector(4*periods - 2)
  let word = expected[0]
  let level = vsup*(floor(word/2^bit) - 2*floor(word/2^(bit+1)))
  let pwl_bit[0] = 0
  let pwl_bit[1] = level
  let cycles = 0
  let k = 1
  while k < periods
    let word = expected[k]
    let level_new = vsup*(floor(word/2^bit) - 2*floor(word/2^(bit+1)))
    let pwl_bit[4*k-2] = t0 + cycles*tc
    let pwl_bit[4*k-1] = level
    let pwl_bit[4*k] = t0 + cycles*tc + tr
    let pwl_bit[4*k+1] = level_new
    let level = level_new
    let cycles = cycles + expected[k-1]
    let k = k + 1
  end
  if bit = 0
    alter @vm0[pwl] = [ $&pwl_bit ]
  end
  if bit = 1
    alter @vm1[pwl] = [ $&pwl_bit ]
  end
  if bit = 2
    alter @vm2[pwl] = [ $&pwl_bit ]
  end
  if bit = 3
    alter @vm3[pwl] = [ $&pwl_bit ]
  end
  if bit = 4
    alter @vm4[pwl] = [ $&pwl_bit ]
  end
  let bit = bit + 1
end

let tstop = first_edge + (320 + 3)/fin
delete all
stop when time > $&tstop
resume
let again = first_edge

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
* The charge is summed over whole steps inside the window. Trap rings in the sampled clk
* current from step to step, which cancels over whole steps, while a window end inside a step
* takes part of one ringing sample. One edge at tt read 15.3 and 8.6 fF on two time grids
* through meas, and 15.9 fF on both summed over whole steps.
let q_from = e_clk - 0.25/fin
let q_to = e_clk + 0.25/fin
let n = length(time)
let last = n - 1
let stop = n - 2
let inside = (time ge q_from)*(time le q_to)
let pairs = inside[1,$&last]*inside[0,$&stop]
let isense = i(Vsense)
let slices = pairs*(time[1,$&last] - time[0,$&stop])*(isense[1,$&last] + isense[0,$&stop])/2
let charge = mean(slices)*length(slices)
let clk_cin_ff = charge/vsup*1e15
if e_clk <= 0 or mean(pairs)*length(pairs) < 10
  let clk_cin_ff = 999
end
print clk_cin_ff
.endc
.end
