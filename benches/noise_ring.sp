GOASC ring with charge kicks and current steps, buffer with random currents

* The run folder holds corner.spice (kit corner, cells) and ring_point.spice (.param lines for
* the band levels, vctrl and time step, and the stimulus sources below), both from
* scripts/noise_budget.py.
.include corner.spice
.include ring_point.spice

.option method=trap
.tran {tstep} {tstop} 0 {tstep}

* SUPPLIES
Vdd vdd 0 {vdd}
Vring vdd_ring 0 {vdd}
Vss vss 0 0

* BIAS
Xbias_en bias_en vdd vss sg13g2_tiehi
Xbias vdd vss bias_en icp_ref ibias_vco ibias_aux bias
XMicp icp_ref icp_ref vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XCWicp icp_ref vss cparasitic c=8f
XCWivco ibias_vco vss cparasitic c=8f

* CONTROL VOLTAGE
Vctl vctl_src 0 {vctl}
Rctl vctl_src vctrl 1k
XCWvctrl vctrl vss cparasitic c=12f

* BAND CODE AND ENABLE
Vb0 b0_src 0 {b0}
Vb1 b1_src 0 {b1}
Vb2 b2_src 0 {b2}
Vb3 b3_src 0 {b3}
Vb4 b4_src 0 {b4}
Vb5 b5_src 0 {b5}
Rb0 b0_src b0_r 50
Rb1 b1_src b1_r 50
Rb2 b2_src b2_r 50
Rb3 b3_src b3_r 50
Rb4 b4_src b4_r 50
Rb5 b5_src b5_r 50
Xb0 band0 b0_r vdd vss sg13g2_buf_1
Xb1 band1 b1_r vdd vss sg13g2_buf_1
Xb2 band2 b2_r vdd vss sg13g2_buf_1
Xb3 band3 b3_r vdd vss sg13g2_buf_1
Xb4 band4 b4_r vdd vss sg13g2_buf_1
Xb5 band5 b5_r vdd vss sg13g2_buf_1
Xen ring_en vdd vss sg13g2_tiehi

* DEVICE UNDER TEST
Xring vdd_ring vss vctrl ibias_vco band0 band1 band2 band3 band4 band5 ring_en ring_out ring
.ic v(xring.n1)=0

* OUTPUT BUFFER
* The gate opens only in the buffer's own run, since the output path costs time and does
* not load the ring.
Vclk_en clk_en_src 0 {gate}
Rclk_en clk_en_src clk_en_r 50
Xclk_en clk_en clk_en_r vdd vss sg13g2_buf_1
Xtrim_hi trim_hi vdd vss sg13g2_tiehi
Xtrim_lo trim_lo vdd vss sg13g2_tielo
Xbuffer vdd vss ring_out trim_lo trim_lo trim_lo trim_hi clk_en clk_out clk_out_b clk_fb buffer
XCWout ring_out vss cparasitic c=3f
XCWfb clk_fb vss cparasitic c=10f
XCWclk clk_out vss cparasitic c=200f
XCWclkb clk_out_b vss cparasitic c=200f

* KICKS, STEPS AND BUFFER NOISE
* Ikick1 to Ikick3 push charge pulses into the stage nodes, Istep_pvco and Istep_ngate add
* small current steps to the ring's bias lines, and the Ibuf sources add seeded random
* currents to the buffer's path. They are bench stimuli, with their waveforms in
* ring_point.spice.

.control
set num_threads=1
run
let cross = v(vdd)[0]/2
let t_first = -1
meas tran t_first when v(ring_out)=$&cross rise=2
if t_first <= 0
  echo "noise ring: no oscillation"
  quit 1
end
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata ring_waves.txt v(ring_out) v(xring.n1) v(xring.n2) v(xring.n3) v(xring.pvco) v(xring.ngate)
+ v(xbuffer.n1) v(xbuffer.clk_int) v(xbuffer.xgate.net3) v(xbuffer.gated) v(xbuffer.gated_n) v(xbuffer.held)
+ v(xbuffer.coarse) v(xbuffer.coarse_n)
+ v(xbuffer.slow) v(xbuffer.rise) v(xbuffer.pre_out) v(clk_out)
rusage cputime
quit 0
.endc

.end
