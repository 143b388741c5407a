.subckt divider vdd vss clk m0 m1 m2 m3 m4 out

* MODULUS RETIMING
* The bits are taken on a copy of out's rising edge, and every cell reads its p later in that
* period, at least two clk cycles on. mod1 carries only the first cell and the tap buffer, because
* its fall must reach the first cell within one clk period.
XTIE hi vdd vss sg13g2_tiehi
XTAP tap mod1 vdd vss sg13g2_buf_2
XRCK rclk tap vdd vss sg13g2_buf_2
XEXT ext2 m3 m4 vdd vss sg13g2_or2_1
XF0 p0 rclk m0 hi vdd vss sg13g2_dfrbpq_1
XF1 p1 rclk m1 hi vdd vss sg13g2_dfrbpq_1
XF2 p2 rclk m2 hi vdd vss sg13g2_dfrbpq_1
XF3 p3 rclk m3 hi vdd vss sg13g2_dfrbpq_1
XF4 en3 en3_n rclk m4 hi vdd vss sg13g2_dfrbp_1
XF5 en2 en2_n rclk ext2 hi vdd vss sg13g2_dfrbp_1

* CELL CHAIN
* An unused upper cell loses its clock while that clock is low, which freezes it with mod_out high,
* the state the running chain leaves it in at out's rising edge, so it rejoins with a correct first
* period. The or gates keep the chain running if a cell powers up frozen with mod_out low.
X0 vdd vss clk p0 mod1 mod0 q0 div23_tspc
X1 vdd vss q0 p1 mod_in1 mod1 q1 div23
XG2 clk2 q1 en2 vdd vss sg13g2_and2_1
XE2 mod_in1 mod2 en2_n vdd vss sg13g2_or2_1
X2 vdd vss clk2 p2 mod_in2 mod2 q2 div23
XG3 clk3 q2 en3 vdd vss sg13g2_and2_1
XE3 mod_in2 mod3 en3_n vdd vss sg13g2_or2_1
X3 vdd vss clk3 p3 hi mod3 q3 div23

* OUTPUT
XOUT out tap vdd vss sg13g2_buf_4

* WIRE LOADS
XCW1 q0 vss cparasitic c=3f
XCW2 mod1 vss cparasitic c=3f
XCW3 rclk vss cparasitic c=5f
XCW22 tap vss cparasitic c=2f
XCW4 q1 vss cparasitic c=2f
XCW5 clk2 vss cparasitic c=2f
XCW6 q2 vss cparasitic c=2f
XCW7 clk3 vss cparasitic c=2f
XCW8 mod_in1 vss cparasitic c=2f
XCW9 mod_in2 vss cparasitic c=2f
XCW10 mod2 vss cparasitic c=2f
XCW11 mod3 vss cparasitic c=2f
XCW12 mod0 vss cparasitic c=1f
XCW13 q3 vss cparasitic c=1f
XCW14 p0 vss cparasitic c=2f
XCW15 p1 vss cparasitic c=2f
XCW16 p2 vss cparasitic c=3f
XCW17 p3 vss cparasitic c=4f
XCW18 en2 vss cparasitic c=2f
XCW19 en3 vss cparasitic c=3f
XCW20 en2_n vss cparasitic c=2f
XCW21 en3_n vss cparasitic c=3f
.ends divider
