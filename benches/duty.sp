GOASC duty cycle at 1.0 GHz after trim

* Band and control voltage nearest 1.0 GHz at each corner, read from the ring bench's table
* (tt band 48, ss band 53, ff band 36); the corner is told apart by its supply. The first run
* checks the frequency and moves the band once if it is more than 1.5 % off.
.param band_tt=48 vctrl_tt=0.574
.param band_ss=53 vctrl_ss=0.617
.param band_ff=36 vctrl_ff=0.638
.param band={vdd < 1.17 ? band_ss : (vdd > 1.23 ? band_ff : band_tt)}
.param vctrl_set={vdd < 1.17 ? vctrl_ss : (vdd > 1.23 ? vctrl_ff : vctrl_tt)}
.param b0=0 b1=0 b2=0 b3=1
* The bias cell's start-up and the parked ring need more Newton steps than the default.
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
Vctl vctl_src 0 {vctrl_set}
Rctl vctl_src vctrl 1k
XCWCTL vctrl vss cparasitic c=12f

* BAND CODE AND RING ENABLE
Vr0 r0_src 0 {vdd*(floor(band/1) - 2*floor(band/2))}
Vr1 r1_src 0 {vdd*(floor(band/2) - 2*floor(band/4))}
Vr2 r2_src 0 {vdd*(floor(band/4) - 2*floor(band/8))}
Vr3 r3_src 0 {vdd*(floor(band/8) - 2*floor(band/16))}
Vr4 r4_src 0 {vdd*(floor(band/16) - 2*floor(band/32))}
Vr5 r5_src 0 {vdd*(floor(band/32) - 2*floor(band/64))}
Vring_en ring_en_src 0 pwl(0 0 0.3n 0 0.4n {vdd})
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

* 50 MHZ REFERENCE
Vref ref_src 0 pulse(0 {vdd} 4n 100p 100p 9.9n 20n)
Rref ref_src ref_r 50
XCWR ref_r vss cparasitic c=5f
Xref ref ref_r vdd vss sg13g2_buf_2

* TRIM CODE AND CLOCK ENABLE
Vt0 t0_src 0 {b0*vdd}
Vt1 t1_src 0 {b1*vdd}
Vt2 t2_src 0 {b2*vdd}
Vt3 t3_src 0 {b3*vdd}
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

* SEARCH
* Each trial is a fresh run from the operating point. The ring settles about 9 ns after its
* enable, the sensor precharges while the reference is high (4 to 14 ns), integrates while
* it is low and decides at 24 ns, and the duty is read from 10 ns on. The run is long
* enough for 20 cycles down to 0.85 GHz, where a mismatched ring may land.
* The duty is read from every trial, so the final code, which is always the last kept
* trial, needs no run of its own unless no trial was kept.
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
let tuned = 0
while final < 2
  if bit >= 1
    let trial = code + bit
  else
    let trial = code
    let final = 2
  end
  let t3 = floor(trial/8)
  let t2 = floor(trial/4) - 2*floor(trial/8)
  let t1 = floor(trial/2) - 2*floor(trial/4)
  let t0 = trial - 2*floor(trial/2)
  alterparam b3=$&t3
  alterparam b2=$&t2
  alterparam b1=$&t1
  alterparam b0=$&t0
  reset
  tran 20p 34n
  let lvl = v(vdd)[0]/2

  * duty over 20 cycles, crossings at vdd/2
  let r1 = -1
  meas tran r1 when v(clk_out)=$&lvl rise=1 td=10n
  if r1 < 0
    echo "duty bench: no rising edge at clk_out"
    quit 1
  end
  let high = 0
  let k = 1
  while k <= 20
    let rk = -1
    let fk = -1
    meas tran rk when v(clk_out)=$&lvl rise=$&k td=10n
    meas tran fk when v(clk_out)=$&lvl fall=$&k td=$&r1
    if rk < 0 or fk < 0
      echo "duty bench: clk_out stopped"
      quit 1
    end
    let high = high + fk - rk
    let k = k + 1
  end
  let rlast = -1
  meas tran rlast when v(clk_out)=$&lvl rise=21 td=10n
  if rlast < 0
    echo "duty bench: clk_out stopped"
    quit 1
  end
  let trial_duty = 100*high/(rlast - r1)
  let trial_freq = 20e-9/(rlast - r1)

  * power and feedback edges
  let ibuf = 1
  let isen = 1
  meas tran ibuf avg i(Vbuf) from=$&r1 to=$&rlast
  meas tran isen avg i(Vsen) from=4n to=24n
  if ibuf > 0 or isen > 0
    echo "duty bench: supply current not read"
    quit 1
  end
  let lo = 0.2*v(vdd)[0]
  let hi = 0.8*v(vdd)[0]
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

  * band check on the first run
  let retune = 0
  if tuned = 0
    let tuned = 1
    if abs(trial_freq - 1) > 0.015
      let vr = v(vdd)[0]
      let band_now = floor(v(r0_src)[0]/vr + 0.5) + 2*floor(v(r1_src)[0]/vr + 0.5) + 4*floor(v(r2_src)[0]/vr + 0.5)
      let band_now = band_now + 8*floor(v(r3_src)[0]/vr + 0.5) + 16*floor(v(r4_src)[0]/vr + 0.5) + 32*floor(v(r5_src)[0]/vr + 0.5)
      let band_new = band_now - floor(ln(trial_freq)/ln(1.022) + 0.5)
      if band_new < 0
        let band_new = 0
      end
      if band_new > 63
        let band_new = 63
      end
      if band_new ne band_now
        alterparam band=$&band_new
        let retune = 1
        echo "duty bench: band $&band_now runs at $&trial_freq GHz, moved to band $&band_new"
      end
    end
  end

  if retune = 0
    if trial = 8
      let untrimmed = trial_duty
    end

    * sensor decision
    let dh = -10
    meas tran dh find v(duty_high) at=25.5n
    if dh < -1
      echo "duty bench: duty_high was not read"
      quit 1
    end
    if final = 2 or dh < lvl
      let duty = trial_duty
      let freq = trial_freq
      let pbuf = -1000*ibuf*v(vdd)[0]
      let psen = -1e6*isen*v(vdd)[0]
      let fb_rise = 1e12*fbr
      let fb_fall = 1e12*fbf
    end
    if final < 2
      if dh < lvl
        let code = trial
      end
      let bit = floor(bit/2)
      if bit < 1 and code > 0
        let final = 2
      end
    end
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
echo "buffer_power_mw = $&pbuf"
echo "sensor_power_uw = $&psen"
echo "clk_fb_rise_ps = $&fb_rise"
echo "clk_fb_fall_ps = $&fb_fall"
.endc

.end
