.subckt cp vdd vss icp_ref up up_b dn dn_b en vctrl
.param icp=10u
bpump vss vctrl i=icp * (v(en) > 0.6) * (v(up) - v(dn)) / v(vdd)
rref icp_ref vss 1e4
.ends cp
