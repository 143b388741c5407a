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
Vb0 b0_src 0 pwl(0 0)
Vb1 b1_src 0 pwl(0 0)
Vb2 b2_src 0 pwl(0 0)
Vb3 b3_src 0 pwl(0 0)
Vb4 b4_src 0 pwl(0 0)
Vb5 b5_src 0 pwl(0 0)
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
* starts at once.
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
* Plain Newton never reaches this deck's operating point, so every run skips it and starts
* with gmin stepping, which saves about 100 iterations a run.
option noopiter
let ncode = 64
let nchunk = 8
let f_lo = vector(ncode)
let f_hi = vector(ncode)
let p_lo = vector(ncode)
let p_hi = vector(ncode)
let level = vector(3)
let vsup = 0
let vm = 0
let f_max = 0
let failed = 0
let f_cold = 0*vector(2)
let f_hot = 0*vector(2)
let estimate = vector(nchunk)
let fit = vector(4)
let line = 0
let position = 0
let curve = 0
let below = vector(nchunk)
let centred = vector(nchunk)
let lead = vector(nchunk)
let switch = vector(nchunk + 1)
let period = vector(nchunk)
let current = vector(nchunk)
let pwl_bit = vector(4*nchunk)
let job = 0
let kind = 0
let first = 0
let count = 0
let code = 0
let vlevel = 0
let tdrift = 0
let ratio = 0
let tries = 0
let done = 0
let missing = 0
let coarse = 0
let tstep = 0
let tstop = 0
let window = 0
let window_end = 0
let best = -1
let best_end = -1
let t1 = -1
let ia = 1
let i = 0
let k = 0
let b = 0
let b_old = 0

* CONTROL LEVELS
op
let vsup = v(vdd)
let level[0] = vsup/3 + 0.025
let level[1] = vsup/2
let level[2] = 2*vsup/3 - 0.025
let vm = vsup/2
destroy all

* JOBS
* Kind 0 is a single reading of the first code of a half at vlo, which gives the period
* estimate for the sweep. Kinds 1 and 2 step eight codes at vlo and at vhi in one run. Kind 3
* is the top band at vctrl = vdd, and kinds 4 and 5 are a drift code at -40 and 125 C, last of
* all because the temperature option holds for every later run.
compose job_first values 0 0 0 8 8 16 16 24 24 32 32 32 40 40 48 48 56 56 63 16 16 48 48
compose job_kind values 0 1 2 1 2 1 2 1 2 0 1 2 1 2 1 2 1 2 3 4 5 4 5
let njob = length(job_kind)

while job < njob and failed = 0
  let kind = job_kind[job]
  let first = job_first[job]
  let count = 1
  if kind = 1 or kind = 2
    let count = nchunk
  end

* PERIOD ESTIMATES
* Along a half the period falls with the code and bends down towards the half's top, so the
* chunk below extrapolates it by the mean of a straight line through its end codes and a
* quadratic fitted to all its codes. Either alone was up to 4.8 % off, where a reading 3 %
* faster than the estimate repeats the run. The first chunk of a half takes 1.8 % a code from
* its probe. vhi keeps the ratio to vlo of the code below, and code 0 starts from 0.905, the
* middle of the corners' 0.89 to 0.92.
  let vlevel = level[0]
  if kind = 0
    let estimate[0] = 2n
    if first > 0
      let estimate[0] = 1/f_lo[first-1]
    end
  end
  if kind = 1
    if first <> 0 and first <> ncode/2
      let below = 1/f_lo[first-nchunk,first-1]
      let centred = vector(nchunk) - (nchunk - 1)/2
      let fit[3] = (nchunk^2 - 1)/12
      let fit[0] = mean(below)
      let fit[1] = mean(centred*below)/fit[3]
      let fit[2] = mean((centred^2 - fit[3])*below)*180/((nchunk^2 - 1)*(nchunk^2 - 4))
    end
    let i = 0
    while i < count
      if first = 0 or first = ncode/2
        let estimate[i] = 0.982^i/f_lo[first]
      else
        let line = 1/f_lo[first-1] + (i + 1)*(1/f_lo[first-1] - 1/f_lo[first-nchunk])/(nchunk - 1)
        let position = i + (nchunk + 1)/2
        let curve = fit[0] + fit[1]*position + fit[2]*(position^2 - fit[3])
        let estimate[i] = (line + curve)/2
      end
      let i = i + 1
    end
  end
  if kind = 2
    let vlevel = level[2]
    let ratio = 0.905
    if first <> 0
      let ratio = f_lo[first-1]/f_hi[first-1]
    end
    let i = 0
    while i < count
      let estimate[i] = ratio/f_lo[first+i]
      let i = i + 1
    end
  end
  if kind = 3
    let vlevel = vsup
    let estimate[0] = 0.95/f_hi[first]
  end
  if kind = 4 or kind = 5
    let vlevel = level[1]
    let estimate[0] = 0.95/sqrt(f_lo[first]*f_hi[first])
    let tdrift = -40
    if kind = 5
      let tdrift = 125
    end
    option temp = $&tdrift
  end
  alter vctl dc = $&vlevel

* RUN
* The ring's mirrors need about 4 ns from the operating point to reach their running level,
* while a code step disturbs the ring for about one period. So the first code of a run waits
* 4 ns or two periods (6 ns for a single reading, which sets f_max or the drift) and every
* later code one period. A reading is then the first whole period on any edge of the three
* stages. A run that misses a reading is repeated with longer estimates, and one whose
* fastest period came out under 50 steps is repeated with the measured periods.
  let tries = 0
  let done = 0
  while tries < 4 and done = 0
    let switch[0] = 0
    let i = 0
    while i < count
      let lead[i] = estimate[i]
      if i = 0
        let lead[i] = 2*estimate[i]
      end
      if i = 0 and lead[i] < 4n
        let lead[i] = 4n
      end
      if kind > 2 and estimate[i] < 6n
        let lead[i] = 6n
      end
      let switch[i+1] = switch[i] + lead[i] + 1.2*estimate[i]
      if count = 1
        let switch[i+1] = switch[i] + lead[i] + 2.2*estimate[i]
      end
      let i = i + 1
    end

    let k = 0
    while k < 6
      let pwl_bit = vector(4*count)
      let i = 0
      while i < count
        let code = first + i
        let b = vsup*(floor(code/2^k) - 2*floor(code/2^(k+1)))
        if i = 0
          let pwl_bit[0] = 0
          let pwl_bit[1] = b
        else
          let pwl_bit[4*i-2] = switch[i]
          let pwl_bit[4*i-1] = b_old
          let pwl_bit[4*i] = switch[i] + 20p
          let pwl_bit[4*i+1] = b
        end
        let b_old = b
        let i = i + 1
      end
      let pwl_bit[4*count-2] = switch[count] + 20p
      let pwl_bit[4*count-1] = b
      if k = 0
        alter @vb0[pwl] = [ $&pwl_bit ]
      end
      if k = 1
        alter @vb1[pwl] = [ $&pwl_bit ]
      end
      if k = 2
        alter @vb2[pwl] = [ $&pwl_bit ]
      end
      if k = 3
        alter @vb3[pwl] = [ $&pwl_bit ]
      end
      if k = 4
        alter @vb4[pwl] = [ $&pwl_bit ]
      end
      if k = 5
        alter @vb5[pwl] = [ $&pwl_bit ]
      end
      let k = k + 1
    end

    let tstep = 0.97*vecmin(estimate[0,count-1])/50
    let tstop = switch[count]
    tran $&tstep $&tstop 0 $&tstep

    let missing = 0
    let coarse = 0
    let i = 0
    while i < count
      let window = switch[i] + lead[i]
      let window_end = switch[i+1]
      let best = -1
      foreach node xring.n1 xring.n2 xring.n3
        foreach edge rise fall
          let t1 = -1
          meas tran t1 when v($node)=$&vm $edge=1 td=$&window
          if t1 > 0 and (best < 0 or t1 < best)
            let best = t1
            set best_node = $node
            set best_edge = $edge
          end
        end
      end
      let best_end = -1
      if best > 0 and best < window_end
        meas tran best_end when v($best_node)=$&vm $best_edge=2 td=$&window
      end
      if best_end <= best or best_end > window_end
        let missing = 1
        break
      end
      let period[i] = best_end - best
      let ia = 1
      meas tran ia avg i(vring) from=$&best to=$&best_end
      let current[i] = ia
      if period[i] < 50*tstep
        let coarse = 1
      end
      let i = i + 1
    end
    destroy all

    if missing > 0
      let estimate = 1.15*estimate
    else
      if coarse > 0
        let i = 0
        while i < count
          let estimate[i] = period[i]
          let i = i + 1
        end
      else
        let done = 1
      end
    end
    let tries = tries + 1
  end
  if done = 0
    let failed = 1
    echo "ring bench: no reading from code $&first, vctrl $&vlevel V"
    break
  end
  if vecmax(current[0,count-1]) >= 0
    let failed = 1
    echo "ring bench: ring current not read from code $&first"
    break
  end

* RESULTS
  let i = 0
  while i < count
    let code = first + i
    if kind < 2
      let f_lo[code] = 1/period[i]
      let p_lo[code] = -current[i]*vsup
    end
    if kind = 2
      let f_hi[code] = 1/period[i]
      let p_hi[code] = -current[i]*vsup
    end
    let i = i + 1
  end
  if kind = 3
    let f_max = 1/period[0]
  end
  let k = floor(first/32)
  if kind = 4
    let f_cold[k] = 1/period[0]
  end
  if kind = 5
    let f_hot[k] = 1/period[0]
  end
  let job = job + 1
end

echo "band f_vlo_ghz f_vhi_ghz" > ring_table.txt
let code = 0
while code < ncode and failed = 0
  let g_lo = f_lo[code]/1e9
  let g_hi = f_hi[code]/1e9
  echo "$&code $&g_lo $&g_hi" >> ring_table.txt
  let code = code + 1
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
