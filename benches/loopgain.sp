* Botbuf loop gain with a Tian probe
.include ../spice/botbuf.spice
.include bias_window.inc
.param quiet=0
.param trim=0
.include trim_pins.inc

* Supply and mode pins
vdd vdd 0 {vdd}
vmode1 m1src 0 0
rmode1 m1src mode1 1k
vmode0 m0src 0 {quiet*vdd}
rmode0 m0src mode0 1k

* Input at mid range
vin insrc 0 0.425
rin insrc inp 1k

* Amplifier, load and divider with the probe between them
xamp vdd 0 inp inn tap outa mode1 mode0 trim6 trim5 trim4 trim3 trim2 trim1 trim0 botbuf_amp
xcl outa 0 sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
vprb outb outa dc 0 ac 1
iprb 0 outb dc 0 ac 0
xfb outb inn tap 0 botbuf_fb

* Bias window as node voltages
bwindow_lo window_lo 0 v={nr_lo}
bwindow_hi window_hi 0 v={nr_hi}

.control
save v(outb) i(vprb) v(xamp.nr) v(window_lo) v(window_hi)

* Check the bias at the operating point
op
let vnr = v(xamp.nr)
if vnr < v(window_lo) | vnr > v(window_hi)
  echo "Error: bias out of its window, v(nr) = $&vnr V"
  quit
end

* Inject a voltage, then a current
ac dec 40 10 1g
alter @vprb[acmag]=0
alter @iprb[acmag]=1
ac dec 40 10 1g

* Combine both runs by Tian's formula
let k = 2*(ac1.i(vprb)*ac2.v(outb) - ac1.v(outb)*ac2.i(vprb)) + ac1.v(outb) + ac2.i(vprb)
let t = k/(1-k)
let tdb = db(t)
let tph = 180/pi*cph(t)
let f = real(frequency)
let n = length(tdb)

* Write the loop gain for plots
let loop_db = tdb
let loop_phase = tph
set wr_singlescale
set wr_vecnames
wrdata loopgain.txt loop_db loop_phase
echo "wrote loopgain.txt"

* Find the unity-gain crossover
let fc = 0
let pm = 0
let i = 0
while i < n - 1
  if fc = 0 & tdb[i] >= 0 & tdb[i+1] < 0
    let a = tdb[i]/(tdb[i] - tdb[i+1])
    let fc = exp(ln(f[i]) + a*(ln(f[i+1]) - ln(f[i])))
    let pm = 180 + tph[i] + a*(tph[i+1] - tph[i])
  end
  let i = i + 1
end
if fc = 0
  echo "Error: loop gain never crosses 0 dB between 10 Hz and 1 GHz"
  quit
end

* Find the phase crossover above fc
let f180 = 0
let gm = 0
let i = 0
while i < n - 1
  if f180 = 0 & f[i] > fc & tph[i] > -180 & tph[i+1] <= -180
    let a = (tph[i] + 180)/(tph[i] - tph[i+1])
    let f180 = exp(ln(f[i]) + a*(ln(f[i+1]) - ln(f[i])))
    let gm = -(tdb[i] + a*(tdb[i+1] - tdb[i]))
  end
  let i = i + 1
end

let dc_db = tdb[0]
let fc_mhz = fc/1e6
echo "pm_deg = $&pm"
echo "crossover_mhz = $&fc_mhz"
echo "loop_gain_10hz_db = $&dc_db"
if f180 > 0
  echo "gain_margin_db = $&gm"
else
  echo "note: the loop phase stays above -180 deg up to 1 GHz, so no gain margin is printed"
end
.endc
.end
