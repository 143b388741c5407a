GOASC feedback-clock logic in d_cosim, driven by a 50 MHz fb_clk

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vdd=1.2

.option method=trap

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0

* CLOCK AND RESET
Vfb fb_src 0 pulse(0 {vdd} 9.95n 100p 100p 9.9n 20n)
Rfb fb_src fb_in 50
Xfb_buf fb_clk fb_in vdd vss sg13g2_buf_1
Vrst rst_src 0 pwl(0 0 3n 0 3.1n {vdd})
Rrst rst_src rst_in 50
Xrst_buf rst_n rst_in vdd vss sg13g2_buf_1
XCWfb fb_clk vss cparasitic c=3f
XCWrst rst_n vss cparasitic c=2f

* LOGIC IN D_COSIM
* Both vectors list their most significant bit first. No bridge delay or
* ramp is a whole multiple of the 10 ps step: an event due one step ahead
* lands a rounding error past the step and stalls the run there ("timestep
* too small").
Aadc [rst_n fb_clk] [d_rst_n d_fb_clk] fb_adc
Acosim [d_rst_n d_fb_clk] [d_m4 d_m3 d_m2 d_m1 d_m0] fb_logic
Adac [d_m4 d_m3 d_m2 d_m1 d_m0] [m4_drv m3_drv m2_drv m1_drv m0_drv] fb_dac
.model fb_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=13p fall_delay=13p
.model fb_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/goasc_fb_cosim.vvp"] delay=17p
.model fb_dac dac_bridge out_low=0 out_high={vdd} t_rise=47p t_fall=47p

* MODULUS DRIVERS AND DIVIDER INPUT LOADS
Xm4_buf m4 m4_drv vdd vss sg13g2_buf_1
Xm3_buf m3 m3_drv vdd vss sg13g2_buf_1
Xm2_buf m2 m2_drv vdd vss sg13g2_buf_1
Xm1_buf m1 m1_drv vdd vss sg13g2_buf_1
Xm0_buf m0 m0_drv vdd vss sg13g2_buf_1
Xm4_load m4_div m4 vdd vss sg13g2_buf_1
Xm3_load m3_div m3 vdd vss sg13g2_buf_1
Xm2_load m2_div m2 vdd vss sg13g2_buf_1
Xm1_load m1_div m1 vdd vss sg13g2_buf_1
Xm0_load m0_div m0 vdd vss sg13g2_buf_1
XCWm4 m4 vss cparasitic c=5f
XCWm3 m3 vss cparasitic c=5f
XCWm2 m2 vss cparasitic c=5f
XCWm1 m1 vss cparasitic c=5f
XCWm0 m0 vss cparasitic c=5f

.control
set num_threads=1
set silent_fileio
tran 10p 2u

* LAUNCH DELAY
* From the fb_clk edge that launches the first odd modulus to m0 rising
let vt = v(vdd)[0] / 2
meas tran m0_first when v(m0)=$&vt rise=1
let launch_edge = floor((m0_first - 10n) / 20n) + 1
meas tran launch_delay trig v(fb_clk) val=$&vt rise=$&launch_edge targ v(m0) val=$&vt rise=1
let launch_ps = launch_delay * 1e12
set launch_text = "$&launch_ps"

* SAMPLED MODULUS
* Each cycle is read 1 ns after its rising edge, in the middle and 100 ps
* before the next edge. The three must agree, so m moves only at rising edges.
linearize v(vdd) v(m4) v(m3) v(m2) v(m1) v(m0)
let vt = v(vdd)[0] / 2
let mod = (v(m4) gt vt) * 16 + (v(m3) gt vt) * 8 + (v(m2) gt vt) * 4 + (v(m1) gt vt) * 2 + (v(m0) gt vt)
let step = time[1] - time[0]
let cycles = 99
let sampled = vector(cycles)
let total = 0
let unsettled = 0
let k = 0
while k < cycles
  let edge = 10n + k * 20n
  let early = mod[floor((edge + 1n) / step + 0.5)]
  let middle = mod[floor((edge + 10n) / step + 0.5)]
  let late = mod[floor((edge + 19.9n) / step + 0.5)]
  if early <> middle | late <> middle
    let unsettled = unsettled + 1
  end
  let sampled[k] = middle
  let total = total + middle
  let k = k + 1
end

* AGAINST THE LOGIC'S OWN LOG
let logged = 0
let mismatched = 0
fopen log_handle modulus.log
if $log_handle < 0
  echo "cosim_smoke: modulus.log was not written"
else
  while logged < cycles
    fread line $log_handle length
    if $length < 0
      break
    end
    strstr space "$line" " "
    let after = $space + 1
    strslice rest "$line" $&after $length
    strstr space "$rest" " "
    strslice modulus_text "$rest" 0 $space
    if $modulus_text <> sampled[logged]
      let mismatched = mismatched + 1
    end
    let logged = logged + 1
  end
  fclose $log_handle
end

* FIGURES
* m_expected is the mean of the first 99 launches of the image built with
* RATIO=20.0 SPREAD=1, as Icarus alone gives it with the same clock.
let m_expected = 20.0
let m_mean = total / cycles
let m_mean_error = m_mean - m_expected
let m_log_mismatch = mismatched + cycles - logged
let m_unsettled = unsettled
let m_launch_ps = $launch_text
print m_mean m_mean_error m_log_mismatch m_unsettled m_launch_ps
if m_log_mismatch > 0 | m_unsettled > 0 | abs(m_mean_error) > 1e-4 | m_launch_ps < 0
  echo "cosim_smoke: FAILED"
end
.endc

.end
