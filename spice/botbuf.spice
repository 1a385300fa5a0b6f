* Botbuf top levels

* Amplifier with bias, compensation, trim DAC and decoder
.subckt botbuf_amp vdd vss inp inn tap out mode1 mode0 trim6 trim5 trim4 trim3 trim2 trim1 trim0
xctrl mode1 mode0 trim6 trim5 trim4 trim3 trim2 trim1 trim0 quiet quiet_n pd pd_n sink source
+ dac5 dac4 dac3 dac2 dac1 dac0 dac5_n dac4_n dac3_n dac2_n dac1_n dac0_n vdd vss botbuf_ctrl
xbias vdd vss vbp pd pd_n botbuf_bias
xota vdd vss vbp inp inn o1 out quiet quiet_n pd botbuf_ota
xcc vdd vss o1 out quiet quiet_n botbuf_ccomp
xtrim vdd vss vbp tap sink source dac5 dac4 dac3 dac2 dac1 dac0
+ dac5_n dac4_n dac3_n dac2_n dac1_n dac0_n pd pd_n botbuf_trim

* Estimated wiring between blocks
cw_vbp vbp vss 40f
cw_o1 o1 vss 25f
cw_tap tap vss 10f
cw_out out vss 40f
cw_quiet quiet vss 10f
cw_quiet_n quiet_n vss 10f
cw_pd pd vss 10f
cw_pd_n pd_n vss 5f
cw_sink sink vss 5f
cw_source source vss 5f
cw_dac5 dac5 vss 5f
cw_dac4 dac4 vss 5f
cw_dac3 dac3 vss 5f
cw_dac2 dac2 vss 5f
cw_dac1 dac1 vss 5f
cw_dac0 dac0 vss 5f
cw_dac5_n dac5_n vss 5f
cw_dac4_n dac4_n vss 5f
cw_dac3_n dac3_n vss 5f
cw_dac2_n dac2_n vss 5f
cw_dac1_n dac1_n vss 5f
cw_dac0_n dac0_n vss 5f
.ends botbuf_amp

* Buffer with gain of 2
.subckt botbuf vdd vss inp out mode1 mode0 trim6 trim5 trim4 trim3 trim2 trim1 trim0
xamp vdd vss inp inn tap out mode1 mode0 trim6 trim5 trim4 trim3 trim2 trim1 trim0 botbuf_amp
xfb out inn tap vss botbuf_fb
cw_inn inn vss 15f
.ends botbuf
