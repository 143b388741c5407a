GOASC loop bench: settling run with the oscillator and divider fitted to their benches

* Run from a folder that holds settle.inc and the image settle.vvp. settle.inc includes the
* corner's header and netlist and the kit's cells, holds the oscillator's .model line
* (oscillator, fitted to the ring at this corner and band) and sets vctrl_start, ref_first,
* divider_delay and tstop. The image is the divider model with the feedback-clock logic.
.include settle.inc

* SUPPLIES
vcore vdd_core 0 {vdd}
vdrv vdd_drv 0 {vdd}

* REFERENCE
vref ref_src 0 pulse(0 {vdd} {ref_first} 100p 100p {10n - 100p} 20n)
rref ref_src ref_in 50
xref ref_clk ref_in vdd_drv 0 sg13g2_buf_4

* CONTROLS
xhi hi vdd_drv 0 sg13g2_tiehi
xlo lo vdd_drv 0 sg13g2_tielo

* TRANSISTOR BLOCKS
* The fitted divider stays quiet in reset, so the pump runs from the operating point.
xbias vdd_core 0 hi icp_ref ibias_vco ibias_aux bias
xpfd vdd_core 0 ref_clk fb_clk up up_b dn dn_b pfd
xcp vdd_core 0 icp_ref up up_b dn dn_b hi vctrl cp
xlpf vdd_core 0 vctrl lo lpf
xvwin vdd_core 0 vctrl ref_clk ibias_aux vctrl_low vctrl_high vwin
xring_load ibias_vco ibias_vco 0 0 sg13_lv_nmos w=4u l=1u as=1.16p ad=1.16p ps=8.58u pd=8.58u  $ the ring's bias diode

* WIRE LOADS
xw_vctrl vctrl 0 cparasitic c=12f
xw_up up 0 cparasitic c=2f
xw_up_b up_b 0 cparasitic c=2f
xw_dn dn 0 cparasitic c=2f
xw_dn_b dn_b 0 cparasitic c=2f
xw_fb fb_clk 0 cparasitic c=10f
xlow_in vctrl_low 0 cparasitic c=3f
xhigh_in vctrl_high 0 cparasitic c=3f

* OSCILLATOR
aosc vctrl vco_d oscillator

* DIVIDER AND LOGIC
* One Icarus image holds both, since an ngspice process runs one. The bridge delays stay
* off whole multiples of the time step, which stop the run. The oscillator stays digital,
* since an analog copy of it costs time points at every edge; eprint lists its edges.
vrst rst_src 0 pwl(0 0 2n 0 2.1n {vdd})
rrst rst_src rst_in 50
xrst rst_n rst_in vdd_drv 0 sg13g2_buf_1
areset_in [rst_n] [d_rst_n] logic_in
adivider [d_rst_n vco_d] [fb_d] divider
aout [fb_d] [fb_clk] logic_out
.model logic_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=13p fall_delay=13p
.model divider d_cosim simulation="ivlng" sim_args=["settle.vvp"] delay={divider_delay}
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=47p t_fall=47p

* START STATE
* A detector flop can leave the operating point latched high, so its reset starts asserted.
.ic v(vctrl)={vctrl_start} v(xlpf.nzero)={vctrl_start} v(xpfd.rst_b)=0

* The time points go to the reference's edges, where the detector, pump, window comparator
* and reference buffer switch. A charge tolerance of 1 fC with the default reltol takes under
* a quarter of the points of 1 aC with reltol 1e-4 and moves the pump's charge by under
* 0.003 fC a cycle. KLU only solves faster.
.options method=trap chgtol=1e-15 klu
.tran 100p {tstop} 0 100p
.save v(ref_clk) v(fb_clk) v(vctrl) v(xlpf.nzero)

.control
set num_threads=1
run
set numdgt=12
set wr_singlescale
set wr_vecnames
wrdata settle.txt v(ref_clk) v(fb_clk) v(vctrl) v(xlpf.nzero)
eprint vco_d > settle_vco.txt
let vctrl_end = v(vctrl)[length(v(vctrl)) - 1]
echo "vctrl_end = $&vctrl_end"
quit 0
.endc
.end
