* Botbuf OTA open-loop gain with its own bias, compensation and divider
.include bias_window.inc
.param quiet=0

* Drive the supply and mode pins
vdd vdd 0 {vdd}
vmode1 m1src 0 0
rmode1 m1src mode1 1k
vmode0 m0src 0 0
rmode0 m0src mode0 1k
.param trim=0
.include trim_pins.inc

* Build the amplifier as in botbuf_amp
xctrl mode1 mode0 trim6 trim5 trim4 trim3 trim2 trim1 trim0 quiet quiet_n pd pd_n sink source
+ dac5 dac4 dac3 dac2 dac1 dac0 dac5_n dac4_n dac3_n dac2_n dac1_n dac0_n vdd 0 botbuf_ctrl
xbias vdd 0 vbp pd pd_n nr ng sn botbuf_bias
xdut vdd 0 vbp inp inn o1 out quiet quiet_n pd botbuf_ota
xcc vdd 0 o1 out quiet quiet_n botbuf_ccomp
xtrim vdd 0 vbp tap sink source dac5 dac4 dac3 dac2 dac1 dac0
+ dac5_n dac4_n dac3_n dac2_n dac1_n dac0_n pd pd_n botbuf_trim

* Close the loop and load the output
xfb out inn tap 0 botbuf_fb
vin insrc 0 dc 0.425 ac 1
rin insrc inp 1k
xcl out 0 sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56

* Read the bias window as node voltages
bwindow_lo window_lo 0 v={nr_lo}
bwindow_hi window_hi 0 v={nr_hi}

.control
save v(inp) v(inn) v(out) v(nr) v(vdd) v(window_lo) v(window_hi)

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
    let vnr = v(nr)
    if vnr < v(window_lo) | vnr > v(window_hi)
      echo "Error: bias out of its window, v(nr) = $&vnr V"
      quit
    end

* Take the gain at 1 Hz
    ac lin 1 1 1
    let gain = db(mag(v(out))/mag(v(inp) - v(inn)))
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
