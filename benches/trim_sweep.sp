Botbuf offset trim sweep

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

.save v(inp) v(out) v(xdut.xamp.nr) v(window_lo) v(window_hi)

.control
echo "index sign magnitude code vos_mv" > trim_sweep.txt

* Step the sign side from -63 down to -0, then +0 up to +63
let index = 1
let failed = 0
let sign = 1
while sign >= 0
  let step = 0
  while step < 64
    if sign = 1
      let magnitude = 63 - step
    else
      let magnitude = step
    end

    * Set the pins of this code
    alter @etrim6[gain] = $&sign
    let bit = floor(magnitude/32) - 2*floor(magnitude/64)
    alter @etrim5[gain] = $&bit
    let bit = floor(magnitude/16) - 2*floor(magnitude/32)
    alter @etrim4[gain] = $&bit
    let bit = floor(magnitude/8) - 2*floor(magnitude/16)
    alter @etrim3[gain] = $&bit
    let bit = floor(magnitude/4) - 2*floor(magnitude/8)
    alter @etrim2[gain] = $&bit
    let bit = floor(magnitude/2) - 2*floor(magnitude/4)
    alter @etrim1[gain] = $&bit
    let bit = magnitude - 2*floor(magnitude/2)
    alter @etrim0[gain] = $&bit
    op

    * Check the bias after every solve
    let nr = v(xdut.xamp.nr)
    if nr < v(window_lo) | nr > v(window_hi)
      let code = magnitude*(1 - 2*sign)
      echo "Error: bias out of its window at code $&code (sign $&sign), v(nr) = $&nr V"
      let failed = 1
      break
    end

    * Record the offset
    let vos_mv = (v(out)/2 - v(inp))*1000
    let code = magnitude*(1 - 2*sign)
    echo "$&index $&sign $&magnitude $&code $&vos_mv" >> trim_sweep.txt
    if magnitude = 0 & sign = 0
      echo "vos_mv = $&vos_mv"
    end
    let index = index + 1
    let step = step + 1
  end
  if failed = 1
    break
  end
  let sign = sign - 1
end
.endc

.end
