.subckt ring vdd vss vctrl ibias band0 band1 band2 band3 band4 band5 en out

* ENABLE AND BAND DECODE
Xen_inv en_b en vdd vss sg13g2_inv_1  $ static, smallest cell
Xrange_inv band5_b band5 vdd vss sg13g2_inv_1  $ static, smallest cell
Xbank_inv0 bank_on0 band0 vdd vss sg13g2_inv_1  $ static, a bit low switches its capacitors in
Xbank_inv1 bank_on1 band1 vdd vss sg13g2_inv_1  $ static, a bit low switches its capacitors in
Xbank_inv2 bank_on2 band2 vdd vss sg13g2_inv_1  $ static, a bit low switches its capacitors in
Xbank_inv3 bank_on3 band3 vdd vss sg13g2_inv_1  $ static, a bit low switches its capacitors in
Xbank_inv4 bank_on4 band4 vdd vss sg13g2_inv_1  $ static, a bit low switches its capacitors in

* V-TO-I
XMref ibias ibias vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u  $ terminates the bias output, the ring draws none of its current
XMvctl vi_d vctrl vi_s vss sg13_lv_nmos w=20u l=0.5u ng=6 as=3.867p ad=2.9p ps=8.407u pd=1.74u  $ wide, so the resistor and not vgs sets the slope
XRdeg vi_s vss vss rppd w=0.5u l=26u b=0  $ 13 kOhm, 20 uA at vdd/2, sets Kvco/f near 0.3 /V
XRfix pvco_r vss vss rppd w=0.5u l=68u b=0  $ 35 kOhm from pvco, 18 uA, also starts the diode
XMfix_en pvco en pvco_r vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u  $ switch, 1 % of XRfix
XMboost vb_d vctrl vb_s vss sg13_lv_nmos w=24u l=0.5u ng=6 as=4.64p ad=3.48p ps=9.74u pd=1.74u  $ extra slope while band5 is high, wide so that XRboost sets it, 6 fingers so that the pvco pad of XMboost_en leaves no notch beside a pmos pad on its Metal3 track
XRboost vb_s vss vss rppd w=0.5u l=54u b=0  $ 27 kOhm, half the slope of XMvctl's branch, which brings the upper half's Kvco/f down to the lower half's at the window bottom and leaves 3 % band overlap at ss
XMboost_en pvco band5 vb_d vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.45p ad=1.45p ps=10.58u pd=10.58u  $ switch, 1 % of XRboost
XMvctl_en pvco en vi_d vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u  $ switch, small against XRdeg
XMdio_a pvco pvco vdd vdd sg13_lv_pmos w=21.9u l=0.26u ng=6 as=4.234p ad=3.176p ps=9.04u pd=1.74u  $ diode, alone while band5 is high, wide enough that the stages stay starved at the top of the window and f_max holds with the boost
XMdio_b pvco range_gate vdd vdd sg13_lv_pmos w=26.2u l=0.26u ng=6 as=5.065p ad=3.799p ps=10.473u pd=1.74u  $ second diode, parked by band5 for 2.2x stage current, the pair's sum held for the lower half
XMrange_on range_gate band5 pvco vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ gate switch, carries no current
XMrange_off range_gate band5_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ gate switch, carries no current
XMcopy ngate pvco vdd vdd sg13_lv_pmos w=12u l=0.26u ng=4 as=2.61p ad=1.74p ps=7.16u pd=1.16u  $ a quarter of the lower-half diode, sized with XMndio for equal stage currents
XMndio ngate ngate vss vss sg13_lv_nmos w=6u l=0.26u ng=2 as=1.74p ad=0.87p ps=6.58u pd=0.58u  $ one eighth of a stage sink, so the copy branch costs half as much

* TEMPERATURE BALANCE
* About four fifths of the diode current is vgs/R from XRct, which falls with temperature.
* It offsets the rise of the vctrl branches and of the stages' own speed when hot. The beta
* multiplier's current rises about 0.4 %/K, so none of it reaches the diode.
XMct_p ct_g pvco vdd vdd sg13_lv_pmos w=1.5u l=0.26u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u  $ 10 uA into XMct1, follows the diode
XMct_pb ct_g range_gate vdd vdd sg13_lv_pmos w=1.5u l=0.26u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u  $ second half, parked by band5 so that XMct1 keeps about the same current in both halves
XMct1 ct_g ct_s vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u  $ near weak inversion, 0.35 V vgs at 25 C
XMct2 ct_d ct_g ct_s vss sg13_lv_nmos w=24u l=0.5u ng=6 as=4.64p ad=3.48p ps=9.74u pd=1.74u  $ follower, carries the 140 uA, wide for headroom under pvco at ss
XRct ct_s vss vss rppd w=0.5u l=4.6u b=0  $ 2.5 kOhm, 140 uA at 25 C
XMct_en pvco en ct_d vss sg13_lv_nmos w=12u l=0.13u ng=2 as=3.48p ad=1.74p ps=12.58u pd=0.58u  $ switch, small against XRct
XMct_off ct_g en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ static pull, no drive needed

* SHUTDOWN
XMoff_p pvco en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ static pull, no drive needed
XMoff_n ngate en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ static pull, no drive needed

* BANK PLATES
* While its bit is high, a unit's bottom plate is tied to its own stage node through XMpl, which
* conducts in the low part of each cycle. The plate then follows the node inside the rails, with
* no swing across the unit, so no junction turns on and the pull carries almost no current. A
* floating plate was pumped below vss on every falling edge and crept for microseconds, and a
* pull to a fixed mid-supply level rectified the swing and lifted the plate above vdd.

* STAGE 1
XMps1 ps1 pvco vdd vdd sg13_lv_pmos w=96u l=0.26u ng=24 as=15.08p ad=13.92p ps=14.96u pd=6.96u  $ 2x the diode, 4.4x while band5 is high, wide for saturation at ss
XMpw1 n1 n3 ps1 vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=3.48p ad=2.32p ps=9.16u pd=1.16u  $ switch, narrow because its gate is most of the previous stage load
XMnw1 n1 n3 ns1 vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.32p ad=1.16p ps=8.58u pd=0.58u  $ switch, narrow because its gate is most of the previous stage load
XMns1 ns1 ngate vss vss sg13_lv_nmos w=48u l=0.26u ng=12 as=8.12p ad=6.96p ps=11.48u pd=3.48u  $ 8x XMndio, matches the pmos source
XCfix1 n1 vss cap_cmim w=5u l=4.25u  $ 34 fF, holds the step at the top of each half near 3 % and leaves the top band 5 % over 1 GHz at ss -40 C
XCl1_0 n1 bank1_0 cap_cmim w=1.95u l=1.95u m=1  $ lead unit, 1.32 x 4.6 fF, bit 0, makes up its plate wiring and pull
XMb1_0 bank1_0 bank_on0 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u  $ unit switch per unit cap, RC near 11 ps
XMpl1_0 bank1_0 band0 n1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ ties the off plate to n1, smallest so that it adds least to the node
XCb1_1 n1 bank1_1 cap_cmim w=1.7u l=1.7u m=1  $ 1 x 4.6 fF, bit 1
XCl1_1 n1 bank1_1 cap_cmim w=1.85u l=1.85u m=1  $ lead unit, 1.18 x 4.6 fF, makes up the bit's own plate wiring and pull
XMb1_1 bank1_1 bank_on1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u m=2  $ unit switch per unit cap, RC near 11 ps
XMpl1_1 bank1_1 band1 n1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ ties the off plate to n1, smallest so that it adds least to the node
XCb1_2 n1 bank1_2 cap_cmim w=1.7u l=1.7u m=3  $ 3 x 4.6 fF, bit 2
XCl1_2 n1 bank1_2 cap_cmim w=1.85u l=1.85u m=1  $ lead unit, 1.18 x 4.6 fF, makes up the bit's own plate wiring and pull
XMb1_2 bank1_2 bank_on2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u m=4  $ unit switch per unit cap, RC near 11 ps
XMpl1_2 bank1_2 band2 n1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ ties the off plate to n1, smallest so that it adds least to the node
XCb1_3 n1 bank1_3 cap_cmim w=1.7u l=1.7u m=8  $ 8 x 4.6 fF, bit 3
XMb1_3 bank1_3 bank_on3 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u m=8  $ unit switch per unit cap, RC near 11 ps
XMpl1_3 bank1_3 band3 n1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ ties the off plate to n1, smallest so that it adds least to the node
XCb1_4 n1 bank1_4 cap_cmim w=1.7u l=1.7u m=16  $ 16 x 4.6 fF, bit 4
XMb1_4 bank1_4 bank_on4 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u m=16  $ unit switch per unit cap, RC near 11 ps
XMpl1_4 bank1_4 band4 n1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ ties the off plate to n1, smallest so that it adds least to the node
XMhold1 n1 en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ hold, static
XMop1 tap1 n1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u  $ copy of the restoring inverter for equal stage loads
XMon1 tap1 n1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ half the pmos, threshold near vdd/2

* STAGE 2
XMps2 ps2 pvco vdd vdd sg13_lv_pmos w=96u l=0.26u ng=24 as=15.08p ad=13.92p ps=14.96u pd=6.96u  $ 2x the diode, 4.4x while band5 is high, wide for saturation at ss
XMpw2 n2 n1 ps2 vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=3.48p ad=2.32p ps=9.16u pd=1.16u  $ switch, narrow because its gate is most of the previous stage load
XMnw2 n2 n1 ns2 vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.32p ad=1.16p ps=8.58u pd=0.58u  $ switch, narrow because its gate is most of the previous stage load
XMns2 ns2 ngate vss vss sg13_lv_nmos w=48u l=0.26u ng=12 as=8.12p ad=6.96p ps=11.48u pd=3.48u  $ 8x XMndio, matches the pmos source
XCfix2 n2 vss cap_cmim w=5u l=4.25u  $ 34 fF, holds the step at the top of each half near 3 % and leaves the top band 5 % over 1 GHz at ss -40 C
XCl2_0 n2 bank2_0 cap_cmim w=1.95u l=1.95u m=1  $ lead unit, 1.32 x 4.6 fF, bit 0, makes up its plate wiring and pull
XMb2_0 bank2_0 bank_on0 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u  $ unit switch per unit cap, RC near 11 ps
XMpl2_0 bank2_0 band0 n2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ ties the off plate to n2, smallest so that it adds least to the node
XCb2_1 n2 bank2_1 cap_cmim w=1.7u l=1.7u m=1  $ 1 x 4.6 fF, bit 1
XCl2_1 n2 bank2_1 cap_cmim w=1.85u l=1.85u m=1  $ lead unit, 1.18 x 4.6 fF, makes up the bit's own plate wiring and pull
XMb2_1 bank2_1 bank_on1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u m=2  $ unit switch per unit cap, RC near 11 ps
XMpl2_1 bank2_1 band1 n2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ ties the off plate to n2, smallest so that it adds least to the node
XCb2_2 n2 bank2_2 cap_cmim w=1.7u l=1.7u m=3  $ 3 x 4.6 fF, bit 2
XCl2_2 n2 bank2_2 cap_cmim w=1.85u l=1.85u m=1  $ lead unit, 1.18 x 4.6 fF, makes up the bit's own plate wiring and pull
XMb2_2 bank2_2 bank_on2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u m=4  $ unit switch per unit cap, RC near 11 ps
XMpl2_2 bank2_2 band2 n2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ ties the off plate to n2, smallest so that it adds least to the node
XCb2_3 n2 bank2_3 cap_cmim w=1.7u l=1.7u m=8  $ 8 x 4.6 fF, bit 3
XMb2_3 bank2_3 bank_on3 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u m=8  $ unit switch per unit cap, RC near 11 ps
XMpl2_3 bank2_3 band3 n2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ ties the off plate to n2, smallest so that it adds least to the node
XCb2_4 n2 bank2_4 cap_cmim w=1.7u l=1.7u m=16  $ 16 x 4.6 fF, bit 4
XMb2_4 bank2_4 bank_on4 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u m=16  $ unit switch per unit cap, RC near 11 ps
XMpl2_4 bank2_4 band4 n2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ ties the off plate to n2, smallest so that it adds least to the node
XMhold2 n2 en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ hold, static
XMop2 tap2 n2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u  $ copy of the restoring inverter for equal stage loads
XMon2 tap2 n2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ half the pmos, threshold near vdd/2

* STAGE 3
XMps3 ps3 pvco vdd vdd sg13_lv_pmos w=96u l=0.26u ng=24 as=15.08p ad=13.92p ps=14.96u pd=6.96u  $ 2x the diode, 4.4x while band5 is high, wide for saturation at ss
XMpw3 n3 n2 ps3 vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=3.48p ad=2.32p ps=9.16u pd=1.16u  $ switch, narrow because its gate is most of the previous stage load
XMnw3 n3 n2 ns3 vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.32p ad=1.16p ps=8.58u pd=0.58u  $ switch, narrow because its gate is most of the previous stage load
XMns3 ns3 ngate vss vss sg13_lv_nmos w=48u l=0.26u ng=12 as=8.12p ad=6.96p ps=11.48u pd=3.48u  $ 8x XMndio, matches the pmos source
XCfix3 n3 vss cap_cmim w=5u l=4.25u  $ 34 fF, holds the step at the top of each half near 3 % and leaves the top band 5 % over 1 GHz at ss -40 C
XCl3_0 n3 bank3_0 cap_cmim w=1.95u l=1.95u m=1  $ lead unit, 1.32 x 4.6 fF, bit 0, makes up its plate wiring and pull
XMb3_0 bank3_0 bank_on0 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u  $ unit switch per unit cap, RC near 11 ps
XMpl3_0 bank3_0 band0 n3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ ties the off plate to n3, smallest so that it adds least to the node
XCb3_1 n3 bank3_1 cap_cmim w=1.7u l=1.7u m=1  $ 1 x 4.6 fF, bit 1
XCl3_1 n3 bank3_1 cap_cmim w=1.85u l=1.85u m=1  $ lead unit, 1.18 x 4.6 fF, makes up the bit's own plate wiring and pull
XMb3_1 bank3_1 bank_on1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u m=2  $ unit switch per unit cap, RC near 11 ps
XMpl3_1 bank3_1 band1 n3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ ties the off plate to n3, smallest so that it adds least to the node
XCb3_2 n3 bank3_2 cap_cmim w=1.7u l=1.7u m=3  $ 3 x 4.6 fF, bit 2
XCl3_2 n3 bank3_2 cap_cmim w=1.85u l=1.85u m=1  $ lead unit, 1.18 x 4.6 fF, makes up the bit's own plate wiring and pull
XMb3_2 bank3_2 bank_on2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u m=4  $ unit switch per unit cap, RC near 11 ps
XMpl3_2 bank3_2 band2 n3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ ties the off plate to n3, smallest so that it adds least to the node
XCb3_3 n3 bank3_3 cap_cmim w=1.7u l=1.7u m=8  $ 8 x 4.6 fF, bit 3
XMb3_3 bank3_3 bank_on3 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u m=8  $ unit switch per unit cap, RC near 11 ps
XMpl3_3 bank3_3 band3 n3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ ties the off plate to n3, smallest so that it adds least to the node
XCb3_4 n3 bank3_4 cap_cmim w=1.7u l=1.7u m=16  $ 16 x 4.6 fF, bit 4
XMb3_4 bank3_4 bank_on4 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u m=16  $ unit switch per unit cap, RC near 11 ps
XMpl3_4 bank3_4 band4 n3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ ties the off plate to n3, smallest so that it adds least to the node
XMhold3 n3 en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ hold, static
XMop3 out n3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u  $ restoring inverter, drives the buffer input
XMon3 out n3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ half the pmos, threshold near vdd/2

* WIRE LOADS
* The ring is drawn (layout/ring.py) and its wiring capacitance comes from the extraction of
* the drawn ring, so this schematic carries none of its own.

.ends ring
