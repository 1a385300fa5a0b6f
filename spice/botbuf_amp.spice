* Botbuf amplifier

* Bias, OTA, compensation bank, trim DAC and decoder. The bias block's nr, ng and sn are
* brought up to this level, where the layout labels them, so that a bench reads the same
* names in the schematic and in the extraction.
.subckt botbuf_amp vdd vss inp inn tap out mode1 mode0 trim6 trim5 trim4 trim3 trim2 trim1 trim0
xctrl mode1 mode0 trim6 trim5 trim4 trim3 trim2 trim1 trim0 quiet quiet_n pd pd_n sink source
+ dac5 dac4 dac3 dac2 dac1 dac0 dac5_n dac4_n dac3_n dac2_n dac1_n dac0_n vdd vss botbuf_ctrl
xbias vdd vss vbp pd pd_n nr ng sn botbuf_bias
xota vdd vss vbp inp inn o1 out quiet quiet_n pd botbuf_ota
xcc vdd vss o1 out quiet quiet_n botbuf_ccomp
xtrim vdd vss vbp tap sink source dac5 dac4 dac3 dac2 dac1 dac0
+ dac5_n dac4_n dac3_n dac2_n dac1_n dac0_n pd pd_n botbuf_trim
.ends botbuf_amp
