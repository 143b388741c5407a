.subckt div23_tspc vdd vss clk p mod_in mod_out out

* PROGRAM BIT
XM1 pb p vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ static input, minimum drive
XM2 pb p vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u  $ beta 2

* STATE FLOP, STAGE 1
* Next state is qb and (mb or pb), so the cell swallows one clock only while mod_out is high and p is set.
* Stage-1 and stage-2 nodes are dynamic for half a clk period, so the cell needs a running clock.
XM3 q_pu qb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u  $ lifts q_x with XM6 within a low phase at ss
XM4 q_pm mb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u  $ three high with XM6, so as wide as XM3
XM5 q_pu pb q_pm vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u  $ three high with XM6, so as wide as XM3
XM6 q_x clk q_pu vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u  $ clocked pull-up next to the node, isolates the stack in the high phase
XM7 q_x qb q_pd vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u  $ two-high pull-down
XM8 q_pd mb vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u  $ same as XM7
XM9 q_pd pb vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u  $ same as XM7

* STATE FLOP, STAGES 2 AND 3
XM10 q_y clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ precharge within a low phase
XM11 q_y q_x q_ys vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u  $ fast discharge keeps the stage-3 dip small
XM12 q_ys clk vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u  $ same as XM11
XM13 qb q_y vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u  $ drives the stage-1 gates and the output inverter
XM14 qb clk q_zs vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u  $ weaker than XM11 so qb barely dips while q_y falls
XM15 q_zs q_y vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u  $ same as XM14

* MODULUS FLOP, STAGE 1
XM16 m_pu mod_in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ parallel pull-up, one device on at a time
XM17 m_pu out vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ same as XM16
XM18 m_x clk m_pu vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ clocked pull-up
XM19 m_x mod_in m_pd vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u  $ two-high pull-down
XM20 m_pd out vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u  $ same as XM19

* MODULUS FLOP, STAGES 2 AND 3
XM21 m_y clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ same as XM10
XM22 m_y m_x m_ys vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u  $ same as XM11
XM23 m_ys clk vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u  $ same as XM11
XM24 mb m_y vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ drives two stage-1 gates and the mod_out inverter
XM25 mb clk m_zs vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u  $ same as XM14
XM26 m_zs m_y vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u  $ same as XM14

* OUTPUTS
XM27 out qb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ clocks the next cell and the modulus flop
XM28 out qb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u  $ beta 2 for equal edges
XM29 mod_out mb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ light load, minimum drive
XM30 mod_out mb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u  $ beta 2

* MODULUS KEEPER
* A long weak inverter closes mb into a latch with the mod_out inverter, because without it gmin
* stepping fails on the operating point at ss and -40 C. qb gets none: a keeper there delays out
* enough to miss 3 GHz at ff.
XM31 mb mod_out vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ long and narrow, about a twentieth of stage 3
XM32 mb mod_out vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ long and narrow, loses to stage 3 even at ss

* WIRE LOADS
XCW1 pb vss cparasitic c=0.5f
XCW2 q_x vss cparasitic c=0.5f
XCW3 q_y vss cparasitic c=0.5f
XCW4 qb vss cparasitic c=1f
XCW5 m_x vss cparasitic c=0.5f
XCW6 m_y vss cparasitic c=0.5f
XCW7 mb vss cparasitic c=1f
XCW8 out vss cparasitic c=2f
XCW9 clk vss cparasitic c=2f
.ends div23_tspc
