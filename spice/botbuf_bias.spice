* Botbuf bias reference

.subckt botbuf_bias vdd vss vbp pd pd_n nr ng sn

* PMOS mirror
* One 8/1 finger a side, drawn D A B D, the same finger as every load unit on vbp, so a
* load unit copies the core's current at every corner. nr, ng and sn are ports only so
* that the benches can read the bias window and the start-up state at the amplifier's
* level, where the layout labels them.
xm3 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=1.16 as=1.16 pd=8.29 ps=8.29
xm4 ng vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=1.16 as=1.16 pd=8.29 ps=8.29
xm4d ng vbp ng vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=1.16 as=2.32 pd=8.29 ps=16.58 $ end dummy on xm4's drain

* NMOS pair, K = 4
* W/L = 4 puts the pair near weak inversion, so the current tracks 1/R and moves
* only 0.69x to 1.43x of tt over the corners. 64 um2 a unit holds the pair's offset
* to 0.5 mV, under 1% of v(nr). The regular device matches better than the lvt one
* and costs no headroom, since M2's gate is not in the stack. The xm2 units share their
* drain columns in pairs.
xm1 ng ng vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm2a vbp ng nr vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=2.32 as=4.64 pd=16.29 ps=32.58
xm2b vbp ng nr vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=2.32 as=4.64 pd=16.29 ps=32.58
xm2c vbp ng nr vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=2.32 as=4.64 pd=16.29 ps=32.58
xm2d vbp ng nr vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=2.32 as=4.64 pd=16.29 ps=32.58

* Source resistor
* Sets 10 uA in the core at tt, which an 8/1 load unit copies
xr nr vss vss sky130_fd_pr__res_high_po w=1 l=21.6

* Start-up
* The pull-up is two long lvt devices in series with their gates on vss, under 1 uA at
* every corner. xsn copies M1's current density, so it holds sn low only once the core
* carries more than the pull-up. The injector's source is on ng, so its VGS is -0.6 V
* in the working state and it is off at every corner.
xs1 s1 vss s0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs2 sn vss s1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsn sn ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinj vbp sn ng vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Power-down
* vbp goes to vdd and ng to vss, which stops the core and every load on vbp. The pull-up is
* cut and sn is held low, so the injector cannot conduct from one pull to the other. On
* release the pull-up lifts sn again and the injector restarts the core from its zero-current
* state. Regular devices, because their leakage lands on vbp and ng in the working state.
xpu vbp pd_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ vbp to vdd in about 10 ns against the 1 pF decoupling
xpn ng pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ng to vss
xsc s0 pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pull-up cut, in series with xs1
xsh sn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the injector's gate low

* Decoupling
* 1 pF holds vbp to vdd against gate kicks from the loads. The met3 plate (c1) is on vdd.
xcd vbp vdd sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

.ends botbuf_bias
