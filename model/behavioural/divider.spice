.subckt divider vdd vss clk m0 m1 m2 m3 m4 out
* The count runs in one image with the feedback-clock logic, because an ngspice
* process can hold only one Icarus image; m0 to m4 are left unread here.
* The image path counts from a run folder two levels under build/.
vreset reset_src vss pwl(0 0 2n 0 2.1n 1.2)
ain [reset_src clk] [d_rst_n d_clk] divider_in
acount [d_rst_n d_clk] [d_out] divider_count
aout [d_out] [out] divider_out
.model divider_in adc_bridge in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p
.model divider_count d_cosim simulation="ivlng" sim_args=["../../rtl/divider_model.vvp"] delay=100p
.model divider_out dac_bridge out_low=0 out_high=1.2 t_rise=50p t_fall=50p
.ends divider
