Botbuf offset trim search
.include ../spice/botbuf.spice
.include bias_window.inc
.param trim=0
.include trim_pins.inc

* Supply, input and mode pins
* Each source holds its DC value for the search and plays the function sequence in the
* transient at the code found: a 10 us supply ramp, inputs across the range, then fast,
* quiet, reserved 11, power-down and fast again.
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vin insrc 0 dc 0.425 pwl(0 0.3 20u 0.3 20.001u 0.425 22u 0.425 22.001u 0.55 26u 0.55
+ 26.001u 0.425 28u 0.425 28.001u 0.3 32u 0.3 32.001u 0.55 36u 0.55 36.001u 0.425 43u 0.425
+ 43.001u 0.3 45u 0.3 45.001u 0.55)
rin insrc inp 1k
vmode1 m1src 0 dc 0 pwl(0 0 30u 0 30.001u {vdd} 38u {vdd} 38.001u 0)
rmode1 m1src mode1 1k
vmode0 m0src 0 dc 0 pwl(0 0 24u 0 24.001u {vdd} 34u {vdd} 34.001u 0)
rmode0 m0src mode0 1k

* Buffer and sample capacitor
xdut vdd 0 inp out mode1 mode0 trim6 trim5 trim4 trim3 trim2 trim1 trim0 botbuf
xcl out 0 sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56

* Bias window as node voltages
bwindow_lo window_lo 0 v={nr_lo}
bwindow_hi window_hi 0 v={nr_hi}

.save v(inp) v(out) v(vdd) v(xdut.xamp.nr) v(window_lo) v(window_hi)

.control
* Keep figures in shell variables, because every op starts a new plot

* Read the untrimmed offset at 27 C
op
let nr = v(xdut.xamp.nr)
if nr < v(window_lo) | nr > v(window_hi)
  echo "Error: bias out of its window at code 0, v(nr) = $&nr V"
  quit
end
let supply_v = v(vdd)
set supply = "$&supply_v"
let vos0 = (v(out)/2 - v(inp))*1000
set vos0 = "$&vos0"
echo "vos0_mv = $vos0"

* Take the sign from it
* A positive code raises out, so a positive offset needs a negative code.
set sign = 0
if vos0 > 0
  set sign = 1
end
alter @etrim6[gain] = $sign
echo "search: sign pin $sign"

* Decide the magnitude bits from the top down
* A bit stays set while the offset keeps the sign that it had at code 0.
set magnitude = 0
foreach bit 5 4 3 2 1 0
  alter @etrim{$bit}[gain] = 1
  op
  let nr = v(xdut.xamp.nr)
  if nr < v(window_lo) | nr > v(window_hi)
    echo "Error: bias out of its window with bit $bit set, v(nr) = $&nr V"
    quit
  end
  let vos = (v(out)/2 - v(inp))*1000
  if vos*$vos0 > 0
    let magnitude = $magnitude + 2^$bit
    set magnitude = "$&magnitude"
    echo "search: bit $bit kept, vos $&vos mV"
  else
    alter @etrim{$bit}[gain] = 0
    echo "search: bit $bit cleared, vos $&vos mV"
  end
end

* Read the code found
op
let nr = v(xdut.xamp.nr)
if nr < v(window_lo) | nr > v(window_hi)
  echo "Error: bias out of its window at the code found, v(nr) = $&nr V"
  quit
end
let vos_found = (v(out)/2 - v(inp))*1000
set vos_found = "$&vos_found"

* Keep the better of the code found and the next one up
set kept = $magnitude
if $magnitude < 63
  let next = $magnitude + 1
  set next = "$&next"
  foreach bit 0 1 2 3 4 5
    let level = floor($next/2^$bit) - 2*floor($next/2^($bit + 1))
    set level = "$&level"
    alter @etrim{$bit}[gain] = $level
  end
  op
  let nr = v(xdut.xamp.nr)
  if nr < v(window_lo) | nr > v(window_hi)
    echo "Error: bias out of its window at the next code, v(nr) = $&nr V"
    quit
  end
  let vos_next = (v(out)/2 - v(inp))*1000
  if abs(vos_next) < abs($vos_found)
    set kept = $next
    echo "search: the next code up is better, vos $&vos_next mV against $vos_found mV"
  else
    echo "search: the code found is better, vos $vos_found mV against $&vos_next mV"
  end
end

* Set the code kept
foreach bit 0 1 2 3 4 5
  let level = floor($kept/2^$bit) - 2*floor($kept/2^($bit + 1))
  set level = "$&level"
  alter @etrim{$bit}[gain] = $level
end
let code = $kept*(1 - 2*$sign)
echo "code = $&code"

* Read the residual at 27 C
op
let nr = v(xdut.xamp.nr)
if nr < v(window_lo) | nr > v(window_hi)
  echo "Error: bias out of its window at the code kept, v(nr) = $&nr V"
  quit
end
let vos = (v(out)/2 - v(inp))*1000
echo "vos_mv = $&vos"

* Read the residual in quiet mode
alter vmode0 dc = $supply
op
let nr = v(xdut.xamp.nr)
if nr < v(window_lo) | nr > v(window_hi)
  echo "Error: bias out of its window in quiet mode, v(nr) = $&nr V"
  quit
end
let vos = (v(out)/2 - v(inp))*1000
echo "vos_quiet_mv = $&vos"
alter vmode0 dc = 0

* Hold the code at each end of the temperature range, then read code 0 there
foreach temperature -40 85
  set name = cold
  if $temperature > 27
    set name = hot
  end
  option temp = $temperature
  op
  let nr = v(xdut.xamp.nr)
  if nr < v(window_lo) | nr > v(window_hi)
    echo "Error: bias out of its window at $temperature C, v(nr) = $&nr V"
    quit
  end
  let vos = (v(out)/2 - v(inp))*1000
  echo "vos_{$name}_mv = $&vos"
  foreach bit 6 5 4 3 2 1 0
    alter @etrim{$bit}[gain] = 0
  end
  op
  let nr = v(xdut.xamp.nr)
  if nr < v(window_lo) | nr > v(window_hi)
    echo "Error: bias out of its window at $temperature C and code 0, v(nr) = $&nr V"
    quit
  end
  let vos = (v(out)/2 - v(inp))*1000
  echo "vos0_{$name}_mv = $&vos"
  alter @etrim6[gain] = $sign
  foreach bit 0 1 2 3 4 5
    let level = floor($kept/2^$bit) - 2*floor($kept/2^($bit + 1))
    set level = "$&level"
    alter @etrim{$bit}[gain] = $level
  end
end
option temp = 27

* Run the function sequence at the code kept
tran 10n 47u 0 20n uic
linearize v(inp) v(out) v(xdut.xamp.nr) v(window_lo) v(window_hi)
let input = v(inp)
let output = v(out)
let nr = v(xdut.xamp.nr)
let nr_lo = v(window_lo)
let nr_hi = v(window_hi)
set wr_singlescale
set wr_vecnames
wrdata trim.txt input output nr nr_lo nr_hi
echo "wrote trim.txt"
.endc

.end
