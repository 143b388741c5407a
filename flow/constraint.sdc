# goasc_ctrl: two clocks, asynchronous to each other, and the ports around them.
# Times in ns, capacitance in pF (the kit's Liberty units).
#
# One SDC serves two uses. flow/sta.tcl times the routed design with one corner loaded and sets
# GOASC_CORNER to slow or fast, and fb_clk then has that corner's own period. The flow (no
# GOASC_CORNER) loads both corners in one session with one period, and uses the slow corner's:
# setup is worst at the slow corner (on the routed design the fb_clk paths take 0.42 of their
# slow-corner time at the fast corner, while the fast period is 0.58 of the slow one), hold is
# worst at the fast corner and its checks do not depend on the period, and every other number
# below is the same at both corners. flow/run.sh prints both corners' slack at their own
# periods, so a fast-corner setup miss would show there.
source /opt/signoff/sdc.tcl

set goasc_corner [expr {[info exists ::env(GOASC_CORNER)] ? $::env(GOASC_CORNER) : "flow"}]

# CLOCK PERIODS
# The fastest fb_clk is the ring's highest frequency at the corner (ring bench, extracted ring,
# top band with vctrl at vdd) with 10 % margin, divided by the smallest divider modulus.
set ring_fmax_slow_ghz 1.186                ;# ss
set ring_fmax_fast_ghz 2.055                ;# ff
set ring_margin        1.1
set modulus_min        6
# 6 / (1.1 x 1.186 GHz) = 4.599 ns (217 MHz), to 10 ps
set fb_period_slow [format %.2f [expr {$modulus_min / ($ring_margin * $ring_fmax_slow_ghz)}]]
# 6 / (1.1 x 2.055 GHz) = 2.654 ns (377 MHz), to 10 ps
set fb_period_fast [format %.2f [expr {$modulus_min / ($ring_margin * $ring_fmax_fast_ghz)}]]
set ref_period     20.0                     ;# 50 MHz reference

switch -- $goasc_corner {
  slow    { set fb_period $fb_period_slow }
  fast    { set fb_period $fb_period_fast }
  flow    { set fb_period $fb_period_slow }
  default { error "GOASC_CORNER must be slow or fast, not '$goasc_corner'" }
}

create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name fb_clk  -period $fb_period  [get_ports fb_clk]
# Propagated once the tree is built (POST_CTS_TCL sets clock_tree_built; flow/sta.tcl too).
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# DERATES
# 5 % on every cell and net delay, early and late, at both corners.
set derate 0.05
set_timing_derate -early [expr {1.0 - $derate}] -cell_delay
set_timing_derate -late  [expr {1.0 + $derate}] -cell_delay
set_timing_derate -early [expr {1.0 - $derate}] -net_delay
set_timing_derate -late  [expr {1.0 + $derate}] -net_delay

# DRIVERS AND LOADS
set port_driver sg13g2_buf_4                ;# drive 4, under the fanout limit of 8
set port_load   0.010                       ;# 10 fF outside each output
set_driving_cell -lib_cell $port_driver [all_inputs]
set_load $port_load [all_outputs]
set_max_fanout 8 [current_design]           ;# the kit's Liberty limit, on clocks too

# Port groups
set bus_inputs     [get_ports {reg_we reg_addr[*] reg_wdata[*] test_mode}]
set bus_outputs    [get_ports {reg_rdata[*]}]
set async_inputs   [get_ports {rst_n vctrl_low vctrl_high duty_high}]
set analog_outputs [get_ports {bias_en preset_en cp_en ring_en clk_en band[*] trim[*] locked}]
set modulus        [get_ports {m[*]}]

# REGISTER BUS (ref_clk)
# A register on the same ref_clk outside: counted from the mean clock arrival at this block's
# registers ('signoff help timing'), it takes 40 % of the reference period before the inputs and
# leaves 60 % after them, and the same for reg_rdata. test_mode is a strap read with the bus.
set bus_share   0.4
set bus_in_max  [expr {$bus_share * $ref_period}]   ;# 0.4 x 20 = 8.0 ns
set bus_in_min  0.1                                 ;# least clock-to-output of the outside register
set bus_out_max [expr {$bus_share * $ref_period}]   ;# 8.0 ns taken outside, 12.0 ns left here
set bus_out_min 0.0                                 ;# the outside register's hold, 0
set ref_at [at_mean_arrival ref_clk]
set_input_delay  {*}$ref_at -max $bus_in_max  $bus_inputs
set_input_delay  {*}$ref_at -min $bus_in_min  $bus_inputs
set_output_delay {*}$ref_at -max $bus_out_max $bus_outputs
set_output_delay {*}$ref_at -min $bus_out_min $bus_outputs

# MODULUS (fb_clk)
# m[4:0] launch on the rising edge of fb_clk and must settle within 3 ns at the divider. The
# divider makes fb_clk, so its edge is the edge at the fb_clk port (the wire between them is not
# counted), and the clock tree's latency counts: no mean arrival here. The check is
#   latency + clock-to-output + mux <= fb_period - m_out_max = m_settle
# so m_out_max = fb_period - 3.0: 4.60 - 3.00 = 1.60 ns at the slow corner and in the flow,
# 2.65 - 3.00 = -0.35 ns at the fast corner; 3 ns at every corner either way.
set m_settle   3.0
set m_out_max  [expr {$fb_period - $m_settle}]
set m_out_min  0.0                          ;# m changes no earlier than the edge that launches it
set_output_delay -clock fb_clk -max $m_out_max $modulus
set_output_delay -clock fb_clk -min $m_out_min $modulus

# ANALOG CONTROLS
# Levels to the analog blocks, which no clock samples (clk_en is synchronised in the output
# gate). Each settles within half a reference period of the edge at its clock port that launched
# it, tree latency included; cp_en, clk_en and locked are also gated by ref_lost from fb_clk.
# No hold check: nothing outside samples them.
set analog_out_max [expr {$ref_period / 2.0}]       ;# 10.0 ns
set_max_delay $analog_out_max -to $analog_outputs
set_false_path -hold -to $analog_outputs

# ASYNCHRONOUS INPUTS
# rst_n asserts asynchronously and is released through reset_sync in each domain; the vwin flags
# and duty_high come from comparators. RTL: vctrl_low and vctrl_high feed the sequencer's flag
# counters and duty_high the trim registers directly, with no two-flop synchroniser. Each keeps a
# bound: every register that reads one sees it within a tenth of the reference period.
set async_in_max [expr {$ref_period / 10.0}]        ;# 2.0 ns
set_max_delay -ignore_clock_latency $async_in_max -from $async_inputs
set_false_path -hold -from $async_inputs

# CROSSINGS
# Each crossing is a one-bit level or toggle into a two-flop synchroniser (sync_bit, reset_sync),
# or a word held still over its handshake: ratio_cdc's word is taken two fb_clk edges after its
# request toggle reaches the first synchroniser stage, and freq_counter's held count two ref_clk
# edges after its answer toggle (40 ns). The words need the bound; the single bits get it too, so
# that no synchroniser's first stage sits far from its source. No clock groups, which would drop
# the bound: each direction keeps a datapath bound of one fb_clk period at the fast corner
# (2.65 ns, the shortest at any corner: half the ratio word's two-edge window at the fastest
# fb_clk), and no hold check. ref_monitor's toggle leaves on ref_clk's falling edge; the bound
# covers both edges.
set cdc_max $fb_period_fast
set_max_delay -ignore_clock_latency $cdc_max -from [get_clocks ref_clk] -to [get_clocks fb_clk]
set_max_delay -ignore_clock_latency $cdc_max -from [get_clocks fb_clk]  -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks fb_clk]
set_false_path -hold -from [get_clocks fb_clk]  -to [get_clocks ref_clk]
