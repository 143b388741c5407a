.subckt goasc_core vdd vss ref_clk bias_en cp_en preset_en ring_en clk_en
+ band0 band1 band2 band3 band4 band5 trim0 trim1 trim2 trim3 m0 m1 m2 m3 m4
+ fb_clk clk_out clk_out_b vctrl vctrl_low vctrl_high duty_high

* BIAS
xbias vdd vss bias_en icp_ref ibias_vco ibias_aux bias

* DETECTOR, PUMP AND FILTER
xpfd vdd vss ref_clk fb_clk up up_b dn dn_b pfd
xcp vdd vss icp_ref up up_b dn dn_b cp_en vctrl cp
xlpf vdd vss vctrl preset_en lpf
xvwin vdd vss vctrl ref_clk ibias_aux vctrl_low vctrl_high vwin

* OSCILLATOR AND OUTPUT
xring vdd vss vctrl ibias_vco band0 band1 band2 band3 band4 band5 ring_en ring_out ring
xbuffer vdd vss ring_out trim0 trim1 trim2 trim3 clk_en clk_out clk_out_b clk_fb buffer
xsensor vdd vss clk_out clk_out_b ref_clk ibias_aux duty_high sensor

* FEEDBACK DIVIDER
xdivider vdd vss clk_fb m0 m1 m2 m3 m4 fb_clk divider

* WIRE LOADS BETWEEN BLOCKS
* The filter sits beside the pump, the ring about 60 um away, and vwin between them.
xw_vctrl vctrl vss cparasitic c=12f
xw_up up vss cparasitic c=2f
xw_up_b up_b vss cparasitic c=2f
xw_dn dn vss cparasitic c=2f
xw_dn_b dn_b vss cparasitic c=2f
xw_ref ref_clk vss cparasitic c=15f
xw_fb fb_clk vss cparasitic c=10f
xw_ring_out ring_out vss cparasitic c=3f
xw_clk_fb clk_fb vss cparasitic c=5f
xw_icp icp_ref vss cparasitic c=8f
xw_ivco ibias_vco vss cparasitic c=8f
xw_iaux ibias_aux vss cparasitic c=12f
.ends goasc_core
