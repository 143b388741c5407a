GOASC ring oscillator tuning over band code and control voltage

.option method=trap

* SUPPLIES
* The ring has its own source so that its current can be read alone.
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

* DEVICE UNDER TEST
* Every run starts from the operating point with the first stage held low, so the ring
* starts at once with its mirrors already settled.
Xring vdd_ring vss vctrl ibias_vco band0 band1 band2 band3 band4 band5 ring_en ring_out ring
.ic v(xring.n1)=0

* OUTPUT BUFFER AS LOAD
* The gate stays closed, so only the buffer's input, first stages and feedback tap switch.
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
let ncode = 64
let f_lo = vector(ncode)
let f_hi = vector(ncode)
let p_lo = vector(ncode)
let p_hi = vector(ncode)
let level = vector(3)
let freq = vector(3)
let pwr = vector(3)
let bit = vector(6)
let vsup = 0
let tp = 4n
let f_max = 0
let failed = 0
let code = 0
let win = 0
let dcode = vector(2)
let dtemp = vector(2)
let f_cold = 0*vector(2)
let f_hot = 0*vector(2)
let j = 0
let m = 0
echo "band f_vlo_ghz f_vhi_ghz" > ring_table.txt

* CONTROL LEVELS
op
let vsup = v(vdd)
let level[0] = vsup/3 + 0.025
let level[1] = vsup/2
let level[2] = 2*vsup/3 - 0.025
destroy all

* PERIOD ESTIMATE
* A first run of the lowest code at vlo with a generous period sets the time step of the sweep.
let vlevel = level[0]
alter vctl dc = $&vlevel
let tstep = tp/50
let tstop = 5.2*tp
tran $&tstep $&tstop 0 $&tstep
let vm = vsup/2
let ta = -1
let tb = -1
meas tran ta when v(ring_out)=$&vm rise=1 td=1n
meas tran tb when v(ring_out)=$&vm rise=3 td=1n
if ta < 0 or tb < 0
  echo "ring bench: no oscillation in the lowest code"
  quit 1
end
let tp = 1.03*(tb - ta)/2
destroy all

* BAND SWEEP
while code < ncode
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

* A run lasts 5.2 estimated periods. The count starts after one period and takes three, so a
* period estimate up to 5 % short still fits. Only the two window ends are run.
  let win = 0
  while win < 3
    let vlevel = level[win]
    alter vctl dc = $&vlevel
    let tstep = tp/50
    let tstop = 5.2*tp
    let tstart = tp
    tran $&tstep $&tstop 0 $&tstep
    let vm = vsup/2
    let ta = -1
    let tb = -1
    let ia = 1
    meas tran ta when v(ring_out)=$&vm rise=1 td=$&tstart
    meas tran tb when v(ring_out)=$&vm rise=4 td=$&tstart
    if ta < 0 or tb < 0
      let failed = 1
      echo "ring bench: no oscillation at code $&code window $&win"
      break
    end
    meas tran ia avg i(vring) from=$&ta to=$&tb
    if ia > 0
      let failed = 1
      echo "ring bench: ring current not read at code $&code window $&win"
      break
    end
    let freq[win] = 3/(tb - ta)
    let pwr[win] = -ia*vsup
    destroy all
    let win = win + 2
  end
  if failed > 0
    break
  end

  let f_lo[code] = freq[0]
  let f_hi[code] = freq[2]
  let p_lo[code] = pwr[0]
  let p_hi[code] = pwr[2]
  let g_lo = freq[0]/1e9
  let g_hi = freq[2]/1e9
  echo "$&code $&g_lo $&g_hi" >> ring_table.txt

* The next code is at most a band step faster, except where band5 rises and the bank
* returns to full load, up to 1.5 times slower.
  let tp = 1.02/freq[0]
  if code = ncode/2 - 1
    let tp = 1.6/freq[0]
  end
  let code = code + 1
end

* HIGHEST BAND AT VCTRL = VDD
if failed = 0
  let tp = 1/f_hi[ncode-1]
  alter vctl dc = $&vsup
  let tstep = tp/50
  let tstop = 5.2*tp
  let tstart = tp
  tran $&tstep $&tstop 0 $&tstep
  let vm = vsup/2
  let ta = -1
  let tb = -1
  meas tran ta when v(ring_out)=$&vm rise=1 td=$&tstart
  meas tran tb when v(ring_out)=$&vm rise=4 td=$&tstart
  if ta < 0 or tb < 0
    let failed = 1
    echo "ring bench: no oscillation at the top code with vctrl at vdd"
  else
    let f_max = 3/(tb - ta)
  end
  destroy all
end

* DRIFT AT A FIXED CODE
* The mid code of each half runs at vdd/2 at both ends of the temperature range, last of
* all because the option changes the temperature of every later run. The period estimate
* comes from the corner's own sweep, the geometric mean of the two window ends, and a run of
* 6.5 estimates holds a period a third longer.
let dcode[0] = ncode/4
let dcode[1] = 3*ncode/4
let dtemp[0] = -40
let dtemp[1] = 125
while j < 2 and failed = 0
  let code = dcode[j]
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
  let vlevel = level[1]
  alter vctl dc = $&vlevel

  let m = 0
  while m < 2
    let tdrift = dtemp[m]
    option temp = $&tdrift
    let tp = 1/sqrt(f_lo[code]*f_hi[code])
    let tstep = tp/50
    let tstop = 6.5*tp
    let tstart = tp
    tran $&tstep $&tstop 0 $&tstep
    let vm = vsup/2
    let ta = -1
    let tb = -1
    meas tran ta when v(ring_out)=$&vm rise=1 td=$&tstart
    meas tran tb when v(ring_out)=$&vm rise=4 td=$&tstart
    if ta <= 0 or tb <= ta
      let failed = 1
      echo "ring bench: no oscillation at code $&code and $&tdrift C"
      break
    end
    if m = 0
      let f_cold[j] = 3/(tb - ta)
    else
      let f_hot[j] = 3/(tb - ta)
    end
    destroy all
    let m = m + 1
  end
  let j = j + 1
end

* FIGURES
if failed = 0
  if vecmin(f_cold) <= 0 or vecmin(f_hot) <= 0
    let failed = 1
    echo "ring bench: drift runs gave no frequency"
  end
end
if failed > 0
  echo "ring bench: failed, no figures printed"
  quit 1
end
let overlap = vector(ncode - 1)
let k = 0
while k < ncode - 1
  let overlap[k] = 100*(f_hi[k] - f_lo[k+1])/f_lo[k+1]
  let k = k + 1
end

* Kvco/f at vdd/2 is the centred difference of ln f, since vlo and vhi sit symmetrically about it.
let kvco = ln(f_hi/f_lo)/(vsup/3 - 0.05)

* Power is taken at the window nearest 1.0 GHz over every code.
let best = 1e12
let power = 0
let k = 0
while k < ncode
  if abs(f_lo[k] - 1e9) < best
    let best = abs(f_lo[k] - 1e9)
    let power = p_lo[k]
  end
  if abs(f_hi[k] - 1e9) < best
    let best = abs(f_hi[k] - 1e9)
    let power = p_hi[k]
  end
  let k = k + 1
end

let f_low_ghz = f_lo[0]/1e9
let f_high_ghz = f_hi[ncode-1]/1e9
let f_max_ghz = f_max/1e9
let overlap_min_pct = vecmin(overlap)
let kvco_per_f_min = vecmin(kvco)
let kvco_per_f_max = vecmax(kvco)
let ring_power_mw = power*1e3

* Drift is the change from -40 to 125 C over the mean of the two, per kelvin. The code
* with the larger magnitude is reported, signed on its own line.
let drift = 100*(f_hot - f_cold)/(0.5*(f_hot + f_cold))/165
let drift_pct_per_k = vecmax(abs(drift))
let drift_signed_pct_per_k = drift[0]
if abs(drift[1]) > abs(drift[0])
  let drift_signed_pct_per_k = drift[1]
end
let drift_low_half = drift[0]
let drift_high_half = drift[1]
echo "f_low_ghz = $&f_low_ghz"
echo "f_high_ghz = $&f_high_ghz"
echo "overlap_min_pct = $&overlap_min_pct"
echo "f_max_ghz = $&f_max_ghz"
echo "kvco_per_f_min = $&kvco_per_f_min"
echo "kvco_per_f_max = $&kvco_per_f_max"
echo "ring_power_mw = $&ring_power_mw"
echo "drift_pct_per_k = $&drift_pct_per_k"
echo "drift_signed_pct_per_k = $&drift_signed_pct_per_k"
echo "drift_code16_pct_per_k = $&drift_low_half"
echo "drift_code48_pct_per_k = $&drift_high_half"
.endc

.end
