.subckt ring vdd vss vctrl ibias band0 band1 band2 band3 band4 band5 en out
.param f_centre=1.0e9 band_step=0.025 kvco_per_f=0.30

* BAND CODE
bcode code vss v=(v(band0)>0.6) + 2*(v(band1)>0.6) + 4*(v(band2)>0.6) + 8*(v(band3)>0.6) + 16*(v(band4)>0.6) + 32*(v(band5)>0.6)

* PHASE IN CYCLES
bphase vss phase i=(v(en)>0.6) * f_centre * exp(band_step*(v(code)-32)) * (1 + kvco_per_f*(v(vctrl)-0.6))
cphase phase vss 1
rphase phase vss 1e15

* SQUARE OUTPUT
bout out vss v=v(vdd)/2 * (1 + tanh(8*sin(6.283185307*v(phase))))
rbias ibias vss 1e4
.ends ring
