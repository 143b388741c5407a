GOASC output buffer frozen as one path node crosses mid-swing, noise current into that node

* The run folder holds corner.spice (kit corner, cells) and buffer_point.spice (.param lines
* for the held path voltages and the sense source on the crossing node), both from
* scripts/noise_budget.py.
.include corner.spice
.include buffer_point.spice

* KLU breaks .noise, so the Sparse solver is named.
.options sparse

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0

* DEVICE UNDER TEST
Xclk_en clk_en vdd vss sg13g2_tiehi
Xtrim_hi trim_hi vdd vss sg13g2_tiehi
Xtrim_lo trim_lo vdd vss sg13g2_tielo
Xbuffer vdd vss ring_out trim_lo trim_lo trim_lo trim_hi clk_en clk_out clk_out_b clk_fb buffer
XCWout ring_out vss cparasitic c=3f
XCWfb clk_fb vss cparasitic c=10f
XCWclk clk_out vss cparasitic c=200f
XCWclkb clk_out_b vss cparasitic c=200f

* HELD PATH
* Every node of the path from ring_out to clk_out sits at its value at the crossing, so each
* driver sees its input as in the transient. The enable flop and the gate's latch are open
* in lock and start there.
Vh_ring_out ring_out 0 {v_ring_out}
Vh_n1 xbuffer.n1 0 {v_n1}
Vh_clk_int xbuffer.clk_int 0 {v_clk_int}
Vh_net3 xbuffer.xgate.net3 0 {v_net3}
Vh_gated xbuffer.gated 0 {v_gated}
Vh_gated_n xbuffer.gated_n 0 {v_gated_n}
Vh_held xbuffer.held 0 {v_held}
Vh_coarse xbuffer.coarse 0 {v_coarse}
Vh_coarse_n xbuffer.coarse_n 0 {v_coarse_n}
Vh_slow xbuffer.slow 0 {v_slow}
Vh_rise xbuffer.rise 0 {v_rise}
Vh_pre_out xbuffer.pre_out 0 {v_pre_out}
Vh_clk_out clk_out 0 {v_clk_out}
.nodeset v(xbuffer.en_sync)={vdd} v(xbuffer.xgate.int_gate)={vdd}
Vin in 0 dc 0 ac 1
Rin in 0 1k noisy=0

.control
set num_threads=1
set sqrnoise
set filetype=ascii
op
noise v(sense) vin dec 5 1e6 1e10 1
setplot previous
write buffer_noise.raw
rusage cputime
quit 0
.endc

.end
