GOASC divider delay from the buffer's clk_fb edge to fb_clk for the model

* The run folder holds header.spice (corner models, temperature, vdd) and netlist.spice (cells).
.include header.spice
.include netlist.spice
.option method=trap

* The input runs at 500 MHz, so the delay, which is well under 2 ns at every corner, ends
* inside the period of the clk_fb edge that caused it.
.param fin=500e6
.param tr=100p
.csparam fin = {fin}

* SUPPLIES
Vdd vdd 0 {vdd}
Vaux vaux 0 {vdd}

* CLOCK THROUGH THE OUTPUT BUFFER
Vclk clk_src 0 pulse(0 {vdd} 0 {tr} {tr} {0.5/fin - tr} {1/fin})
Rclk clk_src clk_r 50
XDRV ring_out clk_r vaux 0 sg13g2_buf_4
XTLO lo vaux 0 sg13g2_tielo
XTHI hi vaux 0 sg13g2_tiehi
XBUF vdd 0 ring_out lo lo lo lo lo clk_out clk_out_b clk_fb buffer
XCO clk_out 0 cparasitic c=200f
XCOB clk_out_b 0 cparasitic c=200f
XCWfb clk_fb 0 cparasitic c=5f

* DIVIDER AT MODULUS 6
Xdiv vdd 0 clk_fb lo hi hi lo lo fb_clk divider
XCWout fb_clk 0 cparasitic c=10f
XFB pfd_in fb_clk vaux 0 sg13g2_buf_2

.control
set num_threads=1
tran 20p 32n 0 50p
meas tran vhalf find v(vdd) at=1n
let vm = vhalf/2

* The first output edge depends on the cells' power-up state, so the second and third
* fb_clk edges are taken. The fourth gave the same delay to five digits at every corner.
let delay = vector(2)
let k = 0
while k < 2
  let edge = 2 + k
  let tout = -1
  let tin = -1
  meas tran tout when v(fb_clk)=$&vm rise=$&edge
  if tout < 0
    echo "model divider: no fb_clk edge $&edge"
    quit 1
  end
  let tfrom = tout - 1/fin
  meas tran tin when v(clk_fb)=$&vm rise=1 td=$&tfrom
  if tin < 0 or tin > tout
    echo "model divider: no clk_fb edge ahead of fb_clk edge $&edge"
    quit 1
  end
  let delay[k] = tout - tin
  let k = k + 1
end
let divider_delay = mean(delay)
meas tran t2 when v(fb_clk)=$&vm rise=2
meas tran t3 when v(fb_clk)=$&vm rise=3
let period = t3 - t2
echo "divider_delay $&divider_delay" > model_divider.txt
echo "divider_period $&period" >> model_divider.txt
echo "model divider: done"
quit 0
.endc

.end
