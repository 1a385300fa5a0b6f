* Botbuf offset trim DAC

.subckt botbuf_trim vdd vss vbp d1 o1 side_d1 side_o1 dac5 dac4 dac3 dac2 dac1 dac0
+ dac5_n dac4_n dac3_n dac2_n dac1_n dac0_n

* Binary groups of 40 nA units copied from vbp
xu5 g5 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=16 nf=32 ad=2.32 as=2.32 pd=25.28 ps=25.28
xu4 g4 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=16 nf=16 ad=1.16 as=1.16 pd=12.64 ps=12.64
xu3 g3 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=16 nf=8 ad=0.58 as=0.58 pd=6.32 ps=6.32
xu2 g2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
xu1 g1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=16 nf=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xu0 g0 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 nf=1 ad=0.0725 as=0.0725 pd=0.79 ps=0.79

* Group steering, to the bus or to the dump
xs5 g5 dac5 bus vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd5 g5 dac5_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs4 g4 dac4 bus vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd4 g4 dac4_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs3 g3 dac3 bus vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd3 g3 dac3_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs2 g2 dac2 bus vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd2 g2 dac2_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs1 g1 dac1 bus vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd1 g1 dac1_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs0 g0 dac0 bus vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd0 g0 dac0_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Sign steering
xsd bus side_d1 d1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xso bus side_o1 o1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends botbuf_trim
