* run at tt, 1.8 V, 27 C
.include cells.spice
.subckt botbuf_amp vdd vss inp inn tap out pd pd_n
xbias vdd vss vbp pd pd_n botbuf_bias
xota vdd vss vbp inp inn o1 out quiet quiet_n pd botbuf_ota
xtrim vdd vss vbp tap pd pd_n botbuf_trim
.ends botbuf_amp
.subckt botbuf vdd vss inp out pd pd_n
xamp vdd vss inp inn tap out pd pd_n botbuf_amp
xfb out inn tap vss botbuf_fb
.ends botbuf
vdd vdd 0 1.8
rmode0 m0src mode0 1k
xdut vdd 0 inp out pd pd_n botbuf
xcl out 0 sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
.control
op
.endc
.end
