Botbuf function from a supply ramp

.include ../spice/botbuf.spice
.include bias_window.inc
.param trim=0
.include trim_pins.inc

* Supply ramp from 0 V over 10 us
vdd vdd 0 pwl(0 0 10u {vdd})

* Input steps with 1 ns edges
vin insrc 0 pwl(0 0.3 20u 0.3 20.001u 0.425 22u 0.425 22.001u 0.55 26u 0.55 26.001u 0.425
+ 28u 0.425 28.001u 0.3 32u 0.3 32.001u 0.55 36u 0.55 36.001u 0.425 43u 0.425 43.001u 0.3
+ 45u 0.3 45.001u 0.55)
rin insrc inp 1k

* Mode pins: fast, quiet at 24 us, 11 at 30 us, power-down at 34 us, fast at 38 us
* Each change moves one pin, as the legal changes do.
vmode1 m1src 0 pwl(0 0 30u 0 30.001u {vdd} 38u {vdd} 38.001u 0)
rmode1 m1src mode1 1k
vmode0 m0src 0 pwl(0 0 24u 0 24.001u {vdd} 34u {vdd} 34.001u 0)
rmode0 m0src mode0 1k

* Buffer and sample capacitor
xdut vdd 0 inp out mode1 mode0 trim6 trim5 trim4 trim3 trim2 trim1 trim0 botbuf
xcl out 0 sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56

* Bias window as node voltages
bwindow_lo window_lo 0 v={nr_lo}
bwindow_hi window_hi 0 v={nr_hi}

.save v(inp) v(out) v(xdut.xamp.nr) v(window_lo) v(window_hi)

.control
tran 10n 47u 0 20n uic
linearize v(inp) v(out) v(xdut.xamp.nr) v(window_lo) v(window_hi)

* Check the bias once settled in fast mode, at 20 us
let settled = 2000
let nr = v(xdut.xamp.nr)[settled]
let worst = -1
if nr < v(window_lo)[settled] | nr > v(window_hi)[settled]
  echo "Error: bias out of its window at 20 us, v(nr) = $&nr V"
else

  * Check that out has fallen in power-down, just before the wake-up at 38 us
  let down_mv = 1000 * v(out)[3800]
  echo "pd_out_mv = $&down_mv"
  if down_mv > 50
    echo "Error: out is $&down_mv mV at 38 us in power-down, above 50 mV"
    let worst = -2
  end

  * Sample 2 us after every input or mode change, and 5 us after the wake-up
  if worst > -2
    foreach step 2000 2200 2400 2600 2800 3000 3200 3400 4300 4500 4700
      let sample_in = v(inp)[$step]
      let sample_out = v(out)[$step]
      let sample_error = 100 * abs(sample_out - 2 * sample_in) / (2 * sample_in)
      let sample_us = $step / 100
      echo "sample at $&sample_us us: inp $&sample_in V, out $&sample_out V, error $&sample_error %"
      if sample_error > worst
        let worst = sample_error
      end
    end
  end

  * Report the worst error
  if worst >= 0
    echo "gain_error_pct = $&worst"
  end
  if worst < 0 & worst > -1.5
    echo "Error: no sample was taken"
  end
end
.endc

.end
