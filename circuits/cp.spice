.subckt cp vdd vss icp_ref up up_b dn dn_b en vctrl

* ENABLE
XMEP en_b en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ minimum, static control
XMEN en_b en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum, static control

* REFERENCE MIRROR
XMNR icp_ref icp_ref vss vss sg13_lv_nmos w=8u l=2u ng=1 m=2 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ diode for the 10 uA icp_ref, long l against DIBL

* SOURCES
XMND down_source icp_ref vss vss sg13_lv_nmos w=7.4u l=2u ng=1 m=2 as=2.146p ad=2.146p ps=15.38u pd=15.38u $ 8 % narrower than XMNR, DIBL at its 0.53 V drain restores 10 uA at vctrl 0.6 V
XMPU up_source vgu vdd vdd sg13_lv_pmos w=10u l=1u ng=1 m=2 as=2.9p ad=2.9p ps=20.58u pd=20.58u $ 10 uA within 0.25 V at vctrl 0.85 V on 1.14 V

* SOURCE ROUTING
* While disabled, both sources keep running into vdump past the steering pairs, so the
* replica loop holds its operating point. A loop that sat at a rail would need about 1 us
* to recover after release. The floating steering pairs only swap charge between vctrl
* and vdump, which the loop holds equal.
XSDS sd en down_source vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ about 2.5 kOhm with body effect, 25 mV at 10 uA
XSDE vdump en_b down_source vss sg13_lv_nmos w=1u l=0.25u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ matches XSDD, so down_source keeps its enabled level
XSUS su en_b up_source vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ about 2 kOhm with body effect, 20 mV at 10 uA
XSUE vdump en up_source vdd sg13_lv_pmos w=2u l=0.25u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ matches XSUD, so up_source keeps its enabled level

* DOWN SWITCHES
XSDM vctrl dn sd vss sg13_lv_nmos w=1u l=0.25u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ l=0.25u halves the threshold spread, which costs 1 ps per mV
XSDD vdump dn_b sd vss sg13_lv_nmos w=1u l=0.25u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ matches XSDM

* UP SWITCHES
XSUM vctrl up_b su vdd sg13_lv_pmos w=2u l=0.25u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ twice XSDM for the weaker pmos
XSUD vdump up su vdd sg13_lv_pmos w=2u l=0.25u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ matches XSUM

* UP-SOURCE GATE
XRZ vgu ncomp vss rppd w=1u l=66u b=0 $ 17 kOhm, zero near 2.3 MHz with XCC
XCC ncomp vdd cap_cmim w=52u l=52u $ 4 pF, 14 times the vgu gate load for a wide pole split

* REPLICA AMPLIFIER BIAS
XMNT1 ntn icp_ref vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ half unit, 2.5 uA tail of the nmos pair
XMNT2 vbpa icp_ref vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ half unit, 2.5 uA into the pmos tail diode
XMPB vbpa vbpa vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ tail diode, 2.5 uA
XMPT ntp vbpa vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ 2.5 uA tail of the pmos pair

* REPLICA AMPLIFIER
* The dump node is the replica branch. Idle up and down currents meet there, and the
* amplifier moves vgu until vdump sits at vctrl, so up equals down at the present vctrl
* and the sources see no step when they are steered. Every mV of vdump offset costs
* about 1.3 ps of static phase error.
* Two pairs in parallel cover 0.35 to 0.85 V on 1.14 V. The pmos pair works into its
* own diodes because vgu sits too high for its drains at low vctrl.
XMA1 na1 vdump ntn vss sg13_lv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ weak inversion, on from vctrl 0.45 V
XMA2 vgu vctrl ntn vss sg13_lv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ weak inversion, on from vctrl 0.45 V
XMA3 na1 na1 vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ mirror load, 1.25 uA, na1 near vgu
XMA4 vgu na1 vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ mirror load, 1.25 uA
XMB1 nb1 vdump ntp vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ weak inversion, on up to vctrl 0.6 V
XMB2 nb2 vctrl ntp vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ weak inversion, on up to vctrl 0.6 V
XMB3 nb1 nb1 vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ diode, 1.25 uA, keeps the pair drains low
XMB5 nb2 nb2 vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ diode, 1.25 uA, keeps the pair drains low
XMB4 vgu nb1 vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ copy of XMB3 into vgu
XMB6 pb nb2 vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ copy of XMB5
XMB7 pb pb vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ diode, 1.25 uA
XMB8 vgu pb vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ copy of XMB7 into vgu
XCD vdump vss cap_cmim w=36u l=36u $ 2 pF, dominant pole of the replica loop, holds vdump through a skewed cycle

* WIRE LOADS
XCW1 su vss cparasitic c=3f
XCW2 sd vss cparasitic c=3f
XCW3 vdump vss cparasitic c=4f
XCW4 vgu vss cparasitic c=4f
XCW5 icp_ref vss cparasitic c=4f
XCW6 ntn vss cparasitic c=1f
XCW7 ntp vss cparasitic c=1f
XCW8 na1 vss cparasitic c=1f
XCW9 nb1 vss cparasitic c=1f
XCW10 nb2 vss cparasitic c=1f
XCW11 pb vss cparasitic c=1f
XCW12 ncomp vss cparasitic c=2f
XCW13 up_source vss cparasitic c=2f
XCW14 down_source vss cparasitic c=2f

.ends cp
