* Botbuf two-stage Miller OTA

.subckt botbuf_ota vdd vss vbp inp inn o1 out quiet quiet_n pd

* Tail
* In quiet mode xm12 joins four more units to the tail, which lowers the noise of the pair
* and the mirror referred to the input. The gate of xm5b stays on vbp in both modes, as
* xm7b's does.
xm5 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=1 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32 $ 6 bias units, 60 uA
xm5b d5b vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ 4 units, 40 uA, quiet mode
xm12 tail quiet_n d5b vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ closed in quiet mode

* Input pair
* The n-well sits on vdd, not on the sources. Body effect then raises the pair's
* threshold most when the inputs are low, which keeps M1/M2 saturated at inp = 0.3 V
* in the fast-hot corner, while M5 stays saturated at inp = 0.55 V in the sf corner at -40 C.
xm1 d1 inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=144 l=2 nf=8 ad=20.88 as=26.1 pd=146.32 ps=182.9 $ 288 um2, wide for noise, gm1 about 0.4 mS in fast mode
xm2 o1 inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=144 l=2 nf=8 ad=20.88 as=26.1 pd=146.32 ps=182.9 $ matched to xm1

* Mirror load
xm3 d1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=120 l=4 nf=8 ad=17.4 as=21.75 pd=122.32 ps=152.9 $ W/L 30 keeps VGS low for the pair's headroom, long for gain
xm4 o1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=120 l=4 nf=8 ad=17.4 as=21.75 pd=122.32 ps=152.9 $ matched to xm3

* Second stage
* In quiet mode xm10 opens the source of xm6b, so xm6a alone carries the 100 uA. The
* mirror then carries 50 uA a side against 30 uA in fast mode, and the 112.5/292.5 split
* runs xm6a at a higher density, so VGS6 rises with VGS3 and o1 stays near d1 in both
* modes. An imbalance there gives the pair unequal gds, and at low input in the fs corner,
* where the pair has the least VDS, that common-mode term cost more than 10 dB of gain.
* o1 sitting further below d1 in quiet mode buys gain there but shifts the quiet-mode
* offset from the code trimmed in fast mode, and this split weighs the two.
xm6a out o1 vss vss sky130_fd_pr__nfet_01v8_lvt w=112.5 l=0.5 nf=10 ad=16.31 as=19.57 pd=115.4 ps=138.48 $ short for a small C1
xm6b out o1 s6b vss sky130_fd_pr__nfet_01v8_lvt w=292.5 l=0.5 nf=26 ad=42.41 as=45.67 pd=300.04 ps=323.12 $ xm6a's finger, fast mode only
xm10 s6b quiet_n vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 25 ohm, 3 mV at 100 uA
xm7a out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48 $ 10 units, 100 uA, both modes
xm7b d7b vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48 $ 10 units, 100 uA, fast mode

* Fast-mode switch
* The gate of xm7b stays on vbp in both modes, so a mode change never kicks the
* reference. The switch is a full transmission gate because a lone PMOS has almost
* no overdrive at out = 0.6 V.
xm8 out quiet d7b vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ carries the top of the out range
xm9 out quiet_n d7b vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ carries the bottom of the out range

* Power-down
* With vbp at vdd the first stage has no current, so o1 is pulled low to hold M6 off and
* leave no node floating. Regular and 0.5 um long, because its leakage lands on o1.
xm11 o1 pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends botbuf_ota
