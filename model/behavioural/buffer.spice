.subckt buffer vdd vss in trim0 trim1 trim2 trim3 clk_en clk_out clk_out_b clk_fb
bfb clk_fb vss v=v(in)
bout clk_out vss v=v(in) * (v(clk_en) > 0.6)
bout_b clk_out_b vss v=(v(vdd) - v(in)) * (v(clk_en) > 0.6)
.ends buffer
