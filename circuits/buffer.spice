.subckt buffer vdd vss in trim0 trim1 trim2 trim3 clk_en clk_out clk_out_b clk_fb

* INPUT STAGES
XM1 n1 in vss vss sg13_lv_nmos w=1.4u l=0.13u ng=1 as=0.406p ad=0.406p ps=3.38u pd=3.38u  $ about one sg13g2_inv_2 of gate, light load on the ring
XM2 n1 in vdd vdd sg13_lv_pmos w=2.2u l=0.13u ng=1 as=0.638p ad=0.638p ps=4.98u pd=4.98u  $ beta 1.6 for a centred threshold
XM3 clk_int n1 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u  $ fanout 2, drives the tap, the gate and the sync flop
XM4 clk_int n1 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=1 as=1.392p ad=1.392p ps=10.18u pd=10.18u  $ beta 1.6
XCW1 n1 vss cparasitic c=2f
XCW2 clk_int vss cparasitic c=4f

* FEEDBACK TAP
XM5 fb1 clk_int vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ small tap keeps the divider off the main path
XM6 fb1 clk_int vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.464p ad=0.464p ps=3.78u pd=3.78u  $ beta 1.6
XM7 clk_fb fb1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u  $ about 40 ps edges into the TSPC cell and its wire
XM8 clk_fb fb1 vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=1 as=0.928p ad=0.928p ps=6.98u pd=6.98u  $ beta 1.6
XCW3 fb1 vss cparasitic c=1f

* GLITCH-FREE GATE
* The flop takes clk_en on the rising edge and the gate's latch passes it only while clk_int is low,
* so the gated clock can only start or stop in its low phase.
* clk_en also drives the flop's reset, so a flop that powers up set is cleared while clk_en is low.
* The reset acts only toward off, and the latch still holds through a high phase.
XSYNC en_sync en_sync_n clk_int clk_en clk_en vdd vss sg13g2_dfrbp_1
XGATE gated clk_int en_sync vdd vss sg13g2_lgcp_1
XCW4 gated vss cparasitic c=2f

* TRIM OFFSET
* The offset takes the trim's delay at mid-code off the other edge. It is split over two nodes
* so that neither is left short of full swing within a half period at ss.
XM9 gated_n gated vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u  $ strong pull-up, the rising edge carries no offset
XM10 gated_dn gated vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u  $ wide, so the resistor sets the falling edge
XR1 gated_dn gated_n vss rppd w=0.5u l=4.6u b=0  $ 2.5 kOhm, the same kind of resistor as the trim stages, so the offset tracks them over corners
XCO1 gated_n vss cap_cmim w=3.5u l=3.5u  $ half the offset, puts 50 % near code 8 at tt
XCW5 gated_n vss cparasitic c=1f
XM11 held gated_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u  $ strong pull-down, the falling edge carries no offset
XM12 held_up gated_n vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u  $ wide, so the resistor sets the rising edge
XR2 held_up held vss rppd w=0.5u l=4.6u b=0  $ 2.5 kOhm, same as XR1
XCO2 held vss cap_cmim w=3.5u l=3.5u  $ other half of the offset
XCW6 held vss cparasitic c=1f

* DUTY TRIM
* Each trim node rises through a resistor and falls through a wide NMOS, so added load delays
* mainly the rising edge. Kit resistors set that delay rather than a weak PMOS, which keeps the
* step within about 0.4 to 0.8 % from ff to ss. Bit 3 sits on its own node ahead of the other
* three, because fifteen units on one node would not settle within a half period at ss.
XI0 trim0_n trim0 vdd vss sg13g2_inv_1
XI1 trim1_n trim1 vdd vss sg13g2_inv_1
XI2 trim2_n trim2 vdd vss sg13g2_inv_1
XI3 trim3_n trim3 vdd vss sg13g2_inv_1

* coarse node, bit 3
XM13 coarse held vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u  $ strong pull-down keeps the falling edge short
XM14 coarse_up held vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u  $ wide, so the resistor sets the rising edge
XR3 coarse_up coarse vss rppd w=0.5u l=4.55u b=0  $ 2.5 kOhm, longer than XR4 because the lighter fixed load here makes each unit worth less, sized for bit 3 equal to eight fine steps
XCW7 coarse vss cparasitic c=2f
XM15 coarse trim3 sw3 vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.696p ad=0.696p ps=5.38u pd=5.38u  $ eight unit switches
XM16 coarse trim3_n sw3 vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.696p ad=0.696p ps=5.38u pd=5.38u  $ eight unit switches
XC3 sw3 vss cap_cmim w=3.88u l=3.88u  $ eight units
XM17 coarse_n coarse vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ restores the edge between the two trim nodes
XM18 coarse_n coarse vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u  $ beta 2
XCW8 coarse_n vss cparasitic c=1f

* fine node, bits 0 to 2
XM19 slow coarse_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u  $ strong pull-down keeps the falling edge short
XM20 slow_up coarse_n vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u  $ wide, so the resistor sets the rising edge
XR4 slow_up slow vss rppd w=0.5u l=2.8u b=0  $ 1.6 kOhm, about 6 ps a unit at tt
XCW9 slow vss cparasitic c=2f
XM21 slow trim0 sw0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ unit switch, scaled with its load
XM22 slow trim0_n sw0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ unit switch
XC0 sw0 vss cap_cmim w=1.37u l=1.37u  $ unit load, about 2.8 fF
XM23 slow trim1 sw1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u  $ two unit switches
XM24 slow trim1_n sw1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u  $ two unit switches
XC1 sw1 vss cap_cmim w=1.94u l=1.94u  $ two units
XM25 slow trim2 sw2 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u  $ four unit switches
XM26 slow trim2_n sw2 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u  $ four unit switches
XC2 sw2 vss cap_cmim w=2.74u l=2.74u  $ four units

* unused loads
* Each unused load is pulled to vss rather than left floating, which also keeps the
* operating point solvable at -40 C where the switches' leakage is almost nil.
XM27 sw0 trim0_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ minimum, only holds the unit load at vss
XM28 sw1 trim1_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ minimum, only holds the load at vss
XM29 sw2 trim2_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ minimum, only holds the load at vss
XM30 sw3 trim3_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ minimum, only holds the load at vss

* TRUE OUTPUT
XM31 rise slow vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ same input as the complement path
XM32 rise slow vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u  $ beta 2
XM33 pre_out rise vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u  $ fanout 2
XM34 pre_out rise vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u  $ beta 2
XM35 clk_out pre_out vss vss sg13_lv_nmos w=7u l=0.13u ng=1 as=2.03p ad=2.03p ps=14.58u pd=14.58u  $ 75 ps edges, 20 to 80 %, into 200 fF
XM36 clk_out pre_out vdd vdd sg13_lv_pmos w=18u l=0.13u ng=1 as=5.22p ad=5.22p ps=36.58u pd=36.58u  $ beta 2.6 evens the two edges into 200 fF
XCW10 rise vss cparasitic c=1f
XCW11 pre_out vss cparasitic c=2f

* COMPLEMENT OUTPUT
XM37 pre_out_b slow vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u  $ fanout matches the true path's last driver
XM38 pre_out_b slow vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u  $ beta 2
XM39 clk_out_b pre_out_b vss vss sg13_lv_nmos w=7u l=0.13u ng=1 as=2.03p ad=2.03p ps=14.58u pd=14.58u  $ same drive as clk_out
XM40 clk_out_b pre_out_b vdd vdd sg13_lv_pmos w=18u l=0.13u ng=1 as=5.22p ad=5.22p ps=36.58u pd=36.58u  $ beta 2.6, same as clk_out
XCW12 pre_out_b vss cparasitic c=2f
.ends buffer
