Botbuf settling of a 0.25 V input step
.include ../spice/botbuf.spice
.include bias_window.inc
.param quiet=0
.param trim=0
.include trim_pins.inc
.options reltol=1e-5 vntol=1e-7

vdd vdd 0 {vdd}

* Input steps up at 0.5 us and down at 2.5 us, 1 ns edges
vin insrc 0 pwl(0 0.3 0.5u 0.3 0.501u 0.55 2.5u 0.55 2.501u 0.3)
rin insrc inp 1k

* Fast mode
vmode1 m1src 0 0
rmode1 m1src mode1 1k
vmode0 m0src 0 {quiet*vdd}
rmode0 m0src mode0 1k

xdut vdd 0 inp out mode1 mode0 trim6 trim5 trim4 trim3 trim2 trim1 trim0 botbuf
xcl out 0 sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56

* Bias window as node voltages
bwindow_lo window_lo 0 v={nr_lo}
bwindow_hi window_hi 0 v={nr_hi}

.control
save v(insrc) v(out) v(xdut.xamp.nr) v(window_lo) v(window_hi)

* Check the bias at the starting point
op
let nr = v(xdut.xamp.nr)
if nr < v(window_lo) | nr > v(window_hi)
  echo "Error: bias out of its window, v(nr) = $&nr V"
  quit
end
echo "bias in its window at the operating point"

tran 0.1n 4.5u 0 0.5n
let source = v(insrc)
let output = v(out)
set wr_singlescale
set wr_vecnames
wrdata settle.txt source output
echo "wrote settle.txt"
.endc
.end
