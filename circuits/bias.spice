.subckt bias vdd vss en icp_ref ibias_vco ibias_aux

* ENABLE
XMEP en_b en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ static control only
XMEN en_b en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ static control only

* BETA MULTIPLIER
XMP1 vbn vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ unit mirror, 10 uA at Vsd near 0.6 V
XMP2 vbp vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ unit diode, long l for mirror accuracy
XMN1 vbn vbn vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ unit, same size as the aux diode
XMN2 vbp vbn nsrc vss sg13_lv_nmos w=2u l=1u ng=1 m=4 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ 4x unit, K=4 sets the current with XRS
XRS nsrc vss vss rppd w=1u l=38u b=0 $ about 10 kOhm, 10 uA at K=4

* START-UP
XMSU st en_b vdd vdd sg13_lv_pmos w=0.3u l=10u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ weak pull-up, under 0.5 uA
XMSD st vbn vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ overpowers the pull-up once vbn rises
XMSE st en_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ holds start-up off while disabled
XMSI vbp st vbn vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ kick from vbp into vbn, a few uA

* SHUTDOWN
XMDP vbp en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ off-state pull, no drive needed
XMDN vbn en_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ off-state pull, no drive needed
XMDG vgp en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ off-state pull, no drive needed

* BIAS OUTPUTS
XMPV ibias_vco vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=2 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ 2x unit, 20 uA into the ring diode
XMPA ibias_aux vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ unit, 10 uA
XMNA ibias_aux ibias_aux vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ aux diode, mirrored 1:1 by vwin and sensor

* PUMP REFERENCE DIVIDER
XRD1 vdd ndiv vss rppd w=1u l=157u b=0 $ unit of Rref, upper third
XRD2 ndiv vref vss rppd w=1u l=157u b=0 $ unit of Rref, middle third
XRD3 vref ndivl vss rppd w=1u l=157u b=0 $ unit of Rref, vref at vdd/3
XMDS ndivl en vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ about 0.3 kOhm, 0.2 % of the string

* PUMP REFERENCE AMPLIFIER
* The input pair's wells stay on vdd. With the wells on ntail, a disabled amplifier
* forward-biases the vgp drain junction and leaks about 5 uA.
XMT ntail vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ unit, 10 uA tail
XMI1 vgp vref ntail vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ wide and long for low offset
XMI2 nmir xref ntail vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ wide and long for low offset
XML1 nmir nmir vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ long load, 5 uA
XML2 vgp nmir vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ long load, 5 uA
XCC vdd vgp cap_cmim w=30u l=30u $ 1.35 pF, dominant pole ahead of the xref pole

* PUMP REFERENCE CURRENT
* Three quarters of icp_ref come from the beta multiplier, whose current rises at the slow hot
* corner and falls at the fast cold one, against the ring's Kvco/f which does the opposite.
* The vdd/3 share over Rref keeps part of Icp x R tied to the filter's resistor.
XMR xref vgp vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ 10 uA into Rref, long l for matching
XRR xref vss vss rppd w=1u l=157u b=0 $ Rref, vdd/3 over it gives 10 uA
XMO icp_ref vgp vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ a quarter of XMR, 2.5 uA into the pump diode
XMOB icp_ref vbp vdd vdd sg13_lv_pmos w=3u l=1u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u $ three quarters of a beta-multiplier unit, 7.5 uA into the pump diode

* WIRE LOADS
XCW1 vbp vss cparasitic c=6f
XCW2 vbn vss cparasitic c=3f
XCW3 vgp vss cparasitic c=4f
XCW4 xref vss cparasitic c=3f
XCW5 vref vss cparasitic c=2f
XCW6 st vss cparasitic c=1f
XCW7 ntail vss cparasitic c=1f

.ends bias
