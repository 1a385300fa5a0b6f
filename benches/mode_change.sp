Botbuf recovery from a mode change
.include ../spice/botbuf.spice
.include bias_window.inc
.param trim=0
.include trim_pins.inc
.options reltol=1e-5 vntol=1e-7

vdd vdd 0 {vdd}

* Input at the top of its range, where the empty Cc2 kicks hardest
vin insrc 0 0.55
rin insrc inp 1k

* Mode pins: fast, quiet at 1 us, fast again at 6 us, 1 ns edges
vmode1 m1src 0 0
rmode1 m1src mode1 1k
vmode0 m0src 0 pwl(0 0 1u 0 1.001u {vdd} 6u {vdd} 6.001u 0)
rmode0 m0src mode0 1k

xdut vdd 0 inp out mode1 mode0 trim6 trim5 trim4 trim3 trim2 trim1 trim0 botbuf
xcl out 0 sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56

* Bias window and trim code as node voltages
bwindow_lo window_lo 0 v={nr_lo}
bwindow_hi window_hi 0 v={nr_hi}
btrim_code trim_code 0 v={trim}

.control
save v(m0src) v(out) v(xdut.xamp.nr) v(window_lo) v(window_hi) v(trim_code)

* Check the bias at the starting point
op
let nr = v(xdut.xamp.nr)
if nr < v(window_lo) | nr > v(window_hi)
  echo "Error: bias out of its window, v(nr) = $&nr V"
  quit
end
echo "bias in its window at the operating point"

tran 0.1n 11u 0 0.5n

* Take each half's final value just before the next edge, or at the end
* A trim code moves out by design, by up to 0.4 mV a step at the largest step that the
* trim rows allow, so the check widens by that much at a nonzero code.
meas tran final_quiet find v(out) at=5.99u
meas tran final_fast find v(out) at=11u
let tolerance = 0.011 + 0.4e-3*abs(v(trim_code)[0])
if abs(final_quiet - 1.1) > tolerance | abs(final_fast - 1.1) > tolerance
  echo "Error: output $&final_quiet V (quiet) or $&final_fast V (fast) is not within $&tolerance V of 1.1 V"
  quit
end

* Compare against a 0.1% band
let band_quiet = 1e-3*final_quiet
let band_fast = 1e-3*final_fast
let deviation_quiet = abs(v(out) - final_quiet)
let deviation_fast = abs(v(out) - final_fast)
let error_quiet = deviation_quiet - band_quiet
let error_fast = deviation_fast - band_fast

* Find the largest excursion and the last entry into the band
* A failed meas leaves its vector as it was, so each starts negative and is checked.
let kick_quiet = -1
let kick_fast = -1
let exit_quiet = -1
let exit_fast = -1
meas tran kick_quiet max deviation_quiet from=1u to=5.99u
meas tran kick_fast max deviation_fast from=6u to=11u
meas tran exit_quiet when error_quiet=0 fall=LAST from=1u to=5.99u
meas tran exit_fast when error_fast=0 fall=LAST from=6u to=11u
if kick_quiet < 0 | kick_fast < 0 | exit_quiet < 0 | exit_fast < 0
  echo "Error: a recovery measure failed, kick $&kick_quiet / $&kick_fast V, exit $&exit_quiet / $&exit_fast s"
  quit
end

* Count from the midpoint of each mode edge
let recovery_quiet_us = (exit_quiet - 1.0005e-6)*1e6
let recovery_fast_us = (exit_fast - 6.0005e-6)*1e6
let kick_quiet_mv = kick_quiet*1e3
let kick_fast_mv = kick_fast*1e3
echo "recovery_quiet_us = $&recovery_quiet_us"
echo "recovery_fast_us = $&recovery_fast_us"
echo "kick_quiet_mv = $&kick_quiet_mv"
echo "kick_fast_mv = $&kick_fast_mv"

let mode = v(m0src)
let output = v(out)
set wr_singlescale
set wr_vecnames
wrdata mode_change.txt mode output
echo "wrote mode_change.txt"
.endc
.end
