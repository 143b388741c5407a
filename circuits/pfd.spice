.subckt pfd vdd vss ref fb up up_b dn dn_b

* RESET PATH
* The longest kit delay gate sets the up and down overlap, so both pump sources are fully on
* before reset at every corner. One inverter drives the reset into both halves, so its own
* spread moves both pulse ends together.
XAND both_b qu qd vdd vss sg13g2_nand2_1 $ kit nand, drives one delay gate
XDLY rst_b both_b vdd vss sg13g2_dlygate4sd3_1 $ kit delay gate, sets the overlap
XRN rst rst_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ shared by both halves, drives four 2 um gates
XRP rst rst_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ twice XRN

* UP FLOP
* Precharged flop with its D input tied high. xu follows rst_b while ref is low, and the
* rising ref edge discharges yu through XUN2 and XUN3 in a single stage. The clocked and
* reset devices are 2 um wide, three to five times the kit flop's, because their threshold
* spread sets the difference in clock-to-output and reset-to-output delay between the halves.
XUP1 xu_s rst vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ released by reset, matched to XDP1
XUP2 xu ref xu_s vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ arms xu while ref is low, matched to XDP2
XUN1 xu rst vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ clears xu, start of the reset path, matched to XDN1
XUN2 yu ref yu_s vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ clocked discharge, sets clock-to-output, matched to XDN2
XUN3 yu_s xu vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ armed by xu, in series with XUN2
XUP3 yu xu vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ lifts yu once xu clears, end of the reset path
XUQN qu yu vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u $ output stage, drives the nand, inverter and pass gate
XUQP qu yu vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u $ twice XUQN

* UP KEEPERS
* Both flop nodes float for up to half a reference period during frequency acquisition, so weak
* long keepers hold them. Each keeper has about a twentieth of the strength of the device it fights.
XUKN yu qu vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ holds yu low while qu is high
XUKP yu qu vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ holds yu high while qu is low
XUXN xu_k xu vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ senses xu for its keeper
XUXP xu_k xu vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ twice XUXN
XUKN2 xu xu_k vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ holds xu low after reset while ref is high
XUKP2 xu xu_k vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ holds xu high while ref is high and no reset

* DOWN FLOP
* Same devices as the up flop, clocked by fb.
XDP1 xd_s rst vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ matched to XUP1
XDP2 xd fb xd_s vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ matched to XUP2
XDN1 xd rst vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ matched to XUN1
XDN2 yd fb yd_s vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ matched to XUN2
XDN3 yd_s xd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ matched to XUN3
XDP3 yd xd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ matched to XUP3
XDQN qd yd vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u $ matched to XUQN
XDQP qd yd vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u $ matched to XUQP

* DOWN KEEPERS
XDKN yd qd vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ matched to XUKN
XDKP yd qd vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ matched to XUKP
XDXN xd_k xd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ matched to XUXN
XDXP xd_k xd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ matched to XUXP
XDKN2 xd xd_k vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ matched to XUKN2
XDKP2 xd xd_k vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ matched to XUKP2

* UP OUTPUTS
* Both up drivers fall fast and rise slowly, so the pump's pmos steering pair is never
* off at once. A break in either edge parks source charge on su and shortens the pulse.
* XUBP and XDNN set how long each source keeps charging vctrl after reset. They are sized so
* the pump's offset at ss and -40 C, otherwise 32 ps on the down side, sits near 15 ps, which
* moves the hot corners up by 10 to 20 ps.
XIU1 qu_i qu vdd vss sg13g2_inv_1 $ kit inverter, its delay matched by the pass gate
XTUN qu vdd qu_d vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ always on, sized with XTUP so up_b and dn reach the switches together
XTUP qu vss qu_d vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ twice XTUN
XUPN up qu_i vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u $ strong pull-down, fast fall
XUPP up qu_i vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u $ weak pull-up, slow rise
XUBN up_b qu_d vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u $ strong pull-down, fast fall
XUBP up_b qu_d vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ weak pull-up, slow rise, trims the cold offset with XDNN

* DOWN OUTPUTS
* Mirror image of the up drivers: fast rise, slow fall, for the nmos steering pair.
XID1 qd_i qd vdd vss sg13g2_inv_1 $ kit inverter, its delay matched by the pass gate
XTDN qd vdd qd_d vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ always on, sized with XTDP so up_b and dn reach the switches together
XTDP qd vss qd_d vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ twice XTDN
XDNP dn qd_i vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ strong pull-up, fast rise
XDNN dn qd_i vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u $ weak pull-down, still slower than XDNP, trims the cold offset with XUBP
XDBP dn_b qd_d vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ strong pull-up, fast rise
XDBN dn_b qd_d vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u $ weak pull-down, slow fall

* WIRE LOADS
XCW1 qu vss cparasitic c=2f
XCW2 qd vss cparasitic c=2f
XCW3 both_b vss cparasitic c=1f
XCW4 rst_b vss cparasitic c=1f
XCW5 qu_i vss cparasitic c=1f
XCW6 qd_i vss cparasitic c=1f
XCW7 qu_d vss cparasitic c=1f
XCW8 qd_d vss cparasitic c=1f
XCW9 rst vss cparasitic c=3f
XCW10 xu vss cparasitic c=1f
XCW11 xd vss cparasitic c=1f
XCW12 yu vss cparasitic c=1f
XCW13 yd vss cparasitic c=1f
XCW14 xu_s vss cparasitic c=0.5f
XCW15 xd_s vss cparasitic c=0.5f
XCW16 yu_s vss cparasitic c=0.5f
XCW17 yd_s vss cparasitic c=0.5f
XCW18 xu_k vss cparasitic c=0.5f
XCW19 xd_k vss cparasitic c=0.5f

.ends pfd
