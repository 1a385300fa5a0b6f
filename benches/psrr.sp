Botbuf supply rejection

.include ../spice/botbuf.spice
.include bias_window.inc
.param quiet=0
.param trim=0
.include trim_pins.inc

* Supply with the AC stimulus
vdd vdd 0 dc {vdd} ac 1

* Quiet input and mode pins
vin insrc 0 dc 0.425 ac 0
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

.save v(out) v(xdut.xamp.nr) v(window_lo) v(window_hi)

.control
op

* Check the bias before the sweep
let nr = v(xdut.xamp.nr)
if nr < v(window_lo) | nr > v(window_hi)
  echo "Error: bias out of its window, v(nr) = $&nr V"
else

  * Measure the output at 10 kHz
  ac lin 1 10k 10k
  let psrr_db = -db(v(out))
  echo "psrr_db = $&psrr_db"
end
.endc

.end
