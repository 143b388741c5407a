.subckt lpf vdd vss vctrl preset_en

* FILTER SIZES
.param r_length=120u       $ 30.9 kOhm, 1 um wide as Rref in the bias cell, centres the closed-loop bandwidth in 0.7 to 1.4 MHz
.param c1_side=160u        $ 38.4 pF, zero at 134 kHz, five times below the lowest crossover at tt
.param c2_side=28u         $ 1.23 pF, pole at least 3.5 times the highest crossover at every corner and crossing

* ZERO RESISTOR AND INTEGRATING CAPACITOR
XR vctrl nzero vss rppd w=1u l={r_length} b=0 $ sets the zero with C1
XC1 nzero vss cap_cmim w={c1_side} l={c1_side} $ integrating capacitor

* RIPPLE CAPACITOR
XC2 vctrl vss cap_cmim w={c2_side} l={c2_side} $ pole 4.3 MHz at tt

* PRESET CONTROL
XMIP preset_b preset_en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ static control only
XMIN preset_b preset_en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ static control only

* PRESET DIVIDER
XMDT ntop preset_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ about 0.3 kOhm, matches XMDB
XRDT ntop ntap vss rppd w=1u l=77u b=0 $ 20 kOhm, 30 uA only while preset_en is high
XRDB ntap nbot vss rppd w=1u l=77u b=0 $ 20 kOhm, tap at vdd/2
XMDB nbot preset_en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ about 0.3 kOhm, matches XMDT

* PRESET SWITCH
XMTN ntap preset_en vctrl vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ passes 0.6 V with the pmos half, settles C1 in a few us
XMTP ntap preset_b vctrl vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ passes 0.6 V with the nmos half, settles C1 in a few us

* WIRE LOADS
XCW1 nzero vss cparasitic c=10f
XCW2 ntap vss cparasitic c=2f
XCW3 preset_b vss cparasitic c=1f

.ends lpf
