* Botbuf open-loop gain in closed loop
.include ../spice/botbuf.spice
.include bias_window.inc
.param quiet=0
.param trim=0
.include trim_pins.inc

* Supply and mode pins
vdd vdd 0 {vdd}
vmode1 m1src 0 0
rmode1 m1src mode1 1k
vmode0 m0src 0 0
rmode0 m0src mode0 1k

* Input, load and buffer
vin insrc 0 dc 0.425 ac 1
rin insrc inp 1k
xdut vdd 0 inp out mode1 mode0 trim6 trim5 trim4 trim3 trim2 trim1 trim0 botbuf
xcl out 0 sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56

* Bias window as node voltages
bwindow_lo window_lo 0 v={nr_lo}
bwindow_hi window_hi 0 v={nr_hi}

.control
save v(inp) v(out) v(xdut.inn) v(xdut.xamp.nr) v(vdd) v(window_lo) v(window_hi)

* Read the supply for the quiet mode pin
op
let vsup = v(vdd)
set supply = $&vsup
set gains = ""

* Sweep both modes and three output levels
foreach q 0 1
  set mode = fast
  alter vmode0 dc = 0
  if $q = 1
    set mode = quiet
    alter vmode0 dc = $supply
  end
  foreach level 0.3 0.425 0.55
    set name = "060"
    if $level > 0.4
      set name = "085"
    end
    if $level > 0.5
      set name = "110"
    end
    alter vin dc = $level
    op

* Check the bias
    let vnr = v(xdut.xamp.nr)
    if vnr < v(window_lo) | vnr > v(window_hi)
      echo "Error: bias out of its window, v(nr) = $&vnr V"
      quit
    end

* Take the gain at 1 Hz
    ac lin 1 1 1
    let gain = db(mag(v(out))/mag(v(inp) - v(xdut.inn)))
    echo "gain_{$mode}_{$name}_db = $&gain"
    set gains = ( $gains $&gain )
  end
end

* Report the lowest
compose all values $gains
let worst = vecmin(all)
echo "gain_db = $&worst"
.endc
.end
