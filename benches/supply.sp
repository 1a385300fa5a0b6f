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

* Bias window and trim code as node voltages
bwindow_lo window_lo 0 v={nr_lo}
bwindow_hi window_hi 0 v={nr_hi}
btrim_code trim_code 0 v={trim}

.save i(vdd) v(out) v(xdut.xamp.nr) v(window_lo) v(window_hi) v(trim_code)

.control
tran 10n 6u
linearize i(vdd) v(xdut.xamp.nr) v(window_lo) v(window_hi) v(trim_code)

* Check the bias at the start of the window
let start = 500
let nr = v(xdut.xamp.nr)[start]
if nr < v(window_lo)[start] | nr > v(window_hi)[start]
  echo "Error: bias out of its window at 5 us, v(nr) = $&nr V"
else

  * Average the supply current over the last microsecond
  let idd_ua = -1e6 * mean(i(vdd)[start,600])
  echo "idd_ua = $&idd_ua"
  set idd = "$&idd_ua"

  * Compare a trimmed part with code 0
  let extra_ua = 0
  if abs(v(trim_code)[0]) > 0.5
    foreach bit 6 5 4 3 2 1 0
      alter @etrim{$bit}[gain] = 0
    end
    tran 10n 6u
    linearize i(vdd) v(xdut.xamp.nr) v(window_lo) v(window_hi)
    let start = 500
    let nr = v(xdut.xamp.nr)[start]
    if nr < v(window_lo)[start] | nr > v(window_hi)[start]
      echo "Error: bias out of its window at 5 us and code 0, v(nr) = $&nr V"
      quit
    end
    let extra_ua = $idd + 1e6 * mean(i(vdd)[start,600])
  end
  echo "trim_extra_ua = $&extra_ua"
end
.endc

.end
