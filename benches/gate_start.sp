GOASC output gate at ring start with the synchroniser set and clk_en low

.option method=trap

* SUPPLIES
Vdd vdd 0 {vdd}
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

* TOP BAND AND RING ENABLE
Vband band_src 0 {vdd}
Rband band_src band_r 50
Xr0 band0 band_r vdd vss sg13g2_buf_1
Xr1 band1 band_r vdd vss sg13g2_buf_1
Xr2 band2 band_r vdd vss sg13g2_buf_1
Xr3 band3 band_r vdd vss sg13g2_buf_1
Xr4 band4 band_r vdd vss sg13g2_buf_1
Xr5 band5 band_r vdd vss sg13g2_buf_1
Vring_en ring_en_src 0 pwl(0 0 1n 0 1.1n {vdd})
Rring_en ring_en_src ring_en_r 50
Xring_en ring_en ring_en_r vdd vss sg13g2_buf_1

* RING
Xring vdd vss vctrl ibias_vco band0 band1 band2 band3 band4 band5 ring_en in ring
XCWIN in vss cparasitic c=3f

* TRIM CODE AND CLOCK ENABLE
Xtrim_hi trim_hi vdd vss sg13g2_tiehi
Xtrim_lo trim_lo vdd vss sg13g2_tielo
Ven en_src 0 0
Ren en_src en_r 50
Xen clk_en en_r vdd vss sg13g2_buf_1

* DEVICE UNDER TEST
* The synchroniser's slave latch and output start set, as they may at power-up.
Xbuf vdd vss in trim_lo trim_lo trim_lo trim_hi clk_en clk_out clk_out_b clk_fb buffer
.ic v(xbuf.en_sync)={vdd} v(xbuf.xsync.net5)={vdd} v(xbuf.xsync.net1)=0 v(xbuf.xsync.net2)=0

* LOADS
XLOAD clk_out vss cap_cmim w=11.5u l=11.5u
XLOADB clk_out_b vss cap_cmim w=11.5u l=11.5u
XFB fb_load clk_fb vdd vss sg13g2_inv_4
XCWFB clk_fb vss cparasitic c=3f

.control
set num_threads=1
tran 10p 20n
let lvl = v(vdd)[0]/2

* EDGE COUNTS
* Edges are counted from the sampled waveforms rather than by meas, so a count of zero is a
* result and not a failed measurement. The step is held at 10 ps, far shorter than any pulse.
let n = length(time)
if n < 100
  echo "gate bench: transient did not run"
  quit 1
end
let last = n - 1
let stop = n - 2

let high = v(clk_out) gt lvl
let steps = abs(high[1,$&last] - high[0,$&stop])
let stray = mean(steps)*length(steps)

let high = v(in) gt lvl
let steps = abs(high[1,$&last] - high[0,$&stop])
let ring_edges = mean(steps)*length(steps)

let high = v(clk_fb) gt lvl
let steps = abs(high[1,$&last] - high[0,$&stop])
let fb_edges = mean(steps)*length(steps)

* The case means nothing unless the ring ran and the buffer saw it.
if ring_edges < 10 or fb_edges < 10
  echo "gate bench: ring gave $&ring_edges edges and clk_fb $&fb_edges"
  quit 1
end

* FIGURES
echo "stray_edges = $&stray"
echo "ring_edges = $&ring_edges"
.endc

.end
