GOASC loop filter admittance, preset level and window thresholds for the model

* The run folder holds header.spice (corner models, temperature, vdd) and netlist.spice (cells).
.include header.spice
.include netlist.spice

* SUPPLIES
Vdd vdd 0 {vdd}

* FILTER UNDER TEST
* A 1 V AC source at vctrl gives the admittance directly as the current through Vac.
XTLO preset_off vdd 0 sg13g2_tielo
Vac vac 0 dc {vdd/2} ac 1
Xlpf vdd 0 vac preset_off lpf

* PRESET
XTHI preset_on vdd 0 sg13g2_tiehi
Xlpf_preset vdd 0 vctrl_preset preset_on lpf

* WINDOW THRESHOLDS
* The comparators stay unclocked, so only the ladder and the preamplifiers carry current.
Xbias vdd 0 preset_on icp_ref ibias_vco ibias_aux bias
XLICP icp_ref icp_ref 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XLVCO ibias_vco ibias_vco 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
Xvwin vdd 0 vac preset_off ibias_aux vctrl_low vctrl_high vwin

.control
set num_threads=1

op
let vsup = v(vdd)
let preset = v(vctrl_preset)
let tap_low = v(xvwin.tap_low)
let tap_high = v(xvwin.tap_high)
echo "vdd $&vsup" > model_filter.txt
echo "preset $&preset" >> model_filter.txt
echo "vwin_low $&tap_low" >> model_filter.txt
echo "vwin_high $&tap_high" >> model_filter.txt

* The window comparator's input gate adds a few fF to the filter, as in the loop.
ac dec 10 100 10meg
let admittance = -i(vac)
let g = real(admittance)
let b = imag(admittance)
set wr_singlescale
set wr_vecnames
set numdgt=10
wrdata model_filter_ac.txt g b
echo "model filter: done"
quit 0
.endc

.end
