Botbuf wake-up from power-down
.include ../spice/botbuf.spice
.include bias_window.inc
.param quiet=0
.param ramp=0
.param inp_v=0.55
.param trim=0
.include trim_pins.inc
.options reltol=1e-4 vntol=1e-7

* Pin levels before power-down, as fractions of the supply
* Without a ramp the part runs in the other mode first, so that power-down is entered from
* one mode and left into the other. With a ramp the part is held down from 0 V.
.param mode1_start = {ramp > 0.5 ? 1 : 0}
.param mode0_start = {ramp > 0.5 ? 0 : 1 - quiet}

* Supply, flat or ramped from 0 V over 10 us, through 1 ohm
vdd vsupply 0 pwl(0 {ramp > 0.5 ? 0 : vdd} 10u {vdd})
rsupply vsupply vdd 1

* Input through 1 kohm
vin insrc 0 {inp_v}
rin insrc inp 1k

* Mode pins from drivers on vdd, through 1 kohm with 1 ns edges
* Power-down (10) from 1 us to 15 us, then the mode under test
vm1level m1level 0 pwl(0 {mode1_start} 1u {mode1_start} 1.001u 1 15u 1 15.001u 0)
vm0level m0level 0 pwl(0 {mode0_start} 1u {mode0_start} 1.001u 0 15u 0 15.001u {quiet})
bmode1 m1src 0 v=v(vdd)*v(m1level)
bmode0 m0src 0 v=v(vdd)*v(m0level)
rmode1 m1src mode1 1k
rmode0 m0src mode0 1k

* Buffer and sample capacitor
xdut vdd 0 inp out mode1 mode0 trim6 trim5 trim4 trim3 trim2 trim1 trim0 botbuf
xcl out 0 sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56

* Bias window, trim code, input and ramp flag as node voltages
bwindow_lo window_lo 0 v={nr_lo}
bwindow_hi window_hi 0 v={nr_hi}
btrim_code trim_code 0 v={trim}
bramp_flag ramp_flag 0 v={ramp}

.control
save v(vdd) v(inp) v(out) i(vdd) v(xdut.xamp.nr) v(xdut.xamp.ng) v(xdut.xamp.sn)
+ v(window_lo) v(window_hi) v(trim_code) v(ramp_flag)

* Start from 0 V with a ramp, else from the running part's operating point
op
if v(ramp_flag) > 0.5
  tran 5n 35u 0 5n uic
else
  let nr = v(xdut.xamp.nr)
  if nr < v(window_lo) | nr > v(window_hi)
    echo "Error: bias out of its window before power-down, v(nr) = $&nr V"
    quit
  end
  echo "bias in its window before power-down"
  tran 5n 35u 0 5n
end

* Write the table for the post script
let supply = v(vdd)
let input = v(inp)
let output = v(out)
let supply_current = -i(vdd)
let nr = v(xdut.xamp.nr)
let injector_vgs = v(xdut.xamp.sn) - v(xdut.xamp.ng)
let nr_lo = v(window_lo)
let nr_hi = v(window_hi)
let trim_code = v(trim_code)
set wr_singlescale
set wr_vecnames
wrdata wake.txt supply input output supply_current nr injector_vgs nr_lo nr_hi trim_code
echo "wrote wake.txt"
.endc
.end
