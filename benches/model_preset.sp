GOASC filter preset from a charged filter, C1 node and vctrl against time for the model

* The run folder holds header.spice (corner models, temperature, vdd) and netlist.spice (cells).
.include header.spice
.include netlist.spice
.option method=trap reltol=1e-4

* The measurement script sets vstart to the corner's vwin_high.
.param vstart=0.8
.param ton=20n
.param tedge=100p

* SUPPLIES
Vdd vdd 0 {vdd}

* PRESET ENABLE THROUGH A KIT BUFFER
Vpre pres 0 pwl(0 0 {ton} 0 {ton+tedge} {vdd})
Rpre pres prer 50
XBPR preset_en prer vdd 0 sg13g2_buf_1

* FILTER UNDER TEST
* The window comparator's input gate loads vctrl as in the loop, and its bias comes
* from the bias cell with a ring-sized load on ibias_vco.
Xlpf vdd 0 vctrl preset_en lpf
XCWvctrl vctrl 0 cparasitic c=12f
XTHI bias_en vdd 0 sg13g2_tiehi
XTLO clk vdd 0 sg13g2_tielo
Xbias vdd 0 bias_en icp_ref ibias_vco ibias_aux bias
XLICP icp_ref icp_ref 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XLVCO ibias_vco ibias_vco 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
Xvwin vdd 0 vctrl clk ibias_aux vctrl_low vctrl_high vwin

* START STATE
* Both filter nodes start at vstart, as after lock at the top of the window.
.ic v(vctrl)={vstart} v(xlpf.nzero)={vstart}

.control
set num_threads=1
save v(vctrl) v(xlpf.nzero) v(preset_en)
tran 1n 8u 0 5n

set wr_singlescale
set wr_vecnames
set numdgt=10
wrdata model_preset.txt v(preset_en) v(xlpf.nzero) v(vctrl)
echo "model preset: done"
quit 0
.endc

.end
