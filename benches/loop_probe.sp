GOASC loop bench: ring frequency at one band and control voltage

* Run from a folder that holds probe.inc: the corner's header and netlist, the kit's cells
* and .param lines for vctrl, band0 to band5 and late. With late above zero the run goes on
* and reads the frequency again there: the ring speeds up for some hundred nanoseconds after
* its enable, as the bottom plates of the bank capacitors whose switches are off drift.
.include probe.inc

* SUPPLIES
* The drivers have their own supply, so the core's current is the IP's alone.
vcore vdd_core 0 {vdd}
vdrv vdd_drv 0 {vdd}

* CONTROLS
xhi hi vdd_drv 0 sg13g2_tiehi
xlo lo vdd_drv 0 sg13g2_tielo
vring ring_src 0 pwl(0 0 1n 0 1.1n {vdd})
rring ring_src ring_in 50
xring_en ring_en ring_in vdd_drv 0 sg13g2_buf_1
vctrl vctrl_src 0 {vctrl}
rctrl vctrl_src vctrl_in 1k

* BAND CODE
.if (band0 == 1)
xband0 band0 vdd_drv 0 sg13g2_tiehi
.else
xband0 band0 vdd_drv 0 sg13g2_tielo
.endif
.if (band1 == 1)
xband1 band1 vdd_drv 0 sg13g2_tiehi
.else
xband1 band1 vdd_drv 0 sg13g2_tielo
.endif
.if (band2 == 1)
xband2 band2 vdd_drv 0 sg13g2_tiehi
.else
xband2 band2 vdd_drv 0 sg13g2_tielo
.endif
.if (band3 == 1)
xband3 band3 vdd_drv 0 sg13g2_tiehi
.else
xband3 band3 vdd_drv 0 sg13g2_tielo
.endif
.if (band4 == 1)
xband4 band4 vdd_drv 0 sg13g2_tiehi
.else
xband4 band4 vdd_drv 0 sg13g2_tielo
.endif
.if (band5 == 1)
xband5 band5 vdd_drv 0 sg13g2_tiehi
.else
xband5 band5 vdd_drv 0 sg13g2_tielo
.endif

* BIAS, RING AND BUFFER
* The buffer's clk_fb carries the divider's first cell as a wire-and-gate load. The output
* gate stays closed, since clk_out does not load the ring and its switching costs time.
xbias vdd_core 0 hi icp_ref ibias_vco ibias_aux bias
xicp icp_ref icp_ref 0 0 sg13_lv_nmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u  $ the pump's input diode
xring vdd_core 0 vctrl_in ibias_vco band0 band1 band2 band3 band4 band5 ring_en ring_out ring
xbuffer vdd_core 0 ring_out lo lo lo hi lo clk_out clk_out_b clk_fb buffer
xload_fb clk_fb 0 cparasitic c=10f

* WIRE LOADS
* As goasc_core carries them between its blocks. Without them the ring read 0.04 % slower
* than in the whole core with vctrl forced (ss, band 61, 0.62 V).
xw_ring_out ring_out 0 cparasitic c=3f
xw_icp icp_ref 0 cparasitic c=8f
xw_ivco ibias_vco 0 cparasitic c=8f
xw_iaux ibias_aux 0 cparasitic c=12f
xload_p clk_out 0 cap_cmim w=11.5u l=11.5u
xload_n clk_out_b 0 cap_cmim w=11.5u l=11.5u

* No pump here, so the default tolerances stand. The tight ones of the loop decks cost
* 3.5 times the time for a 0.05 % change of frequency.
.options method=trap
.tran 20p {44n + late} 0 20p
.csparam half={vdd / 2}
.csparam late={late}

.control
set num_threads=1
run

* FREQUENCY
* Four periods after 30 ns. The ring's mirrors start from off at its enable and settle in about
* 25 ns at ss (821 MHz read at 10 ns against 1324 MHz settled, band 63 at vdd/2), and a band
* down to 0.45 GHz still fits. The first edge after td is skipped: where a time step straddles
* td, meas placed that edge 15 ps before td although the waves cross 11 ps after it (ss,
* band 61, 0.57 V), which read the ring 0.37 % slow.
let first = -1
let fifth = -1
meas tran first when v(clk_fb)=$&half rise=2 td=30n
meas tran fifth when v(clk_fb)=$&half rise=6 td=30n
if first <= 0 or fifth <= first
  echo loop_probe: fewer than six clk_fb edges after 30 ns
  quit 1
end
let ring_hz = 4 / (fifth - first)
echo "ring_hz = $&ring_hz"

* LATE FREQUENCY
* Twenty periods from the second edge after late.
if late > 0
  let first_late = -1
  let last_late = -1
  meas tran first_late when v(clk_fb)=$&half rise=2 td=$&late
  meas tran last_late when v(clk_fb)=$&half rise=22 td=$&late
  if first_late <= 0 or last_late <= first_late
    echo loop_probe: fewer than 22 clk_fb edges after late
    quit 1
  end
  let ring_late_hz = 20 / (last_late - first_late)
  echo "ring_late_hz = $&ring_late_hz"
end
quit 0
.endc
.end
