.subckt bias vdd vss en icp_ref ibias_vco ibias_aux
r1 icp_ref vss 1e4
r2 ibias_vco vss 1e4
r3 ibias_aux vss 1e4
.ends bias

.subckt vwin vdd vss vctrl clk ibias vctrl_low vctrl_high
blow vctrl_low vss v=v(vdd) * (v(vctrl) < v(vdd)/3)
bhigh vctrl_high vss v=v(vdd) * (v(vctrl) > 2*v(vdd)/3)
.ends vwin

.subckt sensor vdd vss clk_out clk_out_b clk ibias duty_high
rlow duty_high vss 1e4
.ends sensor
