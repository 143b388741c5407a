GOASC ring: frequency held after its enable and after a band change

* Run from a folder that holds hold.inc: the corner's header and netlist, the kit's cells and
* .param lines for vctrl, the band bits before the change (first0 to first5) and after it
* (second0 to second5), and change, the time of the change after the enable.
.include hold.inc

* SUPPLIES
vcore vdd_core 0 {vdd}
vdrv vdd_drv 0 {vdd}

* CONTROLS
* The enable rises at 1 ns and the band bits switch at 1 ns + change, each through a kit buffer.
xhi hi vdd_drv 0 sg13g2_tiehi
xlo lo vdd_drv 0 sg13g2_tielo
vring ring_src 0 pwl(0 0 1n 0 1.05n {vdd})
rring ring_src ring_in 50
xring_en ring_en ring_in vdd_drv 0 sg13g2_buf_1
vctrl vctrl_src 0 {vctrl}
rctrl vctrl_src vctrl_in 1k

* BAND CODE
vb0 b0_src 0 pwl(0 {first0*vdd} {1n + change} {first0*vdd} {1.05n + change} {second0*vdd})
vb1 b1_src 0 pwl(0 {first1*vdd} {1n + change} {first1*vdd} {1.05n + change} {second1*vdd})
vb2 b2_src 0 pwl(0 {first2*vdd} {1n + change} {first2*vdd} {1.05n + change} {second2*vdd})
vb3 b3_src 0 pwl(0 {first3*vdd} {1n + change} {first3*vdd} {1.05n + change} {second3*vdd})
vb4 b4_src 0 pwl(0 {first4*vdd} {1n + change} {first4*vdd} {1.05n + change} {second4*vdd})
vb5 b5_src 0 pwl(0 {first5*vdd} {1n + change} {first5*vdd} {1.05n + change} {second5*vdd})
rb0 b0_src b0_in 50
rb1 b1_src b1_in 50
rb2 b2_src b2_in 50
rb3 b3_src b3_in 50
rb4 b4_src b4_in 50
rb5 b5_src b5_in 50
xb0 band0 b0_in vdd_drv 0 sg13g2_buf_1
xb1 band1 b1_in vdd_drv 0 sg13g2_buf_1
xb2 band2 b2_in vdd_drv 0 sg13g2_buf_1
xb3 band3 b3_in vdd_drv 0 sg13g2_buf_1
xb4 band4 b4_in vdd_drv 0 sg13g2_buf_1
xb5 band5 b5_in vdd_drv 0 sg13g2_buf_1

* BIAS, RING AND BUFFER
* As in the loop bench's ring probe: the buffer's clk_fb carries the divider's first cell, and
* the output gate stays closed.
xbias vdd_core 0 hi icp_ref ibias_vco ibias_aux bias
xicp icp_ref icp_ref 0 0 sg13_lv_nmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u  $ the pump's input diode
xring vdd_core 0 vctrl_in ibias_vco band0 band1 band2 band3 band4 band5 ring_en ring_out ring
xbuffer vdd_core 0 ring_out lo lo lo hi lo clk_out clk_out_b clk_fb buffer
xload_fb clk_fb 0 cparasitic c=10f

* WIRE LOADS
xw_ring_out ring_out 0 cparasitic c=3f
xw_icp icp_ref 0 cparasitic c=8f
xw_ivco ibias_vco 0 cparasitic c=8f
xw_iaux ibias_aux 0 cparasitic c=12f
xload_p clk_out 0 cap_cmim w=11.5u l=11.5u
xload_n clk_out_b 0 cap_cmim w=11.5u l=11.5u

.options method=trap
.tran 20p {1n + 2*change} 0 20p
.csparam half={vdd / 2}
.csparam change={change}

.control
set num_threads=1
* Only clk_fb is kept: every node over 20 us took 9 GB a run.
save clk_fb
run

* FREQUENCY
* Two hundred periods from the second clk_fb edge after each start: 30 ns after the enable,
* 700 ns before the change, 30 ns after it and 700 ns before the run's end, 10 us after it, so
* that two hundred periods fit down to 0.29 GHz. A window that runs past the change or the end
* fails the run (one at 0.4 GHz from 500 ns before the change read across it). Each edge is
* interpolated between time points, a few picoseconds off, so twenty periods read up to 0.03 %
* apart in one steady run. The first edge after a start is skipped, since meas can place it
* before the start where a time step straddles it.
let start = vector(4)
let start[0] = 31n
let start[1] = 1n + change - 700n
let start[2] = 1n + change + 30n
let start[3] = 1n + 2*change - 700n
let bound = vector(4)
let bound[0] = 1n + change
let bound[1] = 1n + change
let bound[2] = 1n + 2*change
let bound[3] = 1n + 2*change
let hz = vector(4)
let i = 0
while i < 4
  let td = start[i]
  let limit = bound[i]
  let first = -1
  let last = -1
  meas tran first when v(clk_fb)=$&half rise=2 td=$&td
  meas tran last when v(clk_fb)=$&half rise=202 td=$&td
  if first <= td or last <= first
    echo ring hold: fewer than 202 clk_fb edges after $&td s
    quit 1
  end
  if last >= limit
    echo ring hold: the window from $&td s runs past $&limit s
    quit 1
  end
  let hz[i] = 200 / (last - first)
  let i = i + 1
end

* FIGURES
let enable_hz = hz[0]
let before_change_hz = hz[1]
let after_change_hz = hz[2]
let end_hz = hz[3]
let hold_enable_pct = 100 * (before_change_hz / enable_hz - 1)
let hold_change_pct = 100 * (end_hz / after_change_hz - 1)
echo "enable_hz = $&enable_hz"
echo "before_change_hz = $&before_change_hz"
echo "after_change_hz = $&after_change_hz"
echo "end_hz = $&end_hz"
echo "hold_enable_pct = $&hold_enable_pct"
echo "hold_change_pct = $&hold_change_pct"
echo "ring hold: done"
quit 0
.endc
.end
