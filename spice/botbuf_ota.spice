* Botbuf two-stage Miller OTA

.subckt botbuf_ota vdd vss vbp inp inn o1 out quiet quiet_n pd

* Tail
xm5 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=1 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32 $ 6 bias units, 60 uA

* Input pair
* The n-well sits on vdd, not on the sources. Body effect then raises the pair's
* threshold most when the inputs are low, which keeps M1/M2 saturated at inp = 0.3 V
* in the fast-hot corner, while the tail keeps about 0.3 V at inp = 0.55 V slow-cold.
xm1 d1 inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=2 nf=4 ad=13.92 as=20.88 pd=97.16 ps=145.74 $ 192 um2 for offset, gm1 0.36 mS at tt
xm2 o1 inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=2 nf=4 ad=13.92 as=20.88 pd=97.16 ps=145.74 $ matched to xm1

* Mirror load
xm3 d1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=120 l=4 nf=8 ad=17.4 as=21.75 pd=122.32 ps=152.9 $ W/L 30 keeps VGS low for the pair's headroom, long for gain
xm4 o1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=120 l=4 nf=8 ad=17.4 as=21.75 pd=122.32 ps=152.9 $ matched to xm3

* Second stage
* In quiet mode xm10 opens the source of xm6b, so xm6a alone carries the 100 uA at the
* density that both halves carry in fast mode. VGS6 then equals VGS3 within 5 mV in both
* modes, which keeps o1 level with d1. An imbalance there gives the pair unequal gds, and
* at low input in the fs corner, where the pair has the least VDS, that common-mode term
* cost 4 to 10 dB of gain.
xm6a out o1 vss vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.5 nf=8 ad=29 as=36.25 pd=202.32 ps=252.9 $ VGS equal to xm3's at 100 uA, short for a small C1
xm6b out o1 s6b vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.5 nf=8 ad=29 as=36.25 pd=202.32 ps=252.9 $ matched to xm6a, fast mode only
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
