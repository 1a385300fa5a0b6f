* The cells of bench noise
.subckt botbuf_bias vdd vss vbp pd pd_n
X0 d1 d1 vss vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
.ends botbuf_bias

* botbuf_ota, extracted, with each finger's source and drain in either order
.subckt botbuf_ota vdd vss vbp inp inn o1 out quiet quiet_n pd
X0 vss d1 d1 vss sky130_fd_pr__nfet_01v8_lvt ad=2.175 pd=15.29 as=2.175 ps=15.29 w=15 l=4
X1 o1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt ad=2.175 pd=15.29 as=2.175 ps=15.29 w=15 l=4
X2 tail inn d1 vdd sky130_fd_pr__pfet_01v8_lvt ad=3.48 pd=24.29 as=3.48 ps=24.29 w=24 l=2
X3 o1 inp tail vdd
+ sky130_fd_pr__pfet_01v8_lvt ad=3.48 pd=24.29 as=3.48 ps=24.29 w=24 l=2
X4 tail tail tail vdd sky130_fd_pr__pfet_01v8_lvt ad=3.48 pd=24.29 as=0 ps=0 w=24 l=2
X5 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=1
X6 out o1 vss vss sky130_fd_pr__nfet_01v8_lvt ad=1.8125 pd=12.79 as=1.8125 ps=12.79 w=12.5 l=0.5
Cw0 d1 tail 1e-15
.ends botbuf_ota

.subckt botbuf_fb out inn tap vss
xra1 out inn vss sky130_fd_pr__res_high_po w=2 l=29.565
xrb1 inn vss vss sky130_fd_pr__res_high_po w=2 l=29.565
.ends botbuf_fb

.subckt botbuf_trim vdd vss vbp tap pd pd_n
xn1 na na vss vss sky130_fd_pr__nfet_01v8 w=8 l=4
xr1 na vss vss sky130_fd_pr__res_high_po w=1 l=67
.ends botbuf_trim
