* Botbuf compensation bank capacitance
.include ../spice/botbuf_ccomp.spice
.param quiet=0

* Drive the supply and mode pins
vdd vdd 0 {vdd}
vquiet quiet_src 0 {quiet*vdd}
rquiet quiet_src quiet 1k
vquiet_n quiet_n_src 0 {(1-quiet)*vdd}
rquiet_n quiet_n_src quiet_n 1k

* Drive out stiffly and hold o1 at the first stage's level
vout out_src 0 dc {vdd/2} ac 1
rout out_src out 10
vo1 o1_src 0 0.55
ro1 o1_src o1 1k

xdut vdd 0 o1 out quiet quiet_n botbuf_ccomp

.control
save v(out) v(o1) i(vo1)

* Measure fast mode at 100 kHz
* Take C from the reactance alone, so Rz and the switch resistance drop out.
ac lin 1 100k 100k
let z = (v(out) - v(o1))/i(vo1)
let cc_fast = -1e12/(2*pi*real(frequency)*imag(z))
echo "cc_fast_pf = $&cc_fast"

* Switch to quiet mode and measure again
alterparam quiet = 1
reset
ac lin 1 100k 100k
let z = (v(out) - v(o1))/i(vo1)
let cc_quiet = -1e12/(2*pi*real(frequency)*imag(z))
echo "cc_quiet_pf = $&cc_quiet"
.endc
.end
