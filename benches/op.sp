* Botbuf operating point and headroom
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

* Input, load and buffer
vin insrc 0 0.3
rin insrc inp 1k
xdut vdd 0 inp out mode1 mode0 trim6 trim5 trim4 trim3 trim2 trim1 trim0 botbuf
xcl out 0 sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56

* Bias window as node voltages
bwindow_lo window_lo 0 v={nr_lo}
bwindow_hi window_hi 0 v={nr_hi}

.control
save v(vdd) v(out) v(xdut.xamp.o1) v(xdut.xamp.xota.tail) v(xdut.xamp.xota.d1) v(xdut.xamp.xota.d7b) v(xdut.xamp.xota.d5b)
save v(xdut.xamp.nr) v(window_lo) v(window_hi)
save @m.xdut.xamp.xota.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xamp.xota.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xamp.xota.xm5.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xamp.xota.xm5b.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xamp.xota.xm6a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdut.xamp.xota.xm7a.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xamp.xota.xm7b.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xamp.xota.xm6a.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xamp.xota.xm6b.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xamp.xota.xm2.msky130_fd_pr__pfet_01v8_lvt[gm]

foreach level 0.3 0.55
  alter vin dc = $level
  op

* Check the bias
  let vnr = v(xdut.xamp.nr)
  if vnr < v(window_lo) | vnr > v(window_hi)
    echo "Error: bias out of its window, v(nr) = $&vnr V"
    quit
  end

* Collect node voltages of the OTA
  let vtail = v(xdut.xamp.xota.tail)
  let vd1 = v(xdut.xamp.xota.d1)
  let vo1 = v(xdut.xamp.o1)
  let vout = v(out)
  let vd7b = v(xdut.xamp.xota.d7b)
  let vd5b = v(xdut.xamp.xota.d5b)
  let vsup = v(vdd)

* Headroom above saturation in mV
  let m1 = 1000*(vtail - vd1 - abs(@m.xdut.xamp.xota.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
  let m2 = 1000*(vtail - vo1 - abs(@m.xdut.xamp.xota.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
  let m5 = 1000*(vsup - vtail - abs(@m.xdut.xamp.xota.xm5.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
  let m5b = 1000*(vsup - vd5b - abs(@m.xdut.xamp.xota.xm5b.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
  let m6 = 1000*(vout - abs(@m.xdut.xamp.xota.xm6a.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
  let m7a = 1000*(vsup - vout - abs(@m.xdut.xamp.xota.xm7a.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
  let m7b = 1000*(vsup - vd7b - abs(@m.xdut.xamp.xota.xm7b.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
  let dvgs = 1000*(vo1 - vd1)
  let drop = 1000*(vd7b - vout)
  let tail_drop = 1000*(vd5b - vtail)
  let id6 = 1e6*(@m.xdut.xamp.xota.xm6a.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xamp.xota.xm6b.msky130_fd_pr__nfet_01v8_lvt[id])
  let gm1 = 1e6*@m.xdut.xamp.xota.xm2.msky130_fd_pr__pfet_01v8_lvt[gm]
  if $level < 0.4
    echo "m1_headroom_mv = $&m1"
    echo "m2_headroom_mv = $&m2"
    echo "out_low_v = $&vout"
    echo "m6_headroom_low_mv = $&m6"
    echo "m7a_headroom_low_mv = $&m7a"
    echo "m7b_headroom_low_mv = $&m7b"
    echo "switch_drop_low_mv = $&drop"
    echo "vgs6_minus_vgs3_low_mv = $&dvgs"
    echo "m6_current_low_ua = $&id6"
    echo "gm1_us = $&gm1"
  else
    echo "m5_headroom_mv = $&m5"
    echo "m5b_headroom_mv = $&m5b"
    echo "tail_switch_drop_mv = $&tail_drop"
    echo "out_high_v = $&vout"
    echo "m6_headroom_high_mv = $&m6"
    echo "m7a_headroom_high_mv = $&m7a"
    echo "m7b_headroom_high_mv = $&m7b"
    echo "switch_drop_high_mv = $&drop"
    echo "vgs6_minus_vgs3_high_mv = $&dvgs"
    echo "m6_current_high_ua = $&id6"
  end
end
.endc
.end
