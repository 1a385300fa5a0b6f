* Flat amplifier, as the extraction writes it, for the noise breakdown tests
.subckt botbuf_amp vdd vss inp inn tap out pd pd_n
X0 xota_d1 inn xota_tail vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2
X1 o1 inp xota_tail vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2
X2 xota_tail inp o1 vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2
X3 vss xota_d1 xota_d1 vss sky130_fd_pr__nfet_01v8_lvt w=15 l=4
X4 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1
X5 xtrim_g5 xtrim_pg vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=10
X6 net_12_3 net_12_4 vss sky130_fd_pr__res_high_po w=1 l=67
X7 xtrim_sod net_12_3 vss sky130_fd_pr__res_high_po w=1 l=67
X8 net_12_4 vss vss sky130_fd_pr__res_high_po w=1 l=67
X9 nr vss vss sky130_fd_pr__res_high_po w=1 l=21.6
X10 xbias_s1 vss xbias_s0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
X11 o1 xota_d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=4
.ends botbuf_amp
