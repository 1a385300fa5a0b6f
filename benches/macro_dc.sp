* Botbuf macro gain error from its own extraction
.include bias_window.inc
.param trim=0
.include trim_pins.inc

* Supply and mode pins, fast mode
vdd vdd 0 {vdd}
vmode1 m1src 0 0
rmode1 m1src mode1 1k
vmode0 m0src 0 0
rmode0 m0src mode0 1k

* Input, load and macro
vin insrc 0 0.425
rin insrc inp 1k
xdut vdd 0 inp out mode1 mode0 trim6 trim5 trim4 trim3 trim2 trim1 trim0 botbuf
xcl out 0 sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56

* Bias window as node voltages
bwindow_lo window_lo 0 v={nr_lo}
bwindow_hi window_hi 0 v={nr_hi}

.control
save v(inp) v(out) v(xdut.xamp_nr) v(window_lo) v(window_hi)
set errors = ""

* Step the input over its range
foreach level 0.3 0.425 0.55
  alter vin dc = $level
  op

* Check the bias, read on the macro's flat net
  let vnr = v(xdut.xamp_nr)
  if vnr < v(window_lo) | vnr > v(window_hi)
    echo "Error: bias out of its window, v(nr) = $&vnr V"
    quit
  end

  let error = 100*abs(v(out) - 2*v(inp))/(2*v(inp))
  echo "error_at_{$level} = $&error"
  set errors = ( $errors $&error )
end

* Report the worst
compose all values $errors
let worst = vecmax(all)
echo "gain_error_pct = $&worst"
.endc
.end
