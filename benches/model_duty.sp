GOASC output duty cycle against trim code near 1.0 GHz for the model

* The run folder holds header.spice (corner models, temperature, vdd) and netlist.spice (cells).
.include header.spice
.include netlist.spice
.option method=trap

* Band and vctrl that put the ring near 1.0 GHz at this corner, from the ring's own table.
.param band=48
.param vctrl_set=0.6

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0

* BIAS
Xbias_en bias_en vdd vss sg13g2_tiehi
Xbias vdd vss bias_en icp_ref ibias_vco ibias_aux bias
XMICP icp_ref icp_ref vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XCWICP icp_ref vss cparasitic c=8f
XCWVCO ibias_vco vss cparasitic c=8f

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
Rr0 r0_src r0_r 50
Rr1 r1_src r1_r 50
Rr2 r2_src r2_r 50
Rr3 r3_src r3_r 50
Rr4 r4_src r4_r 50
Rr5 r5_src r5_r 50
Xr0 band0 r0_r vdd vss sg13g2_buf_1
Xr1 band1 r1_r vdd vss sg13g2_buf_1
Xr2 band2 r2_r vdd vss sg13g2_buf_1
Xr3 band3 r3_r vdd vss sg13g2_buf_1
Xr4 band4 r4_r vdd vss sg13g2_buf_1
Xr5 band5 r5_r vdd vss sg13g2_buf_1
Xring_en ring_en vdd vss sg13g2_tiehi

* RING
Xring vdd vss vctrl ibias_vco band0 band1 band2 band3 band4 band5 ring_en in ring
.ic v(xring.n1)=0
XCWIN in vss cparasitic c=3f

* TRIM CODE AND CLOCK ENABLE
Vt0 t0_src 0 pwl(0 0)
Vt1 t1_src 0 pwl(0 0)
Vt2 t2_src 0 pwl(0 0)
Vt3 t3_src 0 pwl(0 0)
Rt0 t0_src t0_r 50
Rt1 t1_src t1_r 50
Rt2 t2_src t2_r 50
Rt3 t3_src t3_r 50
Xt0 trim0 t0_r vdd vss sg13g2_buf_1
Xt1 trim1 t1_r vdd vss sg13g2_buf_1
Xt2 trim2 t2_r vdd vss sg13g2_buf_1
Xt3 trim3 t3_r vdd vss sg13g2_buf_1
Xen clk_en vdd vss sg13g2_tiehi

* BUFFER AND LOADS
Xbuf vdd vss in trim0 trim1 trim2 trim3 clk_en clk_out clk_out_b clk_fb buffer
XLOAD clk_out vss cap_cmim w=11.5u l=11.5u
XLOADB clk_out_b vss cap_cmim w=11.5u l=11.5u
XFB fb_load clk_fb vdd vss sg13g2_inv_4
XCWFB clk_fb vss cparasitic c=3f

.control
set num_threads=1
* Every third code is run, since the duty steps evenly with the code.
compose trims values 0 3 6 9 12 15
let ntrims = length(trims)
let failed = 0
let vsup = 0
let vm = 0
let code = 0
let index = 0
let k = 0
let bit = 0
let b_old = 0
let tr1 = -1
let tf1 = -1
let tr5 = -1
let duty = 0
let freq = 0
let window = 0
let window_end = 0
let read_at = vector(ntrims)
let switch = vector(ntrims + 1)
let pwl_bit = vector(4*ntrims)
echo "trim duty_pct freq_hz" > model_duty.txt

op
let vsup = v(vdd)
let vm = vsup/2
destroy all

* TRIM SEQUENCE
* One run steps through the codes. The gate opens on the first ring edge after power-up, so
* the first code is read from 4 ns on, and every later code is switched in 1.5 ns ahead of
* its reading. A reading takes four whole periods from the first rise and must end before
* the next switch, which holds for a ring down to 0.92 GHz.
let k = 0
while k < ntrims
  let read_at[k] = 4n + 7n*k
  let switch[k+1] = read_at[k] + 5.5n
  let k = k + 1
end
let switch[0] = 0
let k = 0
while k < 4
  let index = 0
  while index < ntrims
    let code = trims[index]
    let bit = vsup*(floor(code/2^k) - 2*floor(code/2^(k+1)))
    if index = 0
      let pwl_bit[0] = 0
      let pwl_bit[1] = bit
    else
      let pwl_bit[4*index-2] = switch[index]
      let pwl_bit[4*index-1] = b_old
      let pwl_bit[4*index] = switch[index] + 20p
      let pwl_bit[4*index+1] = bit
    end
    let b_old = bit
    let index = index + 1
  end
  let pwl_bit[4*ntrims-2] = switch[ntrims]
  let pwl_bit[4*ntrims-1] = bit
  if k = 0
    alter @vt0[pwl] = [ $&pwl_bit ]
  end
  if k = 1
    alter @vt1[pwl] = [ $&pwl_bit ]
  end
  if k = 2
    alter @vt2[pwl] = [ $&pwl_bit ]
  end
  if k = 3
    alter @vt3[pwl] = [ $&pwl_bit ]
  end
  let k = k + 1
end
let tstop = switch[ntrims]
tran 20p $&tstop 0 20p

* READINGS
let index = 0
while index < ntrims
  let code = trims[index]
  let window = read_at[index]
  let window_end = switch[index+1]
  let tr1 = -1
  let tf1 = -1
  let tr5 = -1
  meas tran tr1 when v(clk_out)=$&vm rise=1 td=$&window
  meas tran tf1 when v(clk_out)=$&vm fall=1 td=$&tr1
  meas tran tr5 when v(clk_out)=$&vm rise=5 td=$&window
  if tr1 < 0 or tf1 < 0 or tr5 < 0 or tr5 > window_end
    let failed = 1
    echo "model duty: clk_out not read at trim $&code"
    break
  end
  let high = vector(4)
  let k = 0
  while k < 4
    let edge = k + 1
    let trise = -1
    let tfall = -1
    meas tran trise when v(clk_out)=$&vm rise=$&edge td=$&window
    meas tran tfall when v(clk_out)=$&vm fall=1 td=$&trise
    let high[k] = tfall - trise
    let k = k + 1
  end
  let duty = 400*mean(high)/(tr5 - tr1)
  let freq = 4/(tr5 - tr1)
  echo "$&code $&duty $&freq" >> model_duty.txt
  let index = index + 1
end

if failed > 0
  quit 1
end
echo "model duty: done"
quit 0
.endc

.end
