GOASC pump and filter at the locked vctrl, noise current into vctrl and the filter impedance

* The run folder holds corner.spice (kit corner, cells) and pump_point.spice (.param vlock),
* both from scripts/noise_budget.py.
.include corner.spice
.include pump_point.spice

* KLU breaks .noise, so the Sparse solver is named.
.options sparse

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0

* BIAS
Xbias_en bias_en vdd vss sg13g2_tiehi
Xbias vdd vss bias_en icp_ref ibias_vco ibias_aux bias
XLVCO ibias_vco ibias_vco vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XLAUX1 vdd ibias_aux vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XLAUX2 vdd ibias_aux vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* STEERING LEVELS
Vup up_src 0 0
Vdn dn_src 0 0
Rup up_src up_r 50
Rdn dn_src dn_r 50
Xup up up_r vdd vss sg13g2_buf_1
Xup_b up_b up_r vdd vss sg13g2_inv_1
Xdn dn dn_r vdd vss sg13g2_buf_1
Xdn_b dn_b dn_r vdd vss sg13g2_inv_1
Xen en vdd vss sg13g2_tiehi
Xpreset preset_en vdd vss sg13g2_tielo

* PUMP AND FILTER
Xcp vdd vss icp_ref up up_b dn dn_b en vctrl cp
Xlpf vdd vss vctrl preset_en lpf
XCWvctrl vctrl vss cparasitic c=12f

* HELD VCTRL AND PUMP GATE
* The holding current is copied to sense, 1 V per A. With vctrl held, each source's share
* is its short-circuit current, which the loop sees through the filter.
Vhold vctrl 0 dc {vlock} ac 0
Hsense sense 0 Vhold 1
Rgu xcp.vgu gate_hold 1e12 noisy=0
Vgu gate_hold 0 0
Vin in 0 dc 0 ac 1
Rin in 0 1k noisy=0

.control
set num_threads=1
set sqrnoise
set filetype=ascii
set wr_singlescale
set wr_vecnames
set numdgt=12

* IDLE
op
let vsup = v(vdd)
let gate_idle = v(xcp.vgu)
set supply = $&vsup
set gate = $&gate_idle
alter vhold acmag = 1
ac dec 20 1e3 1e9
let zre = real(-1/i(vhold))
let zim = imag(-1/i(vhold))
wrdata pump_z.txt zre zim
alter vhold acmag = 0
noise v(sense) vin dec 5 1e3 1e8 1
setplot previous
write pump_idle.raw

* BOTH SOURCES ON VCTRL
* Static up and down would let the replica loop drive vgu to a rail. In a pulse of 1 ns
* its 4 pF capacitor holds vgu, so vgu is held at its idle value here.
alter vgu dc = $gate
alter rgu = 1
alter vup dc = $supply
alter vdn dc = $supply
op
let net_on = i(vhold)
echo "pump_on_net_a = $&net_on"
noise v(sense) vin dec 5 1e3 1e8 1
setplot previous
write pump_on.raw
rusage cputime
quit 0
.endc

.end
