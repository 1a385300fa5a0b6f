* Two-level netlist with a continued instance

.subckt model_amp vdd vss inp out mode1 trim1 trim0
xctrl mode1 trim1 trim0 quiet dac1 dac0
+ vdd vss model_ctrl
xota vdd vss inp out quiet model_ota
cw_out out vss 40f
.ends model_amp
