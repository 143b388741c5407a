.subckt pfd vdd vss ref fb up up_b dn dn_b
.model bridge_in adc_bridge(in_low=0.5 in_high=0.7 rise_delay=1p fall_delay=1p)
.model bridge_out dac_bridge(out_low=0 out_high=1.2 t_rise=50p t_fall=50p)
.model flop d_dff(clk_delay=100p set_delay=100p reset_delay=100p rise_delay=1p fall_delay=1p)
.model gate d_and(rise_delay=300p fall_delay=300p)
.model high d_pullup
.model low d_pulldown

ain [ref fb] [ref_d fb_d] bridge_in
aone one high
azero zero low
aup one ref_d zero reset up_d up_bd flop
adn one fb_d zero reset dn_d dn_bd flop
areset [up_d dn_d] reset gate
aout [up_d up_bd dn_d dn_bd] [up up_b dn dn_b] bridge_out
.ends pfd
