Botbuf input offset

.include ../spice/botbuf.spice
.include bias_window.inc
.param quiet=0
.param trim=0
.include trim_pins.inc

* Supply, input and mode pins
vdd vdd 0 {vdd}
vin insrc 0 0.425
rin insrc inp 1k
vmode1 m1src 0 0
rmode1 m1src mode1 1k
vmode0 m0src 0 {quiet*vdd}
rmode0 m0src mode0 1k

* Buffer and sample capacitor
xdut vdd 0 inp out mode1 mode0 trim6 trim5 trim4 trim3 trim2 trim1 trim0 botbuf
xcl out 0 sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56

* Bias window as node voltages
bwindow_lo window_lo 0 v={nr_lo}
bwindow_hi window_hi 0 v={nr_hi}

.save v(inp) v(out) v(xdut.inn) v(xdut.xamp.nr) v(window_lo) v(window_hi)

.control
op

* Check the bias before any figure
let nr = v(xdut.xamp.nr)
if nr < v(window_lo) | nr > v(window_hi)
  echo "Error: bias out of its window, v(nr) = $&nr V"
else
  let vos_mv = (v(out) / 2 - v(inp)) * 1000
  let vin_diff_mv = (v(inp) - v(xdut.inn)) * 1000
  echo "vos_mv = $&vos_mv"
  echo "vin_diff_mv = $&vin_diff_mv"
end
.endc

.end
