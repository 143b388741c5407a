Programmable divider counting a modulator-like modulus sequence

.include circuits/divider.spice
.option method=trap

* INPUT RATE BY CORNER
* The supply names the corner: 3 GHz at ff covers the ring's fastest band, 1.3 GHz at ss.
.param fin = {vdd > 1.23 ? 3e9 : (vdd < 1.17 ? 1.3e9 : 2e9)}
.param tc = {1/fin}
.param tr = 100p
.param moff = 1n           $ modulus bits move this long after each out edge
.param tseq = 1            $ first sequence edge, set by the warm-up pass
.param t0 = {tseq + moff}
.csparam fin = {fin}
.csparam vdd = {vdd}

* SUPPLIES
Vdut vdut 0 {vdd}
Vaux vaux 0 {vdd}

* CLOCK THROUGH THE OUTPUT BUFFER
Vclk clk_src 0 pulse(0 {vdd} 0 {tr} {tr} {0.5/fin - tr} {1/fin})
Rclk clk_src clk_r 50
XDRV ring_out clk_r vaux 0 sg13g2_buf_4
XTLO lo vaux 0 sg13g2_tielo
XBUF vaux 0 ring_out lo lo lo lo lo clk_out clk_out_b clk_fb buffer
XCO clk_out 0 cparasitic c=200f
XCOB clk_out_b 0 cparasitic c=200f
Vsense clk_fb clk 0

* MODULUS SEQUENCE
* Each word moves 1 ns after the out edge that opens the period before the one it sets.
* Warm-up at 17, then 24 17 10 6 13 20 23 16 9 16 23 22 15 8 15 21 14 7 14 19 12 18 11 4 11 18 31 24.
vm0 mdrv0 0 pwl(0 {vdd} {t0} {vdd} {t0+tr} 0 {t0+17*tc} 0 {t0+17*tc+tr} {vdd}
+ {t0+41*tc} {vdd} {t0+41*tc+tr} 0 {t0+68*tc} 0 {t0+68*tc+tr} {vdd} {t0+74*tc} {vdd} {t0+74*tc+tr} 0
+ {t0+87*tc} 0 {t0+87*tc+tr} {vdd} {t0+107*tc} {vdd} {t0+107*tc+tr} 0
+ {t0+130*tc} 0 {t0+130*tc+tr} {vdd} {t0+146*tc} {vdd} {t0+146*tc+tr} 0
+ {t0+155*tc} 0 {t0+155*tc+tr} {vdd} {t0+171*tc} {vdd} {t0+171*tc+tr} 0
+ {t0+194*tc} 0 {t0+194*tc+tr} {vdd} {t0+216*tc} {vdd} {t0+216*tc+tr} 0
+ {t0+231*tc} 0 {t0+231*tc+tr} {vdd} {t0+254*tc} {vdd} {t0+254*tc+tr} 0
+ {t0+275*tc} 0 {t0+275*tc+tr} {vdd} {t0+289*tc} {vdd} {t0+289*tc+tr} 0
+ {t0+296*tc} 0 {t0+296*tc+tr} {vdd} {t0+310*tc} {vdd} {t0+310*tc+tr} 0
+ {t0+341*tc} 0 {t0+341*tc+tr} {vdd} {t0+359*tc} {vdd} {t0+359*tc+tr} 0
+ {t0+370*tc} 0 {t0+370*tc+tr} {vdd} {t0+374*tc} {vdd} {t0+374*tc+tr} 0
+ {t0+385*tc} 0 {t0+385*tc+tr} {vdd} {t0+403*tc} {vdd} {t0+403*tc+tr} 0)
vm1 mdrv1 0 pwl(0 0 {t0+41*tc} 0 {t0+41*tc+tr} {vdd} {t0+68*tc} {vdd} {t0+68*tc+tr} 0
+ {t0+87*tc} 0 {t0+87*tc+tr} {vdd} {t0+107*tc} {vdd} {t0+107*tc+tr} 0
+ {t0+155*tc} 0 {t0+155*tc+tr} {vdd} {t0+216*tc} {vdd} {t0+216*tc+tr} 0
+ {t0+231*tc} 0 {t0+231*tc+tr} {vdd} {t0+239*tc} {vdd} {t0+239*tc+tr} 0
+ {t0+254*tc} 0 {t0+254*tc+tr} {vdd} {t0+310*tc} {vdd} {t0+310*tc+tr} 0
+ {t0+329*tc} 0 {t0+329*tc+tr} {vdd} {t0+359*tc} {vdd} {t0+359*tc+tr} 0
+ {t0+370*tc} 0 {t0+370*tc+tr} {vdd} {t0+403*tc} {vdd} {t0+403*tc+tr} 0)
vm2 mdrv2 0 pwl(0 0 {t0+58*tc} 0 {t0+58*tc+tr} {vdd} {t0+107*tc} {vdd} {t0+107*tc+tr} 0
+ {t0+155*tc} 0 {t0+155*tc+tr} {vdd} {t0+216*tc} {vdd} {t0+216*tc+tr} 0
+ {t0+231*tc} 0 {t0+231*tc+tr} {vdd} {t0+296*tc} {vdd} {t0+296*tc+tr} 0
+ {t0+310*tc} 0 {t0+310*tc+tr} {vdd} {t0+329*tc} {vdd} {t0+329*tc+tr} 0
+ {t0+359*tc} 0 {t0+359*tc+tr} {vdd} {t0+370*tc} {vdd} {t0+370*tc+tr} 0
+ {t0+385*tc} 0 {t0+385*tc+tr} {vdd} {t0+403*tc} {vdd} {t0+403*tc+tr} 0)
vm3 mdrv3 0 pwl(0 0 {t0} 0 {t0+tr} {vdd} {t0+17*tc} {vdd} {t0+17*tc+tr} 0
+ {t0+41*tc} 0 {t0+41*tc+tr} {vdd} {t0+58*tc} {vdd} {t0+58*tc+tr} 0 {t0+68*tc} 0 {t0+68*tc+tr} {vdd}
+ {t0+74*tc} {vdd} {t0+74*tc+tr} 0 {t0+130*tc} 0 {t0+130*tc+tr} {vdd}
+ {t0+146*tc} {vdd} {t0+146*tc+tr} 0 {t0+194*tc} 0 {t0+194*tc+tr} {vdd}
+ {t0+239*tc} {vdd} {t0+239*tc+tr} 0 {t0+254*tc} 0 {t0+254*tc+tr} {vdd}
+ {t0+275*tc} {vdd} {t0+275*tc+tr} 0 {t0+289*tc} 0 {t0+289*tc+tr} {vdd}
+ {t0+296*tc} {vdd} {t0+296*tc+tr} 0 {t0+310*tc} 0 {t0+310*tc+tr} {vdd}
+ {t0+329*tc} {vdd} {t0+329*tc+tr} 0 {t0+341*tc} 0 {t0+341*tc+tr} {vdd}
+ {t0+359*tc} {vdd} {t0+359*tc+tr} 0 {t0+370*tc} 0 {t0+370*tc+tr} {vdd}
+ {t0+374*tc} {vdd} {t0+374*tc+tr} 0 {t0+385*tc} 0 {t0+385*tc+tr} {vdd})
vm4 mdrv4 0 pwl(0 {vdd} {t0+41*tc} {vdd} {t0+41*tc+tr} 0 {t0+74*tc} 0 {t0+74*tc+tr} {vdd}
+ {t0+130*tc} {vdd} {t0+130*tc+tr} 0 {t0+146*tc} 0 {t0+146*tc+tr} {vdd}
+ {t0+194*tc} {vdd} {t0+194*tc+tr} 0 {t0+239*tc} 0 {t0+239*tc+tr} {vdd}
+ {t0+254*tc} {vdd} {t0+254*tc+tr} 0 {t0+296*tc} 0 {t0+296*tc+tr} {vdd}
+ {t0+310*tc} {vdd} {t0+310*tc+tr} 0 {t0+329*tc} 0 {t0+329*tc+tr} {vdd}
+ {t0+341*tc} {vdd} {t0+341*tc+tr} 0 {t0+374*tc} 0 {t0+374*tc+tr} {vdd})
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

.control
set num_threads=1
let vhalf = vdd/2
let tstep = 1/(50*fin)

* WARM-UP PASS
* Scalars that must outlive reset are kept as variables, because each tran opens a new plot.
let twarm = 80/fin
tran $&tstep $&twarm
let e0 = -1
meas tran e0 when v(out)=$&vhalf rise=3
if e0 <= 0
  echo "ERROR: no third out edge in the warm-up"
  let count_errors = 999
  print count_errors
  quit
end
set first_edge = $&e0

* SEQUENCE PASS
alterparam tseq = $first_edge
reset
* The sequence spans 458 clk cycles.
let tstop = $first_edge + (458 + 3)/fin
tran $&tstep $&tstop
compose expected values 17 24 17 10 6 13 20 23 16 9 16 23 22 15 8 15 21 14 7 14 19 12 18 11 4 11 18 31 24
let vhalf = vdd/2
let periods = length(expected)

let again = -1
meas tran again when v(out)=$&vhalf rise=3
if abs(again - $first_edge) > 5e-12
  echo "ERROR: the sequence pass left the warm-up edge"
  let count_errors = 999
  print count_errors
  quit
end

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
print missing
print count_errors

* POWER OVER THE SEQUENCE
let idut = 0
meas tran idut avg i(Vdut) from=$&again to=$&previous
let divider_power_mw = -idut*vdd*1e3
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
let q_from = e_clk - 0.25/fin
let q_to = e_clk + 0.25/fin
let charge = 0
meas tran charge integ i(Vsense) from=$&q_from to=$&q_to
let clk_cin_ff = charge/vdd*1e15
print clk_cin_ff
.endc
.end
