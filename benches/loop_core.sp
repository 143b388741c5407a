GOASC loop bench: the whole core on transistors, band and vctrl preset

* Run from a folder that holds core.inc and the image core.vvp. core.inc includes the
* corner's header and netlist, the kit's cells, the divider and goasc_core, and sets
* band0 to band5, vctrl_start, nzero_start (the filter's C1 node), ring_on, ref_lead,
* pump_after, modulus, ref_count, ref_shift, step_lead, ref_delay, span, checkpoint and tstop.
* The reference gives ref_count edges, then moves by ref_shift and runs on, and the run ends
* span after its first edge. A step_lead above zero places the moved reference instead, so
* that at the detector it leads the feedback edge ref_count priming periods after the third
* by step_lead, ref_delay being the reference path's delay from source to ref_clk.
.include core.inc

* SUPPLIES
* The drivers have their own supply, so the core's current is the IP's alone.
vcore vdd_core 0 {vdd}
vdrv vdd_drv 0 {vdd}

* REFERENCE
* Both sources and the pump's enable start parked and are placed once the run is aligned.
vref_early ref_mid 0 pulse(0 {vdd} 1 100p 100p {10n - 100p} 20n {ref_count})
vref_late ref_src ref_mid pulse(0 {vdd} 1 100p 100p {10n - 100p} 20n)
rref ref_src ref_in 50
xref ref_clk ref_in vdd_drv 0 sg13g2_buf_4

* CONTROLS
* Static codes come from kit tie cells, which cost the solver far less than buffers.
xhi hi vdd_drv 0 sg13g2_tiehi
xlo lo vdd_drv 0 sg13g2_tielo
vring ring_src 0 pwl(0 0 {ring_on} 0 {ring_on + 0.1n} {vdd})
rring ring_src ring_in 50
xring_en ring_en ring_in vdd_drv 0 sg13g2_buf_1
vpump pump_src 0 pwl(0 0 1 0 1.1 {vdd})
rpump pump_src pump_in 50
xpump_en cp_en pump_in vdd_drv 0 sg13g2_buf_1

* BAND CODE
.if (band0 == 1)
xband0 band0 vdd_drv 0 sg13g2_tiehi
.else
xband0 band0 vdd_drv 0 sg13g2_tielo
.endif
.if (band1 == 1)
xband1 band1 vdd_drv 0 sg13g2_tiehi
.else
xband1 band1 vdd_drv 0 sg13g2_tielo
.endif
.if (band2 == 1)
xband2 band2 vdd_drv 0 sg13g2_tiehi
.else
xband2 band2 vdd_drv 0 sg13g2_tielo
.endif
.if (band3 == 1)
xband3 band3 vdd_drv 0 sg13g2_tiehi
.else
xband3 band3 vdd_drv 0 sg13g2_tielo
.endif
.if (band4 == 1)
xband4 band4 vdd_drv 0 sg13g2_tiehi
.else
xband4 band4 vdd_drv 0 sg13g2_tielo
.endif
.if (band5 == 1)
xband5 band5 vdd_drv 0 sg13g2_tiehi
.else
xband5 band5 vdd_drv 0 sg13g2_tielo
.endif

* LOGIC
* Triangle, modulator and modulus in Icarus, clocked by fb_clk, into the divider through
* kit buffers. The bridge delays stay off whole multiples of the time step.
vrst rst_src 0 pwl(0 0 2n 0 2.1n {vdd})
rrst rst_src rst_in 50
xrst rst_n rst_in vdd_drv 0 sg13g2_buf_1
alogic_in [rst_n fb_clk] [d_rst_n d_fb] logic_in
alogic [d_rst_n d_fb] [d_m4 d_m3 d_m2 d_m1 d_m0] logic
alogic_out [d_m4 d_m3 d_m2 d_m1 d_m0] [m4_drv m3_drv m2_drv m1_drv m0_drv] logic_out
.model logic_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=13p fall_delay=13p
.model logic d_cosim simulation="ivlng" sim_args=["core.vvp"] delay=17p
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=47p t_fall=47p
xm0 m0 m0_drv vdd_drv 0 sg13g2_buf_1
xm1 m1 m1_drv vdd_drv 0 sg13g2_buf_1
xm2 m2 m2_drv vdd_drv 0 sg13g2_buf_1
xm3 m3 m3_drv vdd_drv 0 sg13g2_buf_1
xm4 m4 m4_drv vdd_drv 0 sg13g2_buf_1

* CORE
xcore vdd_core 0 ref_clk hi cp_en lo ring_en hi
+ band0 band1 band2 band3 band4 band5 lo lo lo hi m0 m1 m2 m3 m4
+ fb_clk clk_out clk_out_b vctrl vctrl_low vctrl_high duty_high goasc_core

* LOADS
* 200 fF on each output, and a gate input on each logic output.
xload_p clk_out 0 cap_cmim w=11.5u l=11.5u
xload_n clk_out_b 0 cap_cmim w=11.5u l=11.5u
xlow_in vctrl_low 0 cparasitic c=3f
xhigh_in vctrl_high 0 cparasitic c=3f
xduty_in duty_high 0 cparasitic c=3f

* START STATE
* A detector flop can leave the operating point latched high, so its reset starts asserted.
.ic v(vctrl)={vctrl_start} v(xcore.xlpf.nzero)={nzero_start} v(xcore.xpfd.rst_b)=0

* Trap with 50 steps a cycle of the ring, at the default tolerances. The settling run's 1 aC
* charge tolerance takes this deck from 2.9 to 19 CPU-seconds a nanosecond, and the check
* judges only errors of 0.1 ns and more.
.options method=trap
.tran 20p {tstop} 0 20p
.save v(ref_clk) v(fb_clk) v(xcore.clk_fb) v(vctrl) i(vcore)
.csparam ring_on={ring_on}
.csparam ref_lead={ref_lead}
.csparam pump_after={pump_after}
.csparam modulus={modulus}
.csparam ref_count={ref_count}
.csparam ref_shift={ref_shift}
.csparam span={span}
.csparam checkpoint={checkpoint}
.csparam step_lead={step_lead}
.csparam ref_delay={ref_delay}
.csparam supply={vdd}

.control
set num_threads=1
let vhalf = supply/2
let reset_time = 2.1n

* ALIGNMENT
* The divider's first period after reset depends on every initial condition, so the run
* stops in 2 ns steps until it has the second logged feedback edge and 13 ring periods
* after it. The third edge follows one period at the priming modulus later.
let look = ring_on + 20n
let tries = 0
let aligned = 0
stop when time = $&look
run
while tries < 60
  let n = length(time)
  let last = n - 1
  let stop = n - 2
  let fb_high = v(fb_clk) gt vhalf
  let fb_rises = ((fb_high[1,$&last] - fb_high[0,$&stop]) gt 0) * (time[1,$&last] gt reset_time)
  if mean(fb_rises)*length(fb_rises) >= 2
    meas tran second when v(fb_clk)=$&vhalf rise=2 td=$&reset_time
    let ring_high = v(xcore.clk_fb) gt vhalf
    let ring_rises = ((ring_high[1,$&last] - ring_high[0,$&stop]) gt 0) * (time[1,$&last] gt second)
    if mean(ring_rises)*length(ring_rises) >= 13
      meas tran ring_a when v(xcore.clk_fb)=$&vhalf rise=1 td=$&second
      meas tran ring_b when v(xcore.clk_fb)=$&vhalf rise=11 td=$&second
      let aligned = 1
      break
    end
  end
  delete all
  let look = look + 2n
  let tries = tries + 1
  stop when time = $&look
  resume
end
if aligned = 0
  echo "ERROR: no second feedback edge and ring periods after it by $&look s"
  quit 1
end
let ring_period = (ring_b - ring_a)/10
let third = second + modulus*ring_period
let ref_first = third - ref_lead
let ref_later = ref_first + ref_count*20n + ref_shift
if step_lead > 0
  let ref_later = third + ref_count*modulus*ring_period - step_lead - ref_delay
end
let pump_on = ref_first + pump_after
let pump_high = pump_on + 0.1n
let run_end = ref_first + span
if min(ref_first, pump_on) < look + 0.5n
  echo "ERROR: the third feedback edge, predicted at $&third s, comes too soon"
  quit 1
end
echo "ref_first = $&ref_first"
echo "pump_on = $&pump_on"
alter @vref_early[pulse] = [ 0 $&supply $&ref_first 100p 100p 9.9n 20n $&ref_count ]
alter @vref_late[pulse] = [ 0 $&supply $&ref_later 100p 100p 9.9n 20n ]
alter @vpump[pwl] = [ 0 0 $&pump_on 0 $&pump_high $&supply ]
set numdgt=12
set wr_singlescale
set wr_vecnames

* CHECKPOINTS
* A run longer than a checkpoint writes its waves at every checkpoint, so that one stopped
* early still leaves them to judge. The check's short run never reaches the first.
let mark = ref_first + checkpoint
while mark < run_end
  delete all
  stop when time = $&mark
  resume
  let clk_fb = v(xcore.clk_fb)
  wrdata core.txt v(ref_clk) v(fb_clk) clk_fb v(vctrl)
  echo "checkpoint = $&mark"
  let mark = mark + checkpoint
end
delete all
stop when time = $&run_end
resume

* WAVES AND POWER
let clk_fb = v(xcore.clk_fb)
wrdata core.txt v(ref_clk) v(fb_clk) clk_fb v(vctrl)
let core_current = 1
meas tran core_current avg i(vcore) from=$&pump_on to=$&run_end
if core_current >= 0
  echo loop_core: no core current measured
  quit 1
end
let core_power_w = -core_current * supply
echo "core_power_w = $&core_power_w"
quit 0
.endc
.end
