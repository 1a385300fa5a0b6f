Botbuf supply current

.include ../spice/botbuf.spice
.include bias_window.inc
.param quiet=0
.param trim=0
.include trim_pins.inc

* Supply, input at the top of its range and mode pins
vdd vdd 0 {vdd}
vin insrc 0 0.55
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

.save i(vdd) v(out) v(xdut.xamp.xbias.nr) v(window_lo) v(window_hi)

.control
tran 10n 6u
linearize i(vdd) v(xdut.xamp.xbias.nr) v(window_lo) v(window_hi)

* Check the bias at the start of the window
let start = 500
let nr = v(xdut.xamp.xbias.nr)[start]
if nr < v(window_lo)[start] | nr > v(window_hi)[start]
  echo "Error: bias out of its window at 5 us, v(nr) = $&nr V"
else

  * Average the supply current over the last microsecond
  let idd_ua = -1e6 * mean(i(vdd)[start,600])
  echo "idd_ua = $&idd_ua"
end
.endc

.end
