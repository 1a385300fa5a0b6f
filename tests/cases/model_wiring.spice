* Amplifier extraction with its blocks, for the wiring tests
.subckt botbuf_amp vdd vss inp inn tap out mode1 mode0 trim6 trim5 trim4 trim3 trim2 trim1 trim0
X0 out o1 vss vss sky130_fd_pr__nfet_01v8_lvt w=12.5 l=0.5
C0 o1 vss 30f
C1 out o1 12f
C2 out vss 0.1p
C3 vbp vdd 40f
C4 inn vss 8f
.ends botbuf_amp
.subckt botbuf_ota vdd vss vbp inp inn o1 out quiet quiet_n pd
C0 o1 vss 20f
C1 out o1 12f
C2 vbp vss 25f
.ends botbuf_ota
.subckt botbuf_ccomp vdd vss o1 out quiet quiet_n
C0 o1 vss 5f
C1 out vss 60f
.ends botbuf_ccomp
.subckt botbuf_bias vdd vss vbp pd pd_n nr ng sn
C0 vbp vss 10f
.ends botbuf_bias
.subckt botbuf_trim vdd vss vbp tap sink source dac5 dac4 dac3 dac2 dac1 dac0 dac5_n dac4_n dac3_n dac2_n dac1_n dac0_n pd pd_n
C0 tap vss 3f
.ends botbuf_trim
.subckt botbuf_ctrl mode1 mode0 trim6 trim5 trim4 trim3 trim2 trim1 trim0 quiet quiet_n pd pd_n sink source dac5 dac4 dac3 dac2 dac1 dac0 dac5_n dac4_n dac3_n dac2_n dac1_n dac0_n vdd vss
.ends botbuf_ctrl
