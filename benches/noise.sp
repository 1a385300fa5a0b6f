Botbuf input noise

.include ../spice/botbuf.spice
.include bias_window.inc
.param trim=0
.include trim_pins.inc
.param quiet=1

* Supply, input and mode pins
vdd vdd 0 {vdd}
vin insrc 0 dc 0.425 ac 1
rin insrc inp 1k noisy=0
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

.control
op

* Check the bias before the noise run
let nr = v(xdut.xamp.xbias.nr)
if nr < v(window_lo) | nr > v(window_hi)
  echo "Error: bias out of its window, v(nr) = $&nr V"
else
  noise v(out) vin lin 1 100k 100k 1
  setplot noise1

  * Sum the divider's output noise and refer it to the input
  let gain = onoise_spectrum / inoise_spectrum
  let divider_power = 0
  foreach part xra1.rbody xra1.rhead xra2.rbody xra2.rhead xra3.rbody xra3.rhead xra4.rbody xra4.rhead
    let divider_power = divider_power + onoise_r.xdut.xfb.$part^2
  end
  foreach part xrb1.rbody xrb1.rhead xrb2.rbody xrb2.rhead xrb3.rbody xrb3.rhead xrb4.rbody xrb4.rhead
    let divider_power = divider_power + onoise_r.xdut.xfb.$part^2
  end
  let divider_nv = 1e9 * sqrt(divider_power) / gain
  let en_nv = 1e9 * inoise_spectrum

  * Void the run if the poly resistors are silent
  if divider_nv < 5
    echo "Error: the divider makes only $&divider_nv nV/rtHz, so the poly resistors are silent"
  else
    echo "divider_nv = $&divider_nv"
    echo "en_nv = $&en_nv"
  end
end
.endc

.end
