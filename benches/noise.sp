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

* Check the bias before the noise runs
let nr = v(xdut.xamp.nr)
if nr < v(window_lo) | nr > v(window_hi)
  echo "Error: bias out of its window, v(nr) = $&nr V"
else
  echo "bias in its window at the operating point"

  * Sweep 1 kHz to 1 GHz, 20 points a decade, so 100 kHz is the 41st point
  noise v(out) vin dec 20 1k 1g
  setplot noise1
  let input = inoise_spectrum
  let output = onoise_spectrum
  set wr_singlescale
  set wr_vecnames
  wrdata noise.txt input output
  echo "wrote noise.txt"

  * Write each device's output noise at 100 kHz for the post script
  * The sweep left noise1 and its integral noise2, so this point is noise3.
  noise v(out) vin lin 1 100k 100k 1
  setplot noise3
  set filetype=ascii
  write noise_parts.raw
  echo "wrote noise_parts.raw"
end
.endc

.end
