GOASC ring frozen at one point of its cycle, noise currents into its stage nodes and bias lines

* The run folder holds corner.spice (kit corner, cells) and frozen_point.spice (.param lines
* for the band levels, vctrl and the held node voltages), both from scripts/noise_budget.py.
.include corner.spice
.include frozen_point.spice

* KLU breaks .noise, so the Sparse solver is named.
.options sparse

* SUPPLIES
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
* The filter's own noise is counted in the loop, so the bench resistor is quiet here.
Vctl vctl_src 0 {vctl}
Rctl vctl_src vctrl 1k noisy=0
XCWvctrl vctrl vss cparasitic c=12f

* BAND CODE AND ENABLE
Vb0 b0_src 0 {b0}
Vb1 b1_src 0 {b1}
Vb2 b2_src 0 {b2}
Vb3 b3_src 0 {b3}
Vb4 b4_src 0 {b4}
Vb5 b5_src 0 {b5}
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
Xring vdd_ring vss vctrl ibias_vco band0 band1 band2 band3 band4 band5 ring_en ring_out ring

* OUTPUT BUFFER AS LOAD
* The buffer is left out. It loads only the restoring inverter, which is no held node.
XCWout ring_out vss cparasitic c=3f

* HELD NODES
* Each stage node and both bias lines sit at their values at this point of the cycle. The
* current-controlled sources copy each holding current to a sense node, 1 V per A.
Vh1 xring.n1 0 {v1}
Vh2 xring.n2 0 {v2}
Vh3 xring.n3 0 {v3}
Vhp xring.pvco 0 {vp}
Vhg xring.ngate 0 {vg}
Hs1 s1 0 Vh1 1
Hs2 s2 0 Vh2 1
Hs3 s3 0 Vh3 1
Hsp sp 0 Vhp 1
Hsg sg 0 Vhg 1
Vin in 0 dc 0 ac 1
Rin in 0 1k noisy=0

.control
set num_threads=1
set sqrnoise
set filetype=ascii
op
if v(xring.vi_s) <= 0
  echo "noise frozen: no operating point"
  quit 1
end
foreach node s1 s2 s3 sp sg
  noise v($node) vin dec 5 1e3 1e8 1
  setplot previous
  write frozen_{$node}.raw
end
rusage cputime
quit 0
.endc

.end
