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
* Plain Newton never reaches this deck's operating point, so every run skips it and starts
* with gmin stepping, which saves about 100 iterations a run.
option noopiter

* Four codes of each half and five control levels from 50 mV below vdd/3 to 50 mV above
* 2 vdd/3. The period follows the number of bank units switched in almost linearly, so
* these codes carry the whole table. The shapes are the periods of the four codes against the
* first one's on the extracted ring at tt; a reading that misses its window is repeated.
compose codes values 0 11 21 31 32 43 53 63
compose shape_low values 1 0.826 0.656 0.474
compose shape_high values 1 0.833 0.672 0.504
let ncodes = length(codes)
let nchunk = 4
let nlevels = 5
let failed = 0
* Vectors made before the first analysis live in the constant plot and survive destroy all.
let vsup = 0
let vfirst = 0
let vstep = 0
let vm = 0
let freq = vector(ncodes*nlevels)
let probe = vector(2)
let estimate = vector(nchunk)
let lead = vector(nchunk)
let switch = vector(nchunk + 1)
let period = vector(nchunk)
let pwl_bit = vector(4*nchunk)
let job = 0
let level = 0
let half = 0
let first = 0
let count = 0
let code = 0
let vlevel = 0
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
let i = 0
let k = 0
let b = 0
let b_old = 0
echo "code vctrl_v freq_hz" > model_ring.txt

op
let vsup = v(vdd)
destroy all
let vfirst = vsup/3 - 0.05
let vstep = (vsup/3 + 0.1)/(nlevels - 1)
let vm = vsup/2

* JOBS
* Jobs 0 and 1 read the first code of each half alone at the lowest level for the period
* estimates. Every later job steps the four codes of one half at one level in one run.
let njob = 2 + 2*nlevels
while job < njob and failed = 0
  let count = nchunk
  let half = job - 2*floor(job/2)
  let level = floor(job/2) - 1
  if job < 2
    let count = 1
    let level = 0
  end
  let first = nchunk*half
  let vlevel = vfirst + level*vstep
  alter vctl dc = $&vlevel

* PERIOD ESTIMATES
* Within a half the codes keep nearly the same period ratios at every corner, and a level
* step shortens the period by about 3.5 %.
  if job = 0
    let estimate[0] = 2n
  end
  if job = 1
    let estimate[0] = 0.48*probe[0]
  end
  if job > 1 and level = 0
    let i = 0
    while i < count
      if half = 0
        let estimate[i] = probe[0]*shape_low[i]
      else
        let estimate[i] = probe[1]*shape_high[i]
      end
      let i = i + 1
    end
  end
  if level > 0
    let i = 0
    while i < count
      let estimate[i] = 0.965/freq[nlevels*(first + i) + level - 1]
      let i = i + 1
    end
  end

* RUN
* Every run starts from the operating point with the first stage held low. The ring's
* mirrors need about 4 ns from there to reach their running level, and a step of several
* bank bits disturbs the ring for more than a period (0.16 % in the second period at ff).
* So the first code of a run waits 4 ns or two periods and every later code one and a half
* periods. A reading is then the first whole period on any edge of the three stages. A run
* that misses a reading is repeated with longer estimates, and one whose fastest period came
* out under 50 steps is repeated with the measured periods.
  let tries = 0
  let done = 0
  while tries < 4 and done = 0
    let switch[0] = 0
    let i = 0
    while i < count
      let lead[i] = 1.5*estimate[i]
      if i = 0
        let lead[i] = 2*estimate[i]
      end
      if i = 0 and lead[i] < 4n
        let lead[i] = 4n
      end
      let switch[i+1] = switch[i] + lead[i] + 1.2*estimate[i]
      if job < 2
        let switch[i+1] = switch[i] + lead[i] + 2.2*estimate[i]
      end
      let i = i + 1
    end

    let k = 0
    while k < 6
      let pwl_bit = vector(4*count)
      let i = 0
      while i < count
        let code = codes[first+i]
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
    echo "model ring: no reading from code $&code, level $&vlevel V"
    break
  end

* RESULTS
  if job < 2
    let probe[half] = period[0]
  else
    let i = 0
    while i < count
      let freq[nlevels*(first + i) + level] = 1/period[i]
      let i = i + 1
    end
  end
  let job = job + 1
end

if failed > 0
  quit 1
end
let index = 0
while index < ncodes
  let code = codes[index]
  let level = 0
  while level < nlevels
    let vlevel = vfirst + level*vstep
    let value = freq[nlevels*index + level]
    echo "$&code $&vlevel $&value" >> model_ring.txt
    let level = level + 1
  end
  let index = index + 1
end
echo "model ring: done"
quit 0
.endc

.end
