GOASC duty cycle at 1.0 GHz after trim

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
let early = 0
let low_for = 0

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

  * Any control voltage trial may be the last, so ref falls 2 ns into it and the trim's first
  * integration runs with it. If the search goes on, ref rises again at the trial's end.
  let early = 0
  if stage = 5
    let early = 1
    alter @vref[pulse] = [ $&ref_high 0 $&t_start 100p 100p 9.9n 20n ]
  end
  delete all
  stop when time > $&t_end
  if running = 0
    let running = 1
    tran 20p 300n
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
  if early = 1 and searching > 0
    let low_for = t_end - t_start - 100p
    alter @vref[pulse] = [ $&ref_high 0 $&t_start 100p 100p $&low_for 1 ]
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

* TRIM SEARCH
* The sensor precharges while ref is high, integrates while it is low and decides on the rising
* edge. Each decision is read 2.5 ns after that edge and the next trial code is set at once, so the
* sensor has 17.5 ns on the new code before it decides again. The logic waits 16 reference cycles
* on each code, and a code set just before the integration would leave several per cent of the old
* code in the running first node. At ss a small input takes over a nanosecond to regenerate, so
* every decision is read again 5 ns after the edge and must not have changed.
* The duty is read over the 10 cycles of each integration, so the final code, which is always
* the last kept trial, needs a window of its own only when no trial was kept.
if early = 1 and abs(best_v - vset) < 1e-9
  let window = t_start
else
  let window = t_end + 2n
  alter @vref[pulse] = [ $&ref_high 0 $&window 100p 100p 9.9n 20n ]
end
let code = 0
let bit = 8
let untrimmed = -1
let duty = -1
let freq = -1
let pbuf = -1
let psen = -1
let fb_rise = -1
let fb_fall = -1
let final = 0
let trial = 8
let trial_index = 0
let trim_level = 0
let dh = 0
let dh_used = 0
let dh_again = 0
let high_again = 0
let high_used = 0
let t_read = 0
let t_again = 0
while final < 3
  let t_read = window + 12.5n
  delete all
  stop when time > $&t_read
  resume

  * earlier decision, read again
  if trial_index > 0
    let dh_again = -10
    meas tran dh_again find v(duty_high) at=$&t_again
    let high_again = dh_again gt lvl
    let high_used = dh_used gt lvl
    if high_again ne high_used
      echo "duty bench: duty_high changed after it was read"
      quit 1
    end
  end

  * duty over 10 cycles, crossings at vdd/2
  let r1 = -1
  meas tran r1 when v(clk_out)=$&lvl rise=1 td=$&window
  if r1 < 0
    echo "duty bench: no rising edge at clk_out"
    quit 1
  end
  let high = 0
  let k = 1
  while k <= 10
    let rk = -1
    let fk = -1
    meas tran rk when v(clk_out)=$&lvl rise=$&k td=$&window
    meas tran fk when v(clk_out)=$&lvl fall=$&k td=$&r1
    if rk < 0 or fk < 0
      echo "duty bench: clk_out stopped"
      quit 1
    end
    let high = high + fk - rk
    let k = k + 1
  end
  let rlast = -1
  meas tran rlast when v(clk_out)=$&lvl rise=11 td=$&window
  if rlast < 0 or rlast > t_read
    echo "duty bench: clk_out stopped"
    quit 1
  end
  let trial_duty = 100*high/(rlast - r1)
  let trial_freq = 10e-9/(rlast - r1)

  * power and feedback edges
  * The sensor's current is read over the second trial's reference cycle, the first whole one.
  let ibuf = 1
  let isen = 1
  meas tran ibuf avg i(Vbuf) from=$&r1 to=$&rlast
  if ibuf > 0
    echo "duty bench: supply current not read"
    quit 1
  end
  if trial_index = 1
    let sen_from = window - 10n
    let sen_to = window + 10n
    meas tran isen avg i(Vsen) from=$&sen_from to=$&sen_to
    if isen > 0
      echo "duty bench: supply current not read"
      quit 1
    end
    let psen = -1e6*isen*vsup
  end
  let lo = 0.2*vsup
  let hi = 0.8*vsup
  let fb_up = -1
  let fb_down = -1
  let fbr = -1
  let fbf = -1
  meas tran fb_up when v(clk_fb)=$&lvl rise=1 td=$&r1
  meas tran fb_down when v(clk_fb)=$&lvl fall=1 td=$&fb_up
  if fb_up < 0 or fb_down < 0
    echo "duty bench: clk_fb stopped"
    quit 1
  end
  meas tran fbr trig v(clk_fb) val=$&lo rise=1 td=$&fb_down targ v(clk_fb) val=$&hi rise=1 td=$&fb_down
  meas tran fbf trig v(clk_fb) val=$&hi fall=1 td=$&fb_up targ v(clk_fb) val=$&lo fall=1 td=$&fb_up
  if fbr < 0 or fbf < 0
    echo "duty bench: clk_fb edges not read"
    quit 1
  end
  if trial = 8 and trial_index = 0
    let untrimmed = trial_duty
  end

  * sensor decision
  let dh = -10
  meas tran dh find v(duty_high) at=$&t_read
  if dh < -1
    echo "duty bench: duty_high was not read"
    quit 1
  end
  let dh_used = dh
  let t_again = t_read + 2.5n
  if final = 2
    let dh_used = -10
    echo "duty bench: trim $&trial, $&trial_duty %"
  else
    echo "duty bench: trim $&trial, $&trial_duty %, duty_high $&dh"
  end
  if final = 2 or dh < lvl
    let duty = trial_duty
    let freq = trial_freq
    let pbuf = -1000*ibuf*vsup
    let fb_rise = 1e12*fbr
    let fb_fall = 1e12*fbf
  end

  * next trial
  if final = 2
    let final = 3
  else
    if dh < lvl
      let code = trial
    end
    let bit = floor(bit/2)
    if bit >= 1
      let trial = code + bit
    else
      let trial = 0
      let final = 2
      if code > 0
        let final = 3
      end
    end
  end
  if final < 3
    let trim_level = vsup*floor(trial/8)
    alter vt3 dc = $&trim_level
    let trim_level = vsup*(floor(trial/4) - 2*floor(trial/8))
    alter vt2 dc = $&trim_level
    let trim_level = vsup*(floor(trial/2) - 2*floor(trial/4))
    alter vt1 dc = $&trim_level
    let trim_level = vsup*(trial - 2*floor(trial/2))
    alter vt0 dc = $&trim_level
    let window = window + 20n
    let trial_index = trial_index + 1
  end
end

* last decision, read again
if final = 3 and dh_used > -1
  delete all
  stop when time > $&t_again
  resume
  let dh_again = -10
  meas tran dh_again find v(duty_high) at=$&t_again
  let high_again = dh_again gt lvl
  let high_used = dh_used gt lvl
  if high_again ne high_used
    echo "duty bench: duty_high changed after it was read"
    quit 1
  end
end

if duty < 0 or untrimmed < 0
  echo "duty bench: no duty was measured"
  quit 1
end

* FIGURES
echo "duty_pct = $&duty"
echo "trim_code = $&code"
echo "duty_untrimmed_pct = $&untrimmed"
echo "f_out_ghz = $&freq"
echo "band_code = $&best_band"
echo "vctrl_v = $&best_v"
echo "buffer_power_mw = $&pbuf"
echo "sensor_power_uw = $&psen"
echo "clk_fb_rise_ps = $&fb_rise"
echo "clk_fb_fall_ps = $&fb_fall"
.endc

.end
