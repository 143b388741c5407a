.subckt vwin vdd vss vctrl clk ibias vctrl_low vctrl_high

* THRESHOLD LADDER
XR1 vdd tap_high vss rppd w=0.5u l=115u b=0  $ 60 kOhm, 6.7 uA down the ladder
XR2 tap_high tap_low vss rppd w=0.5u l=115u b=0  $ equal legs set vdd/3 and 2*vdd/3
XR3 tap_low vss vss rppd w=0.5u l=115u b=0  $ equal legs
XCH tap_high vss cap_cmim w=18u l=18u  $ 0.5 pF holds the tap against residual kickback
XCL tap_low vss cap_cmim w=18u l=18u  $ 0.5 pF holds the tap against residual kickback
XCW1 tap_high vss cparasitic c=2f
XCW2 tap_low vss cparasitic c=2f

* PREAMPLIFIERS
* A gain of about 5 ahead of each latch divides the latch's mismatch and keeps its kickback
* off the taps and off vctrl, which hold charge between decisions. The lower one has a PMOS
* pair because at 0.40 V an NMOS pair has almost no overdrive at ff and -40 C.
XM1 tail_ph ibias vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ half the bias diode's width, 5 uA
XM2 a_vctrl vctrl tail_ph vss sg13_lv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u  $ 4 um2 pair, offset near 3 mV rms
XM3 a_tap tap_high tail_ph vss sg13_lv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u  $ matched to XM2
XRA1 vdd a_vctrl vss rppd w=0.5u l=154u b=0  $ 80 kOhm, 0.2 V drop, gain about 5
XRA2 vdd a_tap vss rppd w=0.5u l=154u b=0  $ matched to XRA1
XM4 pbias ibias vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ 5 uA into the pmos bias diode
XM5 pbias pbias vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u  $ pmos bias diode
XM6 tail_pl pbias vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u  $ copies 5 uA into the pmos pair
XM7 b_vctrl vctrl tail_pl vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u  $ 8 um2 pair, offset near 1 mV rms
XM8 b_tap tap_low tail_pl vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u  $ matched to XM7
XRB1 b_vctrl vss vss rppd w=0.5u l=154u b=0  $ 80 kOhm, outputs near 0.2 V suit the pmos latch
XRB2 b_tap vss vss rppd w=0.5u l=154u b=0  $ matched to XRB1
XCW9 a_vctrl vss cparasitic c=2f
XCW10 a_tap vss cparasitic c=2f
XCW11 b_vctrl vss cparasitic c=2f
XCW12 b_tap vss cparasitic c=2f
XCW13 tail_ph vss cparasitic c=1f
XCW14 tail_pl vss cparasitic c=1f
XCW15 pbias vss cparasitic c=1f

* CLOCK
XCK ck clk vdd vss sg13g2_buf_1
XCKN ck_n ck vdd vss sg13g2_inv_1
XCW3 ck vss cparasitic c=2f
XCW4 ck_n vss cparasitic c=2f

* UPPER COMPARATOR
XM9 tail_h ck vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u  $ clocked tail, no static current
XM10 x1 a_tap tail_h vss sg13_lv_nmos w=8u l=0.5u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u  $ wide for gain over the latch mismatch
XM11 x2 a_vctrl tail_h vss sg13_lv_nmos w=8u l=0.5u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u  $ matched to XM10
XM12 o1 o2 x1 vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ long regenerative pair for lower mismatch
XM13 o2 o1 x2 vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ matched to XM12
XM14 o1 o2 vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ long regenerative pair
XM15 o2 o1 vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ matched to XM14
XM16 o1 ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ reset
XM17 o2 ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ reset
XM18 x1 ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ reset of the inner nodes removes memory
XM19 x2 ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ reset of the inner nodes
XCW5 o1 vss cparasitic c=1f
XCW6 o2 vss cparasitic c=1f
* Equal inverters take the latch's state-dependent load off the regenerating nodes,
* where it would show up as several millivolts of hysteresis.
XSH1 set_high o1 vdd vss sg13g2_inv_1
XSH2 reset_high o2 vdd vss sg13g2_inv_1
XQH q_high reset_high q_high_n vdd vss sg13g2_nor2_1
XQHN q_high_n set_high q_high vdd vss sg13g2_nor2_1
XOH vctrl_high q_high vdd vss sg13g2_buf_1

* LOWER COMPARATOR
* The lower latch is PMOS because its preamplifier's outputs sit near 0.2 V.
XM20 tail_l ck_n vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u  $ clocked tail, no static current
XM21 y1 b_vctrl tail_l vdd sg13_lv_pmos w=8u l=0.5u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u  $ wide for gain over the latch mismatch
XM22 y2 b_tap tail_l vdd sg13_lv_pmos w=8u l=0.5u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u  $ matched to XM21
XM23 p1 p2 y1 vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ long regenerative pair
XM24 p2 p1 y2 vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ matched to XM23
XM25 p1 p2 vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ long regenerative pair
XM26 p2 p1 vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ matched to XM25
XM27 p1 ck_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ reset
XM28 p2 ck_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ reset
XM29 y1 ck_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ reset of the inner nodes removes memory
XM30 y2 ck_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ reset of the inner nodes
XCW7 p1 vss cparasitic c=1f
XCW8 p2 vss cparasitic c=1f
XSL1 reset_low_n p1 vdd vss sg13g2_inv_1
XSL2 set_low_n p2 vdd vss sg13g2_inv_1
XQL q_low set_low_n q_low_n vdd vss sg13g2_nand2_1
XQLN q_low_n reset_low_n q_low vdd vss sg13g2_nand2_1
XOL vctrl_low q_low vdd vss sg13g2_buf_1
.ends vwin
