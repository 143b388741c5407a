.subckt pfd vdd vss ref fb up up_b dn dn_b

* DETECTOR FLOPS
XTIE one vdd vss sg13g2_tiehi $ kit tie cell, holds both D inputs high
XFU qu qu_n ref one rst_b vdd vss sg13g2_dfrbp_1 $ kit flop, same cell as XFD for equal clock-to-Q
XFD qd qd_n fb one rst_b vdd vss sg13g2_dfrbp_1 $ kit flop, same cell as XFU for equal clock-to-Q

* RESET PATH
* The longest kit delay gate sets the up and down overlap to 1.09 ns at ss, 0.75 ns at tt
* and 0.54 ns at ff, so both pump sources are fully on before reset at every corner.
XAND both_b qu qd vdd vss sg13g2_nand2_1 $ kit nand, drives one delay gate
XDLY rst_b both_b vdd vss sg13g2_dlygate4sd3_1 $ kit delay gate, overlap 1.09 ns at ss

* UP OUTPUTS
* Both up drivers fall fast and rise slowly, so the pump's pmos steering pair is never
* off at once. A break in either edge parks source charge on su and shortens the pulse.
XIU1 qu_i qu vdd vss sg13g2_inv_1 $ kit inverter, its delay matched by the pass gate
XTUN qu vdd qu_d vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ always on, sized with XTUP so up_b and dn reach the switches together
XTUP qu vss qu_d vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ twice XTUN
XUPN up qu_i vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u $ strong pull-down, fast fall
XUPP up qu_i vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u $ weak pull-up, slow rise
XUBN up_b qu_d vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u $ strong pull-down, fast fall
XUBP up_b qu_d vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u $ weak pull-up, slow rise

* DOWN OUTPUTS
* Mirror image of the up drivers: fast rise, slow fall, for the nmos steering pair.
XID1 qd_i qd vdd vss sg13g2_inv_1 $ kit inverter, its delay matched by the pass gate
XTDN qd vdd qd_d vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ always on, sized with XTDP so up_b and dn reach the switches together
XTDP qd vss qd_d vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ twice XTDN
XDNP dn qd_i vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ strong pull-up, fast rise
XDNN dn qd_i vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u $ weak pull-down, slow fall
XDBP dn_b qd_d vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ strong pull-up, fast rise
XDBN dn_b qd_d vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u $ weak pull-down, slow fall

* WIRE LOADS
XCW1 qu vss cparasitic c=2f
XCW2 qd vss cparasitic c=2f
XCW3 both_b vss cparasitic c=1f
XCW4 rst_b vss cparasitic c=3f
XCW5 qu_i vss cparasitic c=1f
XCW6 qd_i vss cparasitic c=1f
XCW7 qu_d vss cparasitic c=1f
XCW8 qd_d vss cparasitic c=1f

.ends pfd
