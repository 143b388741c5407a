.subckt sensor vdd vss clk_out clk_out_b clk ibias duty_high
* ibias is left unconnected because the clocked latch draws no static current.

* CLOCK PHASES
* The precharge starts one delay cell after the latch fires, so the comparison is made
* on the integrated averages before the switches pull them to the tap.
XCK ck clk vdd vss sg13g2_buf_2
XDLY pre ck vdd vss sg13g2_dlygate4sd1_1
XPRN pre_n pre vdd vss sg13g2_inv_1
XCW1 ck vss cparasitic c=2f
XCW2 pre vss cparasitic c=2f
XCW3 pre_n vss cparasitic c=2f

* AVERAGES
XRA1 clk_out pa1 vss rppd w=0.5u l=76u b=0  $ 40 kOhm, 4 ns with 100 fF
XCA1 pa1 vss cap_cmim w=7.5u l=7.5u  $ 84 fF, with the offset resistor's 17 fF at this end 100 fF
XRA2 pa1 pa2 vss rppd w=0.5u l=76u b=0  $ second pole takes the 1 GHz ripple under 1 mV
XCA2 pa2 vss cap_cmim w=8.2u l=8.2u  $ 100 fF
XRB1 clk_out_b pb1 vss rppd w=0.5u l=76u b=0  $ same as the true side
XCB1 pb1 vss cap_cmim w=7.5u l=7.5u  $ same as the true side
XRB2 pb1 pb2 vss rppd w=0.5u l=76u b=0  $ same as the true side
XCB2 pb2 vss cap_cmim w=8.2u l=8.2u  $ 100 fF
XCW4 pa1 vss cparasitic c=1f
XCW5 pa2 vss cparasitic c=1f
XCW6 pb1 vss cparasitic c=1f
XCW7 pb2 vss cparasitic c=1f

* MID-SUPPLY TAP
XRM1 vdd tap_hi vss rppd w=0.5u l=230u b=0  $ 120 kOhm, 5 uA through the tap
XRM3 tap_hi mid vss rppd w=0.5u l=7u b=0  $ 3.6 kOhm, tap_hi 2.94 % of vdd above tap_lo, the spacing that gives 0.15 %
XRM4 mid tap_lo vss rppd w=0.5u l=7u b=0  $ equal to XRM3, so mid stays at vdd/2
XRM2 tap_lo vss vss rppd w=0.5u l=230u b=0  $ equal to the upper leg
XCM mid vss cap_cmim w=26u l=26u  $ 1 pF takes the precharge charge
XCW8 mid vss cparasitic c=2f
XCW13 tap_hi vss cparasitic c=1f
XCW14 tap_lo vss cparasitic c=1f

* DECISION OFFSET
* The trim search keeps the largest code below the decision, so the decision sits above 50 % by
* about half a trim step and the search ends on the nearest code. Each first node leaks through
* ten times its input resistor to the tap on the far side of mid-supply, which moves the decision
* by (XRA1/XRL1)(tap_hi - tap_lo)/(2 vdd) = 0.1 x 2.94 % / 2 = 0.15 % of duty, a ratio of rppd
* resistors at every corner and temperature. The sensor's own offset, 0.04 % at -40 C to 0.43 %
* at 125 C, adds to it: the duty_decision bench puts the decision at 50.17 % (ss -40 C) to
* 50.42 % (ss, ff), against half-steps of 0.23 to 0.41 % about 50 %.
XRL1 pa1 tap_lo vss rppd w=0.5u l=760u b=0  $ 400 kOhm, ten times XRA1, takes 9 % of the signal and puts 17 fF on pa1
XRL2 pb1 tap_hi vss rppd w=0.5u l=760u b=0  $ same as XRL1, so both sides carry the same load and attenuation

* PRECHARGE SWITCHES
* Only the second node of each average is precharged. The first runs on through every cycle, so
* it holds the running average with its 1 GHz ripple, and the second integrates it from
* mid-supply while ref is low. When both nodes restarted from the tap, the clock's phase at the
* start of integration moved the decision by up to 1 % of duty (0.1 % now, by a linear model of
* the two sections). The first node keeps part of the previous trim code for a while: a code set
* 11 ns before the decision left about a quarter of the old code's input at the latch at ss -40 C,
* one set 18.5 ns before about 3 %. The logic holds each code for 16 decisions.
XM3 pa2 pre mid vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u  $ near threshold at mid-supply at ss -40 C, so wide enough to settle a 1 V start within the precharge
XM4 pa2 pre_n mid vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u  $ pairs with the NMOS around mid-supply
XM7 pb2 pre mid vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u  $ same as pa2
XM8 pb2 pre_n mid vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u  $ same as pa2

* STRONGARM LATCH
XM9 tail ck vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u  $ clocked tail, no static current
XM10 x1 pa2 tail vss sg13_lv_nmos w=8u l=0.5u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u  $ wide for gain over the latch mismatch, 4 um2
XM11 x2 pb2 tail vss sg13_lv_nmos w=8u l=0.5u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u  $ matched to XM10
XM12 o1 o2 x1 vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ long regenerative pair for lower mismatch
XM13 o2 o1 x2 vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ matched to XM12
XM14 o1 o2 vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ long regenerative pair
XM15 o2 o1 vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ matched to XM14
XM16 o1 ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ reset, minimum load on the outputs
XM17 o2 ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ reset
XM18 x1 ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ reset of the inner nodes removes memory
XM19 x2 ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ reset of the inner nodes
XCW9 o1 vss cparasitic c=1f
XCW10 o2 vss cparasitic c=1f
XCW11 x1 vss cparasitic c=0.5f
XCW12 x2 vss cparasitic c=0.5f

* OUTPUT LATCH
* Equal inverters take the latch's state-dependent load off the regenerating nodes.
XS1 set o1 vdd vss sg13g2_inv_1
XS2 reset o2 vdd vss sg13g2_inv_1
XQ q reset q_n vdd vss sg13g2_nor2_1
XQN q_n set q vdd vss sg13g2_nor2_1
XOUT duty_high q vdd vss sg13g2_buf_1
.ends sensor
