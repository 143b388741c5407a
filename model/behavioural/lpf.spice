.subckt lpf vdd vss vctrl preset_en
.param r=28k c1=42p c2=1.8p
r1 vctrl nzero r
c1 nzero vss c1
c2 vctrl vss c2
.ends lpf
