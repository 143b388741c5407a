GOASC duty at which the duty sensor's decision turns, at 1.0 GHz

.csparam vdd = {vdd}
* The bias cell's start-up needs more Newton steps than the default.
.option method=trap itl1=1000

* SUPPLIES
* The buffer and the sensor have their own sources so that their power can be read.
Vdd vdd 0 {vdd}
Vbuf vdd_buf 0 {vdd}
Vsen vdd_sen 0 {vdd}
Vss vss 0 0

* BIAS
Xbias_en bias_en vdd vss sg13g2_tiehi
Xbias vdd vss bias_en icp_ref ibias_vco ibias_aux bias
XMICP icp_ref icp_ref vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XCWICP icp_ref vss cparasitic c=8f
XCWVCO ibias_vco vss cparasitic c=8f
XCWAUX ibias_aux vss cparasitic c=8f

* CONTROL VOLTAGE
Vctl vctl_src 0 {vdd/2}
Rctl vctl_src vctrl 1k
XCWCTL vctrl vss cparasitic c=12f

* BAND CODE AND RING ENABLE
* The search sets the band sources. The ring is enabled from the operating point with its first
* stage held low, so it runs at its own frequency from the first cycle.
Vr0 r0_src 0 0
Vr1 r1_src 0 0
Vr2 r2_src 0 0
Vr3 r3_src 0 0
Vr4 r4_src 0 0
Vr5 r5_src 0 0
Vring_en ring_en_src 0 {vdd}
Rr0 r0_src r0_r 50
Rr1 r1_src r1_r 50
Rr2 r2_src r2_r 50
Rr3 r3_src r3_r 50
Rr4 r4_src r4_r 50
Rr5 r5_src r5_r 50
Rring_en ring_en_src ring_en_r 50
Xr0 band0 r0_r vdd vss sg13g2_buf_1
Xr1 band1 r1_r vdd vss sg13g2_buf_1
Xr2 band2 r2_r vdd vss sg13g2_buf_1
Xr3 band3 r3_r vdd vss sg13g2_buf_1
Xr4 band4 r4_r vdd vss sg13g2_buf_1
Xr5 band5 r5_r vdd vss sg13g2_buf_1
Xring_en ring_en ring_en_r vdd vss sg13g2_buf_1

* RING
Xring vdd vss vctrl ibias_vco band0 band1 band2 band3 band4 band5 ring_en in ring
XCWIN in vss cparasitic c=3f
.ic v(xring.n1)=0

* 50 MHZ REFERENCE
* ref is held high, so the sensor stays in precharge, until the band search has ended. The
* trim then moves its first falling edge to 2 ns after the final band and vctrl.
Vref ref_src 0 pulse({vdd} 0 1 100p 100p 9.9n 20n)
Rref ref_src ref_r 50
XCWR ref_r vss cparasitic c=5f
Xref ref ref_r vdd vss sg13g2_buf_2

* TRIM CODE AND CLOCK ENABLE
Vt0 t0_src 0 0
Vt1 t1_src 0 0
Vt2 t2_src 0 0
Vt3 t3_src 0 0
Ven en_src 0 {vdd}
Rt0 t0_src t0_r 50
Rt1 t1_src t1_r 50
Rt2 t2_src t2_r 50
Rt3 t3_src t3_r 50
Ren en_src en_r 50
Xt0 trim0 t0_r vdd vss sg13g2_buf_1
Xt1 trim1 t1_r vdd vss sg13g2_buf_1
Xt2 trim2 t2_r vdd vss sg13g2_buf_1
Xt3 trim3 t3_r vdd vss sg13g2_buf_1
Xen clk_en en_r vdd vss sg13g2_buf_1

* DEVICES UNDER TEST
Xbuf vdd_buf vss in trim0 trim1 trim2 trim3 clk_en clk_out clk_out_b clk_fb buffer
Xsen vdd_sen vss clk_out clk_out_b ref ibias_aux duty_high sensor

* LOADS
XLOAD clk_out vss cap_cmim w=11.5u l=11.5u
XLOADB clk_out_b vss cap_cmim w=11.5u l=11.5u
XFB fb_load clk_fb vdd vss sg13g2_inv_4
XCWFB clk_fb vss cparasitic c=3f
XDH dh_load duty_high vdd vss sg13g2_inv_1

.control
set num_threads=1

* SEARCH STATE
* The supply is read as vsup, because inside the run vdd is the node's waveform.
let vsup = vdd
let v_mid = vsup/2
let lvl = vsup/2
let target = 1e-9
let period_mid = 0*vector(64)
let band = 63
let vset = v_mid
let stage = 0
let searching = 1
let trials = 0
let period = 0
let code_a = 0
let period_a = 0
let code_b = 0
let period_b = 0
let best_band = -1
let best_error = 10
let v_a = 0
let error_a = 0
let best_v = 0
let error_now = 0
let b = 0
let v_next = 0
let t_start = 0
let t_end = 0
let running = 0
let ref_high = vsup

* ONE RUN
* The whole search and trim is one transient from a single operating point. The run stops at
* the end of each trial, the sources are altered and the run resumes, so no trial pays for an
* operating point or for a fresh start of the ring. The trim code starts at 8.
alter vt3 dc = $&vsup

* BAND AND CONTROL VOLTAGE SEARCH
* Each trial runs 6 ns and takes the ring's period from the rising edges after its first 2 ns.
* The ring takes two to three cycles to settle after a band or vctrl step, and the first cycle
* after the operating point runs up to 4 % fast. Stages 0 to 3 find the band nearest 1.0 GHz at
* vdd/2. The period is close to linear in the code within each half, so a false position between
* the bracketing codes needs one or two trials. The lower half (band5 low) is tried only when
* code 32 is already too fast. Stages 4 and 5 then move vctrl by secant on ln(period), and the
* first step assumes a Kvco/f of 0.3 /V, the ring's value near mid-window.
while searching > 0
  let b = vsup*(band - 2*floor(band/2))
  alter vr0 dc = $&b
  let b = vsup*(floor(band/2) - 2*floor(band/4))
  alter vr1 dc = $&b
  let b = vsup*(floor(band/4) - 2*floor(band/8))
  alter vr2 dc = $&b
  let b = vsup*(floor(band/8) - 2*floor(band/16))
  alter vr3 dc = $&b
  let b = vsup*(floor(band/16) - 2*floor(band/32))
  alter vr4 dc = $&b
  let b = vsup*(floor(band/32) - 2*floor(band/64))
  alter vr5 dc = $&b
  alter vctl dc = $&vset
  let t_start = t_end + 2n
  let t_end = t_end + 6n

  delete all
  stop when time > $&t_end
  if running = 0
    let running = 1
    tran 20p 800n
  else
    resume
  end
  let trials = trials + 1

  * period from the counted edges, so that no meas can miss
  let n = length(time)
  let last = n - 1
  let stop = n - 2
  let high = v(in) gt lvl
  let rises = (high[1,$&last] - high[0,$&stop]) gt 0
  let late = time[1,$&last] gt t_start
  let count = mean(rises*late)*length(rises)
  * The last counted edge is left out, since meas once missed it at the end of the data.
  if count >= 3
    let edge_count = count - 1
    let ta = -1
    let tb = -1
    meas tran ta when v(in)=$&lvl rise=1 td=$&t_start
    meas tran tb when v(in)=$&lvl rise=$&edge_count td=$&t_start
    if ta <= t_start or tb <= ta
      echo "duty bench: ring period not read at band $&band"
      quit 1
    end
    let period = (tb - ta)/(edge_count - 1)
  else
    let period = 4n/(count + 0.5)
  end
  let error_now = ln(period/target)
  if stage < 4
    let period_mid[band] = period
    if abs(error_now) < best_error
      let best_error = abs(error_now)
      let best_band = band
    end
  end

  * next band
  if stage = 0
    if period >= target
      let stage = 4
    else
      let period_b = period
      let band = 32
      let stage = 1
    end
  else
    if stage = 1
      if period >= target
        let code_a = 32
        let period_a = period
        let code_b = 63
        let stage = 3
      else
        let band = 0
        let stage = 2
      end
    else
      if stage = 2
        if band = 0
          if period <= target
            let stage = 4
          else
            let code_a = 0
            let period_a = period
            let band = 31
          end
        else
          let code_b = 31
          let period_b = period
          let stage = 3
          if period >= target
            let stage = 4
          end
        end
      else
        if stage = 3
          if period >= target
            let code_a = band
            let period_a = period
          else
            let code_b = band
            let period_b = period
          end
          if abs(error_now) < 0.01
            let stage = 4
          end
        end
      end
    end
  end
  if stage = 3
    if code_b - code_a <= 1 or trials >= 8
      let stage = 4
    else
      let band = floor(code_a + (target - period_a)*(code_b - code_a)/(period_b - period_a) + 0.5)
      if band <= code_a
        let band = code_a + 1
      end
      if band >= code_b
        let band = code_b - 1
      end
    end
  end

  * control voltage
  if stage = 5
    if abs(error_now) < best_error
      let best_error = abs(error_now)
      let best_v = vset
    end
    if abs(error_now) < 0.002 or trials >= 14 or abs(error_now - error_a) < 1e-6
      let searching = 0
    else
      let v_next = vset - error_now*(vset - v_a)/(error_now - error_a)
      let v_a = vset
      let error_a = error_now
      let vset = v_next
    end
  end
  if stage = 4
    let band = best_band
    let v_a = v_mid
    let error_a = ln(period_mid[best_band]/target)
    let best_error = abs(error_a)
    let best_v = v_mid
    if best_error < 0.002
      let searching = 0
    else
      let vset = v_mid + error_a/0.3
    end
    let stage = 5
  end
  if vset > vsup
    let vset = vsup
  end
  if vset < 0.2
    let vset = 0.2
  end
end

if best_error > 0.02
  echo "duty bench: the ring does not reach 1.0 GHz at this corner (best band $&best_band, vctrl $&best_v)"
  quit 1
end
let band = best_band
let b = vsup*(band - 2*floor(band/2))
alter vr0 dc = $&b
let b = vsup*(floor(band/2) - 2*floor(band/4))
alter vr1 dc = $&b
let b = vsup*(floor(band/4) - 2*floor(band/8))
alter vr2 dc = $&b
let b = vsup*(floor(band/8) - 2*floor(band/16))
alter vr3 dc = $&b
let b = vsup*(floor(band/16) - 2*floor(band/32))
alter vr4 dc = $&b
let b = vsup*(floor(band/32) - 2*floor(band/64))
alter vr5 dc = $&b
alter vctl dc = $&best_v
echo "duty bench: band $&best_band, vctrl $&best_v V after $&trials trials"

* DECISION POINT
* Each code is held for two reference cycles and the latch input (pa2 - pb2) is read just before
* the second decision, when less than 0.1 % of the previous code is left in the first node. The
* codes step toward the sign change of that input from code 8, and the duty at which it crosses
* zero is interpolated between the two codes around it.
let window = t_end + 2n
alter @vref[pulse] = [ $&ref_high 0 $&window 100p 100p 9.9n 20n ]
let code = 8
let direction = 0
let steps = 0
let found = 0
let last_duty = 0
let last_input = 0
let decision = -1
let trim_level = 0
while found = 0
  let trim_level = vsup*floor(code/8)
  alter vt3 dc = $&trim_level
  let trim_level = vsup*(floor(code/4) - 2*floor(code/8))
  alter vt2 dc = $&trim_level
  let trim_level = vsup*(floor(code/2) - 2*floor(code/4))
  alter vt1 dc = $&trim_level
  let trim_level = vsup*(code - 2*floor(code/2))
  alter vt0 dc = $&trim_level
  let second = window + 20n
  let t_decide = second + 9.95n
  let t_stop = second + 12n
  delete all
  stop when time > $&t_stop
  resume

  * duty over the second integration, crossings at vdd/2
  let r1 = -1
  let r11 = -1
  meas tran r1 when v(clk_out)=$&lvl rise=1 td=$&second
  meas tran r11 when v(clk_out)=$&lvl rise=11 td=$&second
  if r1 < 0 or r11 < 0 or r11 > t_stop
    echo "duty decision: clk_out stopped"
    quit 1
  end
  let high = 0
  let k = 1
  while k <= 10
    let rk = -1
    let fk = -1
    meas tran rk when v(clk_out)=$&lvl rise=$&k td=$&second
    meas tran fk when v(clk_out)=$&lvl fall=1 td=$&rk
    if rk < 0 or fk < 0
      echo "duty decision: clk_out stopped"
      quit 1
    end
    let high = high + fk - rk
    let k = k + 1
  end
  let code_duty = 100*high/(r11 - r1)
  let pa = -10
  let pb = -10
  meas tran pa find v(xsen.pa2) at=$&t_decide
  meas tran pb find v(xsen.pb2) at=$&t_decide
  if pa < -1 or pb < -1
    echo "duty decision: latch input not read"
    quit 1
  end
  let input_mv = 1000*(pa - pb)
  echo "duty decision: trim $&code, $&code_duty %, latch input $&input_mv mV"

  * next code, toward the sign change
  let steps = steps + 1
  if direction = 0
    let direction = 1
    if input_mv > 0
      let direction = -1
    end
  else
    if (input_mv > 0 and direction = 1) or (input_mv <= 0 and direction = -1)
      let decision = last_duty + (code_duty - last_duty)*(0 - last_input)/(input_mv - last_input)
      let found = 1
    end
  end
  let last_duty = code_duty
  let last_input = input_mv
  let code = code + direction
  if found = 0 and (code < 0 or code > 15 or steps >= 16)
    echo "duty decision: no sign change of the latch input over the trim range"
    quit 1
  end
  let window = window + 40n
end

* FIGURES
echo "decision_pct = $&decision"
echo "band_code = $&best_band"
echo "vctrl_v = $&best_v"
.endc

.end
