.subckt div23 vdd vss clk p mod_in mod_out out

* LOCAL CLOCK
XM1 ckb clk vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u  $ one load for the previous cell or gate
XM2 ckb clk vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u  $ beta 2
XM3 ck ckb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u  $ drives eight pass gates and keepers
XM4 ck ckb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u  $ beta 2

* NEXT STATE
* The state flop holds q low for one more clock while m and p are both high, which is the swallow.
XM5 nq m q_n1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u  $ two-high stack, aoi21 pull-down
XM6 q_n1 p vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u  $ same as the stack above
XM7 nq q vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u  $ single device of the pull-down
XM8 q_p1 m vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ pull-up, two high in every path
XM9 q_p1 p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ same as the pull-up above
XM10 nq q q_p1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ same as the pull-up above
XM11 nm mod_in m_n1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u  $ nand2 pull-down, two high
XM12 m_n1 q vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u  $ same as the stack above
XM13 nm mod_in vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u  $ nand2 pull-up, single high
XM14 nm q vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u  $ same as the pull-up above

* STATE FLOP
XM15 nq ckb qa vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ pass gate, overrides the keeper
XM16 nq ck qa vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u  $ pass gate, full swing for a high
XM17 qab qa vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ drives the next latch and the logic
XM18 qab qa vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ beta 2
XM19 qm_kn qab vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ keeper, minimum, only holds the node
XM20 qa ck qm_kn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ keeper clock switch, minimum
XM21 qm_kp qab vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u  $ keeper, minimum
XM22 qa ckb qm_kp vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u  $ keeper clock switch, minimum
XM23 qab ck qbar vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ as in the first latch
XM24 qab ckb qbar vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u  $ as in the first latch
XM25 q qbar vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ as in the first latch
XM26 q qbar vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ beta 2
XM27 qs_kn q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ as in the first latch
XM28 qbar ckb qs_kn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ as in the first latch
XM29 qs_kp q vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u  $ as in the first latch
XM30 qbar ck qs_kp vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u  $ as in the first latch

* MODULUS FLOP
* It stores the nand of mod_in and q, so its slave node is m itself.
XM31 nm ckb ma vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ as in the first latch
XM32 nm ck ma vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u  $ as in the first latch
XM33 mab ma vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ as in the first latch
XM34 mab ma vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ beta 2
XM35 mm_kn mab vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ as in the first latch
XM36 ma ck mm_kn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ as in the first latch
XM37 mm_kp mab vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u  $ as in the first latch
XM38 ma ckb mm_kp vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u  $ as in the first latch
XM39 mab ck m vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ as in the first latch
XM40 mab ckb m vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u  $ as in the first latch
XM41 mbar m vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ as in the first latch
XM42 mbar m vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ beta 2
XM43 ms_kn mbar vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ as in the first latch
XM44 m ckb ms_kn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ as in the first latch
XM45 ms_kp mbar vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u  $ as in the first latch
XM46 m ck ms_kp vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u  $ as in the first latch

* OUTPUTS
XM47 out qbar vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u  $ clocks the next cell through a kit gate
XM48 out qbar vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.464p ad=0.464p ps=3.78u pd=3.78u  $ beta 2
XM49 mod_out mbar vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u  $ drives the previous cell and, in the second cell, the output buffers
XM50 mod_out mbar vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.464p ad=0.464p ps=3.78u pd=3.78u  $ beta 2

* WIRE LOADS
XCW1 ck vss cparasitic c=2f
XCW2 ckb vss cparasitic c=2f
XCW3 nq vss cparasitic c=0.5f
XCW4 nm vss cparasitic c=0.5f
XCW5 qa vss cparasitic c=0.5f
XCW6 qab vss cparasitic c=0.5f
XCW7 qbar vss cparasitic c=0.5f
XCW8 q vss cparasitic c=1f
XCW9 ma vss cparasitic c=0.5f
XCW10 mab vss cparasitic c=0.5f
XCW11 m vss cparasitic c=1f
XCW12 mbar vss cparasitic c=0.5f
XCW13 out vss cparasitic c=1f
XCW14 mod_out vss cparasitic c=1f
.ends div23
