Botbuf bias start-up from a supply ramp
.include ../spice/botbuf.spice
.include bias_window.inc
.param quiet=0
.param trim=0
.include trim_pins.inc

* Supply ramp, 0 V to vdd in 10 us
vdd vsupply 0 pwl(0 0 10u {vdd})
rsupply vsupply vdd 1

* Input and mode pins through 1 kohm
vinp inpsrc 0 0.425
rinp inpsrc inp 1k
vmode1 m1src 0 0
rmode1 m1src mode1 1k
vmode0 m0src 0 {quiet*vdd}
rmode0 m0src mode0 1k

xdut vdd 0 inp out mode1 mode0 trim6 trim5 trim4 trim3 trim2 trim1 trim0 botbuf
xcl out 0 sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56

* Window limits as nodes, for the post script
bnrlo nrlo 0 v={nr_lo}
bnrhi nrhi 0 v={nr_hi}

.control
save v(vdd) v(xdut.xamp.nr) v(xdut.xamp.ng) v(xdut.xamp.sn) v(nrlo) v(nrhi)

* Start with every node at 0 V, so the zero-current state is where the core begins
tran 20n 60u uic

let nr = v(xdut.xamp.nr)
let injector_vgs = v(xdut.xamp.sn) - v(xdut.xamp.ng)
let nr_lo = v(nrlo)
let nr_hi = v(nrhi)
let supply = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata startup.txt nr injector_vgs nr_lo nr_hi supply
echo "wrote startup.txt"
.endc
.end
