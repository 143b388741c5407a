GOASC ring oscillator, top band at the top of the control window

.option method=trap

* The ring's top figure alone: band code 63 with vctrl at 2 vdd/3 less 25 mV, the top of the
* window that the window comparator allows. The bias block feeds the ring and the output buffer
* loads it, as in the ring bench of the goasc configuration.

* The neighbouring blocks stay schematics in this configuration.
.include $ROOT/circuits/bias.spice
.include $ROOT/circuits/buffer.spice

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0

* BIAS
Xbias_en bias_en vdd vss sg13g2_tiehi
Xbias vdd vss bias_en icp_ref ibias_vco ibias_aux bias
XMicp icp_ref icp_ref vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XCWicp icp_ref vss cparasitic c=8f
XCWivco ibias_vco vss cparasitic c=8f

* CONTROL VOLTAGE
* The window top, through the filter's series resistance.
Vctl vctl_src 0 {2*vdd/3 - 0.025}
Rctl vctl_src vctrl 1k
XCWvctrl vctrl vss cparasitic c=12f

* BAND CODE 63 AND ENABLE
Xb0 band0 vdd vss sg13g2_tiehi
Xb1 band1 vdd vss sg13g2_tiehi
Xb2 band2 vdd vss sg13g2_tiehi
Xb3 band3 vdd vss sg13g2_tiehi
Xb4 band4 vdd vss sg13g2_tiehi
Xb5 band5 vdd vss sg13g2_tiehi
Xen ring_en vdd vss sg13g2_tiehi

* DEVICE UNDER TEST
* The first stage starts held low, so the ring starts at once.
Xring vdd vss vctrl ibias_vco band0 band1 band2 band3 band4 band5 ring_en ring_out ring
.ic v(xring.n1)=0

* OUTPUT BUFFER AS LOAD
Xclk_en clk_en vdd vss sg13g2_tielo
Xtrim_hi trim_hi vdd vss sg13g2_tiehi
Xtrim_lo trim_lo vdd vss sg13g2_tielo
Xbuffer vdd vss ring_out trim_lo trim_lo trim_lo trim_hi clk_en clk_out clk_out_b clk_fb buffer
XCWout ring_out vss cparasitic c=3f
XCWfb clk_fb vss cparasitic c=10f
XCWclk clk_out vss cparasitic c=200f
XCWclkb clk_out_b vss cparasitic c=200f

.control
set num_threads=1
option noopiter
* 8 ps steps give over 50 a period up to 2.5 GHz. The mirrors settle within 4 ns; ten whole
* periods from 6 ns give the frequency, and 18 ns hold them down to 0.9 GHz.
tran 8p 18n
let vm = v(vdd)[0]/2
meas tran t_a when v(ring_out)=$&vm rise=1 td=6n
meas tran t_b when v(ring_out)=$&vm rise=11 td=6n
let f_high_ghz = 10/(t_b - t_a)/1e9
echo "f_high_ghz = $&f_high_ghz"
.endc
.end
