Botbuf feedback divider ratio

.include ../spice/botbuf_fb.spice

* Drive out through a 50 ohm source
vout outsrc 0 dc 0.6
rout outsrc out 50

* Load inn with the input pair only, and leave tap open
xdut out inn tap 0 botbuf_fb
xcin inn 0 sky130_fd_pr__cap_mim_m3_1 w=13.2 l=13.2

.control
save v(out) v(inn)

* Sweep out over its range
dc vout 0.6 1.1 0.05
let error = 100*(v(inn)/v(out)/0.5 - 1)

* Report the worst deviation from 0.5, with its sign
let worst = error[0]
let index = 0
while index < length(error)
  if abs(error[index]) > abs(worst)
    let worst = error[index]
  end
  let index = index + 1
end
echo "ratio_error_pct = $&worst"
.endc
.end
