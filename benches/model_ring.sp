GOASC ring frequency against band code and vctrl for the model's band table

* The run folder holds header.spice (corner models, temperature, vdd) and netlist.spice (cells).
.include header.spice
.include netlist.spice
.option method=trap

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
Vctl vctl_src 0 {vdd/2}
Rctl vctl_src vctrl 1k
XCWvctrl vctrl vss cparasitic c=12f

* BAND CODE AND ENABLE
Vb0 b0_src 0 0
Vb1 b1_src 0 0
Vb2 b2_src 0 0
Vb3 b3_src 0 0
Vb4 b4_src 0 0
Vb5 b5_src 0 0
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

* RING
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

* Four codes of each half and five control levels from 50 mV below vdd/3 to 50 mV above
* 2 vdd/3. The period follows the number of bank units switched in almost linearly, so
* these codes carry the whole table.
compose codes values 0 11 21 31 32 43 53 63
let ncodes = length(codes)
let nlevels = 5
let bit = vector(6)
let failed = 0
* Vectors made before the first analysis live in the constant plot and survive destroy all.
let vsup = 0
let vfirst = 0
let vstep = 0
let vm = 0
let ta = -1
let tb = -1
let slowest = 0
let tcode = 0
let tp = 0
let index = 0
let code = 0
let k = 0
let b = 0
let level = 0
let vlevel = 0
let tstep = 0
let tstop = 0
let tstart = 0
let freq = 0
echo "code vctrl_v freq_hz" > model_ring.txt

op
let vsup = v(vdd)
destroy all
let vfirst = vsup/3 - 0.05
let vstep = (vsup/3 + 0.1)/(nlevels - 1)

* PERIOD ESTIMATE
* The slowest point, code 0 at the lowest level, from a generous run; every later estimate
* is a period already measured that is no shorter than the one to come.
alter vctl dc = $&vfirst
let vm = vsup/2
tran 80p 20n 0 80p
let ta = -1
let tb = -1
meas tran ta when v(ring_out)=$&vm rise=1 td=1n
meas tran tb when v(ring_out)=$&vm rise=3 td=1n
if ta < 0 or tb < 0
  echo "model ring: no oscillation at code 0"
  quit 1
end
let slowest = 1.05*(tb - ta)/2
let tcode = slowest
destroy all

* SWEEP
let index = 0
while index < ncodes
  let code = codes[index]
  let k = 0
  while k < 6
    let bit[k] = vsup*(floor(code/2^k) - 2*floor(code/2^(k+1)))
    let k = k + 1
  end
  let b = bit[0]
  alter vb0 dc = $&b
  let b = bit[1]
  alter vb1 dc = $&b
  let b = bit[2]
  alter vb2 dc = $&b
  let b = bit[3]
  alter vb3 dc = $&b
  let b = bit[4]
  alter vb4 dc = $&b
  let b = bit[5]
  alter vb5 dc = $&b

* The upper half starts below the top of the lower half, so it starts from the slowest period.
  if code = 32
    let tcode = slowest
  end
  let tp = tcode
  let level = 0
  while level < nlevels
    let vlevel = vfirst + level*vstep
    alter vctl dc = $&vlevel
    let tstep = tp/50
    let tstop = 5.2*tp
    let tstart = tp
    tran $&tstep $&tstop 0 $&tstep
    let ta = -1
    let tb = -1
    meas tran ta when v(ring_out)=$&vm rise=1 td=$&tstart
    meas tran tb when v(ring_out)=$&vm rise=4 td=$&tstart
    if ta < 0 or tb < 0
      let failed = 1
      echo "model ring: no oscillation at code $&code level $&vlevel"
      break
    end
    let freq = 3/(tb - ta)
    echo "$&code $&vlevel $&freq" >> model_ring.txt
    let tp = 1/freq
    if level = 0
      let tcode = tp
    end
    destroy all
    let level = level + 1
  end
  if failed > 0
    break
  end
  let index = index + 1
end

if failed > 0
  quit 1
end
echo "model ring: done"
quit 0
.endc

.end
